* Reference V-to-I converter
* Junction areas and perimeters are the kit's automatic values (as=ad=ps=pd=0).

.subckt vtoi vdd vss vssr vref fb pgate fgate rtop tap

* tail, 20 uA at the mirror unit's density (192.5 um)
XT vt pgate vdd vdd sg13_hv_pmos w=192u l=2u ng=12

* input pair in its own well, 1600 um2 each for 1/f noise at the tap and under 1 mV of offset at 3 sigma
XP1 o1 fb vt vt sg13_hv_pmos w=400u l=4u ng=20
XP2 o2 vref vt vt sg13_hv_pmos w=400u l=4u ng=20

* long load at gm/ID 6.5 (26.3 um), so its noise and offset stay small against the pair's
XL1 o1 o1 vss vss sg13_hv_nmos w=26u l=10u
XL2 o2 o1 vss vss sg13_hv_nmos w=26u l=10u

* second stage, 40 uA: nMOS at gm/ID 12 (43.2 um), load at the mirror unit's density (384.9 um)
XS fgate o2 vss vss sg13_hv_nmos w=44u l=1u ng=2
XSL fgate pgate vdd vdd sg13_hv_pmos w=384u l=2u ng=24

* Miller compensation, 2.5 pF for 10 MHz with the pair's 159 uS
* Rz of 7.9 kOhm puts the zero near the crossover, from the vtoi_loop sweep (phase margin 68 to 82 deg)
XCC o2x fgate cap_cmim w=41u l=41u
XRZ o2 o2x vss rppd w=1u l=30u

* follower, 100 uA at gm/ID 11 (84.8 um), so fgate stays under vdd - 0.3 V at slow_cold
XF pgate fgate rtop vss sg13_hv_nmos w=85u l=1u ng=5

* Rref, 12 units of 1 kOhm, tap after the fifth from vssr
* units 8 um wide (244 um2) for a tap ratio within 0.5 mV at 3 sigma, the 5 and 7 units interleaved in layout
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
