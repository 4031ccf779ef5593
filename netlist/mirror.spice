* Cascoded drive mirror
* pMOS bulks on vdd. Junction areas and perimeters are the kit's automatic values (as=ad=ps=pd=0).

.subckt mirror vdd vss pgate cgate drive bias1 bias2 bias3 bias4

* diode branch, 4 units of 25 uA
* unit W from gm/ID 11 at slow_hot (305.1 um at L 2.5 um), so Vdsat stays under 0.18 V; 15 fingers of 20 um
* L 2.5 um and 750 um2 a unit hold the 4 : 40 ratio to the 0.55% budget at 3 sigma; L 2 um and 480 um2 did not
XD1 dd pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XD2 dd pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XD3 dd pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XD4 dd pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
* cascode at the drive cascode's density (1/10 of its width)
XDC pgate cgate dd vdd sg13_hv_pmos w=456u l=0.5u ng=24

* drive, 40 units of 25 uA, each its own instance so that the L and W terms average
XM1 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM2 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM3 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM4 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM5 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM6 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM7 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM8 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM9 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM10 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM11 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM12 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM13 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM14 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM15 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM16 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM17 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM18 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM19 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM20 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM21 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM22 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM23 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM24 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM25 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM26 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM27 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM28 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM29 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM30 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM31 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM32 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM33 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM34 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM35 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM36 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM37 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM38 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM39 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
XM40 ds pgate vdd vdd sg13_hv_pmos w=300u l=2.5u ng=15
* drive cascode, 8 x 570 um from gm/ID 16 at 1 mA (4543 um), Vdsat near 0.12 V
XMC1 drive cgate ds vdd sg13_hv_pmos w=570u l=0.5u ng=30
XMC2 drive cgate ds vdd sg13_hv_pmos w=570u l=0.5u ng=30
XMC3 drive cgate ds vdd sg13_hv_pmos w=570u l=0.5u ng=30
XMC4 drive cgate ds vdd sg13_hv_pmos w=570u l=0.5u ng=30
XMC5 drive cgate ds vdd sg13_hv_pmos w=570u l=0.5u ng=30
XMC6 drive cgate ds vdd sg13_hv_pmos w=570u l=0.5u ng=30
XMC7 drive cgate ds vdd sg13_hv_pmos w=570u l=0.5u ng=30
XMC8 drive cgate ds vdd sg13_hv_pmos w=570u l=0.5u ng=30

* bias outputs, 10 uA each: unit density (122.1 um at L 2.5 um) and cascode density (45.5 um)
XB1 b1 pgate vdd vdd sg13_hv_pmos w=120u l=2.5u ng=6
XBC1 bias1 cgate b1 vdd sg13_hv_pmos w=45.6u l=0.5u ng=3
XB2 b2 pgate vdd vdd sg13_hv_pmos w=120u l=2.5u ng=6
XBC2 bias2 cgate b2 vdd sg13_hv_pmos w=45.6u l=0.5u ng=3
XB3 b3 pgate vdd vdd sg13_hv_pmos w=120u l=2.5u ng=6
XBC3 bias3 cgate b3 vdd sg13_hv_pmos w=45.6u l=0.5u ng=3
XB4 b4 pgate vdd vdd sg13_hv_pmos w=120u l=2.5u ng=6
XBC4 bias4 cgate b4 vdd sg13_hv_pmos w=45.6u l=0.5u ng=3

* cascode bias from an uncascoded pgate copy, 30 uA at unit density (366.2 um at L 2.5 um)
* nMOS mirror at a low gm/ID, so its own offset moves cgate little
XG1 gn pgate vdd vdd sg13_hv_pmos w=360u l=2.5u ng=18
XG2 gn gn vss vss sg13_hv_nmos w=20u l=2u ng=2
XG3 cgate gn vss vss sg13_hv_nmos w=20u l=2u ng=2
* 30 uA x 9 kOhm sets 0.27 V across every unit, and both follow Rref
* 30 uA rather than 10 uA gives cgate a time constant of about 0.13 us after the pull ends
XGR vdd gs vss rppd w=1u l=34.4u
* generator at the cascodes' density (136.3 um), so its Vsg copies theirs
XG4 cgate cgate gs vdd sg13_hv_pmos w=136.8u l=0.5u ng=6

.ends mirror
