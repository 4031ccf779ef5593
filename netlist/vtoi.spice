* Reference V-to-I converter
* Junction areas and perimeters are the kit's automatic values (as=ad=ps=pd=0).

.subckt vtoi vdd vss vssr vref fb pgate fgate rtop tap

* tail, 20 uA at the mirror unit's density
XT vt pgate vdd vdd sg13_hv_pmos w=192u l=2u ng=12

* input pair in its own well; W*L 1600 um2 each for 1/f noise at the tap
XP1 o1 fb vt vt sg13_hv_pmos w=400u l=4u ng=20
XP2 o2 vref vt vt sg13_hv_pmos w=400u l=4u ng=20

* long nMOS load keeps its share of the offset small
XL1 o1 o1 vss vss sg13_hv_nmos w=26u l=10u
XL2 o2 o1 vss vss sg13_hv_nmos w=26u l=10u

* second stage, 40 uA
XS fgate o2 vss vss sg13_hv_nmos w=44u l=1u ng=2
XSL fgate pgate vdd vdd sg13_hv_pmos w=384u l=2u ng=24

* Miller compensation for about 10 MHz with the pair's gm
XCC o2x fgate cap_cmim w=41u l=41u
XRZ o2 o2x vss rppd w=1u l=30u

* follower, 100 uA into Rref
XF pgate fgate rtop vss sg13_hv_nmos w=85u l=1u ng=5

* Rref, 12 units of 1 kOhm, tap after the fifth from vssr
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
