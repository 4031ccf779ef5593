* Plate-return regulator
* Junction areas and perimeters are the kit's automatic values (as=ad=ps=pd=0).

.subckt return_regulator vdd vss pgate tap sense ret sgate

* tail, 60 uA at the mirror unit's density (577.4 um)
XT rt pgate vdd vdd sg13_hv_pmos w=576u l=2u ng=36

* input pair in its own well, 3120 um2 each (gm/ID 14) for 1/f noise at sense
XP1 ra sense rt rt sg13_hv_pmos w=780u l=4u ng=39
XP2 sgate tap rt rt sg13_hv_pmos w=780u l=4u ng=39

* long load at gm/ID 6 (64.4 um), Vgs near the sink's so that both drains sit alike
XL1 ra ra vss vss sg13_hv_nmos w=64u l=10u ng=4
XL2 sgate ra vss vss sg13_hv_nmos w=64u l=10u ng=4

* sink at gm/ID 8 (367 um): Vdsat 0.22 V under the 0.5 V return
XK ret sgate vss vss sg13_hv_nmos w=368u l=1u ng=16

* Miller capacitor, 13.4 pF for 5 MHz with the pair's 420 uS, under the load mirror pole
* Rz of 2.4 kOhm from the return_loop sweep (phase margin 75 to 84 deg)
XCC rz ret cap_cmim w=95u l=95u
XRZ sgate rz vss rppd w=1u l=9u

.ends return_regulator
