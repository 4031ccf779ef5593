* Sleep clamps and start-up
* Junction areas and perimeters are the kit's automatic values (as=ad=ps=pd=0).

.subckt power_control vdd vss en pgate cgate fgate sgate rtop ret track enb

* en buffer
* Wn 2 um, four times the smallest inverter that the delay table gives for 0.2 pF in 5 ns
XI1N enb en vss vss sg13_hv_nmos w=2u l=0.45u
XI1P enb en vdd vdd sg13_hv_pmos w=5u l=0.4u
XI2N enbuf enb vss vss sg13_hv_nmos w=2u l=0.45u
XI2P enbuf enb vdd vdd sg13_hv_pmos w=5u l=0.4u

* sleep clamps, a few kOhm on against the 100 pF or so of pgate
XCP pgate enbuf vdd vdd sg13_hv_pmos w=10u l=0.4u
XCC cgate enbuf vdd vdd sg13_hv_pmos w=10u l=0.4u
XCF fgate enb vss vss sg13_hv_nmos w=4u l=0.45u
XCS sgate enb vss vss sg13_hv_nmos w=4u l=0.45u
* plate held at vss in sleep, so a wake never starts from a plate drifted up to vdd
* 10 um is well under 1 kOhm against the 12 pF on ret
XCR ret enb vss vss sg13_hv_nmos w=10u l=0.45u

* kick, three inverter delays after the clamps open
XI3N k1 enbuf vss vss sg13_hv_nmos w=2u l=0.45u
XI3P k1 enbuf vdd vdd sg13_hv_pmos w=5u l=0.4u
XI4N k2 k1 vss vss sg13_hv_nmos w=2u l=0.45u
XI4P k2 k1 vdd vdd sg13_hv_pmos w=5u l=0.4u
* last stage drives only the gates of the two share switches and the discharge NOR's inverter
XI5N kick k2 vss vss sg13_hv_nmos w=2u l=0.45u
XI5P kick k2 vdd vdd sg13_hv_pmos w=5u l=0.4u

* discharge enable, low before the kick and high only after it ends
* NOR of enbuf and the delayed kick, with pMOS doubled for the series stack
XI8N kickb kick vss vss sg13_hv_nmos w=2u l=0.45u
XI8P kickb kick vdd vdd sg13_hv_pmos w=5u l=0.4u
XI9NA discharge enbuf vss vss sg13_hv_nmos w=2u l=0.45u
XI9NB discharge kickb vss vss sg13_hv_nmos w=2u l=0.45u
XI9PA dp enbuf vdd vdd sg13_hv_pmos w=10u l=0.4u
XI9PB discharge kickb dp vdd sg13_hv_pmos w=10u l=0.4u

* kick capacitors on vdd, emptied in sleep and shared onto the gate lines on the kick
* They stay on pgate and cgate while running, so supply ripple reaches both lines as it reaches vdd.
* 14.7 pF lands pgate short of the diode's final Vsg at every corner, drawn as two 70 um squares for MIM.g
* 3 pF lands cgate near its final level, and low only turns the cascodes on harder
XKP1 kp vdd cap_cmim w=70u l=70u
XKP2 kp vdd cap_cmim w=70u l=70u
XKC kc vdd cap_cmim w=45u l=45u
* discharge switches, about 10 ns against each capacitor
XKPD kp discharge vss vss sg13_hv_nmos w=2u l=0.45u
XKCD kc discharge vss vss sg13_hv_nmos w=1u l=0.45u
* share switches, done 25 ns to 45 ns after the en edge, and long enough to leak little from pgate to an empty kp in sleep
* cgate's scaled to its 3 pF
XKPS pgate kick kp vdd sg13_hv_pmos w=20u l=0.6u ng=2
XKCS cgate kick kc vdd sg13_hv_pmos w=6u l=0.6u

* detector, high until the follower carries about 3/4 of its current
* 4.6 uA pull-up against the detector at gm/ID 8 (1.7 um), which trips at rtop = 0.89 V to 0.97 V at 27 C
XDU det enb vdd vdd sg13_hv_pmos w=0.5u l=10u
XDR det enb vss vss sg13_hv_nmos w=1u l=0.45u
XDM det rtop vss vss sg13_hv_nmos w=1.7u l=2u
XI6N detb det vss vss sg13_hv_nmos w=2u l=0.45u
XI6P detb det vdd vdd sg13_hv_pmos w=5u l=0.4u
XI7N pull detb vss vss sg13_hv_nmos w=2u l=0.45u
XI7P pull detb vdd vdd sg13_hv_pmos w=5u l=0.4u

* pull of about 100 uA through the diode branch: 24 kOhm with 2.4 V across it
XPS pgate pull pr vss sg13_hv_nmos w=10u l=0.45u
XPR pr vss vss rppd w=1u l=92.6u

* sink replica at 1/100 of the sink (3.7 um), fed by a copy of 1/100 of the drive at the mirror unit's gm/ID, L 2 um
* presets sgate during the pull, then both switches open
XRC rs pgate vdd vdd sg13_hv_pmos w=96u l=2u ng=6
XRS rep detb rs vdd sg13_hv_pmos w=10u l=0.4u
XRD rep rep vss vss sg13_hv_nmos w=3.7u l=1u
XRT sgate pull rep vss sg13_hv_nmos w=4u l=0.45u

* hold timer, 0.25 us to 0.4 us from the end of the pull, emptied in sleep and held during the pull
* 1 uA at the mirror unit's gm/ID, L 2 um (9.6 um) into 0.25 pF, through a small switch and reset
XTW ts pull vdd vdd sg13_hv_pmos w=2u l=0.4u
XTS tm pgate ts vdd sg13_hv_pmos w=9.6u l=2u
XTE tm enb vss vss sg13_hv_nmos w=1u l=0.45u
XTC tm vss cap_cmim w=13u l=13u
* standard inverter, its input ramps only once per wake
XI10N tmb tm vss vss sg13_hv_nmos w=2u l=0.45u
XI10P tmb tm vdd vdd sg13_hv_pmos w=5u l=0.4u

* track, high only once the timer has ended with en high, low in sleep
* Low in sleep, so the hold switch is open when the pair turns off and the pair's
* channel charge lands on its own gate rather than on vref.
* NOR of enb and the timer, with pMOS doubled for the series stack
XI11NA track enb vss vss sg13_hv_nmos w=2u l=0.45u
XI11NB track tmb vss vss sg13_hv_nmos w=2u l=0.45u
XI11PA tp enb vdd vdd sg13_hv_pmos w=10u l=0.4u
XI11PB track tmb tp vdd sg13_hv_pmos w=10u l=0.4u

.ends power_control
