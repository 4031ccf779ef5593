* Plate-return regulator
* Junction areas and perimeters are the kit's automatic values (as=ad=ps=pd=0).

.subckt return_regulator vdd vss pgate tap sense ret sgate

* tail, 60 uA at the mirror unit's gm/ID, L 2 um (577.4 um)
XT rt pgate vdd vdd sg13_hv_pmos w=576u l=2u ng=36

* input pair in its own well, 3120 um2 each (gm/ID 14) for 1/f noise at sense
* each side is four units of 10 fingers (780 um in 40 fingers), so the ABBA/BAAB array is common-centroid
XP1A ra sense rt rt sg13_hv_pmos w=195u l=4u ng=10
XP1B ra sense rt rt sg13_hv_pmos w=195u l=4u ng=10
XP1C ra sense rt rt sg13_hv_pmos w=195u l=4u ng=10
XP1D ra sense rt rt sg13_hv_pmos w=195u l=4u ng=10
XP2A sgate tap rt rt sg13_hv_pmos w=195u l=4u ng=10
XP2B sgate tap rt rt sg13_hv_pmos w=195u l=4u ng=10
XP2C sgate tap rt rt sg13_hv_pmos w=195u l=4u ng=10
XP2D sgate tap rt rt sg13_hv_pmos w=195u l=4u ng=10

* long load at gm/ID 6 (64.4 um), Vgs near the sink's so that both drains sit alike
* each side is four single-finger units of 16 um (64 um), interdigitated as ABBABAAB
XL1A ra ra vss vss sg13_hv_nmos w=16u l=10u ng=1
XL1B ra ra vss vss sg13_hv_nmos w=16u l=10u ng=1
XL1C ra ra vss vss sg13_hv_nmos w=16u l=10u ng=1
XL1D ra ra vss vss sg13_hv_nmos w=16u l=10u ng=1
XL2A sgate ra vss vss sg13_hv_nmos w=16u l=10u ng=1
XL2B sgate ra vss vss sg13_hv_nmos w=16u l=10u ng=1
XL2C sgate ra vss vss sg13_hv_nmos w=16u l=10u ng=1
XL2D sgate ra vss vss sg13_hv_nmos w=16u l=10u ng=1

* sink at gm/ID 8 (367 um): Vdsat 0.22 V under the 0.5 V return
XK ret sgate vss vss sg13_hv_nmos w=368u l=1u ng=16

* Miller capacitor, 13.4 pF for 5 MHz with the pair's 420 uS, under the load mirror pole
* drawn as two 67.175 um squares (9025 um2 in all), because MIM.g allows 5625 um2 in one MIM
XCC1 rz ret cap_cmim w=67.175u l=67.175u
XCC2 rz ret cap_cmim w=67.175u l=67.175u
* Rz of 2.4 kOhm from the return_loop sweep (phase margin 75 to 84 deg)
XRZ sgate rz vss rppd w=1u l=9u

.ends return_regulator
