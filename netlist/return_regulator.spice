* Plate-return regulator
* Junction areas and perimeters are the kit's automatic values (as=ad=ps=pd=0).

.subckt return_regulator vdd vss pgate tap sense ret sgate

* tail, 60 uA at the mirror unit's density
XT rt pgate vdd vdd sg13_hv_pmos w=576u l=2u ng=36

* input pair in its own well; W*L 1440 um2 each for 1/f noise
XP1 ra sense rt rt sg13_hv_pmos w=480u l=3u ng=24
XP2 sgate tap rt rt sg13_hv_pmos w=480u l=3u ng=24

* load at the sink's Vgs, so the pair's drains sit alike
XL1 ra ra vss vss sg13_hv_nmos w=100u l=8u ng=5
XL2 sgate ra vss vss sg13_hv_nmos w=100u l=8u ng=5

* sink, 1.12 mA at slow_hot with about 0.2 V of overdrive
XK ret sgate vss vss sg13_hv_nmos w=360u l=1u ng=18

* Miller capacitor from ret and its nulling resistor
XCC rz ret cap_cmim w=52u l=52u
XRZ sgate rz vss rppd w=1u l=1.6u

.ends return_regulator
