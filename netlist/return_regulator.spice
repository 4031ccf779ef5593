* Plate-return regulator
* Junction areas and perimeters are the kit's automatic values (as=ad=ps=pd=0).

.subckt return_regulator vdd vss pgate tap sense ret sgate

* tail, 60 uA at the mirror unit's density
XT rt pgate vdd vdd sg13_hv_pmos w=576u l=2u ng=36

* input pair in its own well; W*L 3120 um2 each for 1/f noise
XP1 ra sense rt rt sg13_hv_pmos w=780u l=4u ng=39
XP2 sgate tap rt rt sg13_hv_pmos w=780u l=4u ng=39

* load at the sink's Vgs, so the pair's drains sit alike
XL1 ra ra vss vss sg13_hv_nmos w=64u l=10u ng=4
XL2 sgate ra vss vss sg13_hv_nmos w=64u l=10u ng=4

* sink, 1.12 mA at slow_hot with about 0.2 V of overdrive
XK ret sgate vss vss sg13_hv_nmos w=368u l=1u ng=16

* Miller capacitor from ret and its nulling resistor
XCC rz ret cap_cmim w=95u l=95u
XRZ sgate rz vss rppd w=1u l=9u

.ends return_regulator
