* Sleep clamps and start-up
* Junction areas and perimeters are the kit's automatic values (as=ad=ps=pd=0).

.subckt power_control vdd vss en pgate cgate fgate sgate rtop ret

* en buffer
* Wn 2 um, four times the smallest inverter that the delay table gives for 0.2 pF in 5 ns
XI1N enb en vss vss sg13_hv_nmos w=2u l=0.45u
XI1P enb en vdd vdd sg13_hv_pmos w=5u l=0.4u
XI2N enbuf enb vss vss sg13_hv_nmos w=2u l=0.45u
XI2P enbuf enb vdd vdd sg13_hv_pmos w=5u l=0.4u

* sleep clamps, a few kOhm on against the 68 pF of pgate
XCP pgate enbuf vdd vdd sg13_hv_pmos w=10u l=0.4u
XCC cgate enbuf vdd vdd sg13_hv_pmos w=10u l=0.4u
XCF fgate enb vss vss sg13_hv_nmos w=4u l=0.45u
XCS sgate enb vss vss sg13_hv_nmos w=4u l=0.45u
* plate held at vss in sleep, so a wake never starts from a plate drifted up to vdd
* 10 um is well under 1 kOhm against the 12 pF on ret
XCR ret enb vss vss sg13_hv_nmos w=10u l=0.45u

* kick, two inverter delays after the clamps open
* last stage sized for the 13 pF of kick capacitors
XI3N k1 enbuf vss vss sg13_hv_nmos w=2u l=0.45u
XI3P k1 enbuf vdd vdd sg13_hv_pmos w=5u l=0.4u
XI4N k2 k1 vss vss sg13_hv_nmos w=2u l=0.45u
XI4P k2 k1 vdd vdd sg13_hv_pmos w=5u l=0.4u
XI5N kick k2 vss vss sg13_hv_nmos w=10u l=0.45u
XI5P kick k2 vdd vdd sg13_hv_pmos w=25u l=0.4u
* 10 pF lands pgate 56 mV (fast_hot) to 210 mV (slow_cold) short of the diode's final Vsg
* 3 pF lands cgate between 0.2 V below and 11 mV above its final level, and low only turns the cascodes on harder
XKP pgate kick cap_cmim w=82u l=82u
XKC cgate kick cap_cmim w=45u l=45u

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

* sink replica at 1/100 of the sink (3.7 um), fed by a unit-density copy of 1/100 of the drive
* presets sgate during the pull, then both switches open
XRC rs pgate vdd vdd sg13_hv_pmos w=96u l=2u ng=6
XRS rep detb rs vdd sg13_hv_pmos w=10u l=0.4u
XRD rep rep vss vss sg13_hv_nmos w=3.7u l=1u
XRT sgate pull rep vss sg13_hv_nmos w=4u l=0.45u

.ends power_control
