* Reference V-to-I converter
* Junction areas and perimeters are the kit's automatic values (as=ad=ps=pd=0).

.subckt vtoi vdd vss vssr vref fb pgate fgate rtop tap track enb

* tail, 20 uA at the mirror unit's gm/ID, L 2 um (192.5 um)
XT vt pgate vdd vdd sg13_hv_pmos w=192u l=2u ng=12

* input pair, 1600 um2 each for 1/f noise at the tap and under 1 mV of offset at 3 sigma
* The well is on vdd rather than vt, because vt swings 1.3 V on a wake and a well on vt
* couples that swing into vref through the gate's accumulation capacitance.
XP1 o1 fb vt vdd sg13_hv_pmos w=400u l=4u ng=20
XP2 o2 vg vt vdd sg13_hv_pmos w=400u l=4u ng=20

* hold switch from vref to the pair's gate, open in sleep and from the wake until track rises
* 4 um keeps its resistance out of the V-to-I loop, where 1 um cost 2.5 deg of phase margin
XH vref track vg vss sg13_hv_nmos w=4u l=0.45u
* dummy of the switch's full size in two halves, which returns the switch's channel charge
* when it closes, because that charge would otherwise come from vref after the wake
XHD1 vg hold vg vss sg13_hv_nmos w=2u l=0.45u
XHD2 vg hold vg vss sg13_hv_nmos w=2u l=0.45u
* 1 MOhm bleed from vref to the pair's gate in sleep, which holds the gate at vref
* The gate takes the pair's charge on entering sleep, and the bleed returns it from vref
* slowly, so the source sees a trickle rather than a step. The bleed is switched off while
* the macro runs, because during a wake it loaded a 100 kOhm reference with the follower's error.
* 340 squares of 0.46 um effective width at 1360 ohm/sq
XHB vref bl vss rhigh w=0.5u l=340u
* smallest switch, whose channel charge (about 2 fC by hand) moves vref by under 0.5 mV on 5 pF
XHS bl enb vg vss sg13_hv_nmos w=0.5u l=0.45u

* follower that charges the pair's gate while the hold switch is open
* The follower supplies the 0.3 pC that the pair's gate takes on a wake, which vref would
* otherwise have to deliver through its source resistance. It stays on while the macro
* runs, so that its input draws no charge from vref when the switches change over.
* tail, 20 uA at the mirror unit's gm/ID, L 2 um (192.5 um)
* 20 uA rather than 10 uA, because 10 uA restored a gate that started a wake far from vref
* only after 1.02 us at slow_cold. The bleed now holds the gate in sleep, and 10 uA was not
* run again with it.
XBT bt pgate vdd vdd sg13_hv_pmos w=192u l=2u ng=12
* short and wide, so the input device's own inversion charge stays near 17 fC (3.3 mV on 5 pF)
XBA ba vref bt vdd sg13_hv_pmos w=80u l=0.5u ng=4
XBB bo bo bt vdd sg13_hv_pmos w=80u l=0.5u ng=4
* long and narrow, so ba sits near the 1.2 V of bo and the follower's offset stays small
XBL1 ba ba vss vss sg13_hv_nmos w=1u l=4u
XBL2 bo ba vss vss sg13_hv_nmos w=1u l=4u
* output switch at the smallest size, since the follower's output current is small
XBS bo hold vg vss sg13_hv_nmos w=1u l=0.45u

* sleep clamps at the smallest size, so that the pair's and the follower's nodes rest at defined levels
* bt and bo rest on vg rather than on vss, so that the follower wakes and connects without sharing charge.
XZT vt enb vss vss sg13_hv_nmos w=1u l=0.45u
XZB bt enb bo vss sg13_hv_nmos w=1u l=0.45u
XZO bo enb vg vss sg13_hv_nmos w=1u l=0.45u

* hold, one inverter delay behind track, so the follower connects after the hold switch opens
* When track rises, both switches conduct for that delay, which the follower's small offset allows.
* smallest inverter, against the 20 fF of switch gates
XIHN hold track vss vss sg13_hv_nmos w=1u l=0.45u
XIHP hold track vdd vdd sg13_hv_pmos w=2.5u l=0.4u

* long load at gm/ID 6.5 (26.3 um), so its noise and offset stay small against the pair's
XL1 o1 o1 vss vss sg13_hv_nmos w=26u l=10u
XL2 o2 o1 vss vss sg13_hv_nmos w=26u l=10u

* second stage, 40 uA: nMOS at gm/ID 12 (43.2 um), load at the mirror unit's gm/ID, L 2 um (384.9 um)
XS fgate o2 vss vss sg13_hv_nmos w=44u l=1u ng=2
XSL fgate pgate vdd vdd sg13_hv_pmos w=384u l=2u ng=24

* Miller compensation, 2.5 pF for 10 MHz with the pair's 159 uS
* Rz of 7.9 kOhm puts the zero near the crossover, from the vtoi_loop sweep (phase margin 68 to 82 deg)
XCC o2x fgate cap_cmim w=41u l=41u
XRZ o2 o2x vss rppd w=1u l=30u

* follower, 100 uA at gm/ID 11 (84.8 um), so fgate stays under vdd - 0.3 V at slow_cold
XF pgate fgate rtop vss sg13_hv_nmos w=85u l=1u ng=5

* Rref, 12 units of 1 kOhm, tap after the fifth from vssr
* units 8 um wide (244 um2), the 5 and 7 units interleaved in layout, give a tap error of about 0.63 mV at 3 sigma, over the 0.5 mV budget
XR1 vssr r1 vss rppd w=8u l=30.55u
XR2 r1 r2 vss rppd w=8u l=30.55u
XR3 r2 r3 vss rppd w=8u l=30.55u
XR4 r3 r4 vss rppd w=8u l=30.55u
XR5 r4 tap vss rppd w=8u l=30.55u
XR6 tap r6 vss rppd w=8u l=30.55u
XR7 r6 r7 vss rppd w=8u l=30.55u
XR8 r7 r8 vss rppd w=8u l=30.55u
XR9 r8 r9 vss rppd w=8u l=30.55u
XR10 r9 r10 vss rppd w=8u l=30.55u
XR11 r10 r11 vss rppd w=8u l=30.55u
XR12 r11 rtop vss rppd w=8u l=30.55u
* end dummies of the string
XRD1 vssr vssr vss rppd w=8u l=30.55u
XRD2 vssr vssr vss rppd w=8u l=30.55u

.ends vtoi
