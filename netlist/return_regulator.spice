* Plate-return regulator
* Junction areas and perimeters are the kit's automatic values (as=ad=ps=pd=0).

.subckt return_regulator vdd vss pgate tap sense ret sgate

* tail, 60 uA at the mirror unit's density
XT rt pgate vdd vdd sg13_hv_pmos w=576u l=2u ng=36

* input pair in its own well; W*L 2560 um2 each for 1/f noise
XP1 ra sense rt rt sg13_hv_pmos w=640u l=4u ng=32
XP2 sgate tap rt rt sg13_hv_pmos w=640u l=4u ng=32

* load at the sink's Vgs, so the pair's drains sit alike
XL1 ra ra vss vss sg13_hv_nmos w=60u l=10u ng=3
XL2 sgate ra vss vss sg13_hv_nmos w=60u l=10u ng=3

* sink, 1.12 mA at slow_hot with about 0.2 V of overdrive
XK ret sgate vss vss sg13_hv_nmos w=360u l=1u ng=18

* Miller capacitor from ret and its nulling resistor
XCC rz ret cap_cmim w=89u l=89u
XRZ sgate rz vss rppd w=1u l=6.5u

.ends return_regulator
