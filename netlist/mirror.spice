* Cascoded drive mirror
* pMOS bulks on vdd. Junction areas and perimeters are the kit's automatic values (as=ad=ps=pd=0).

.subckt mirror vdd vss pgate cgate drive bias1 bias2 bias3 bias4

* diode branch, 4 units of 25 uA
* unit W from gm/ID 11 at slow_hot (240.6 um), so Vdsat stays under 0.18 V
* 481 um2 a unit keeps the whole drive error at 0.50% at 3 sigma, and L 2 um keeps pgate at about 68 pF of gates
XD1 dd pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XD2 dd pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XD3 dd pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XD4 dd pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
* cascode at the drive cascode's density (1/10 of its width)
XDC pgate cgate dd vdd sg13_hv_pmos w=456u l=0.5u ng=24

* drive, 40 units of 25 uA, each its own instance so that the L and W terms average
XM1 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM2 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM3 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM4 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM5 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM6 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM7 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM8 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM9 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM10 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM11 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM12 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM13 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM14 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM15 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM16 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM17 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM18 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM19 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM20 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM21 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM22 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM23 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM24 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM25 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM26 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM27 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM28 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM29 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM30 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM31 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM32 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM33 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM34 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM35 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM36 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM37 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM38 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM39 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
XM40 ds pgate vdd vdd sg13_hv_pmos w=240u l=2u ng=12
* drive cascode, 8 x 570 um from gm/ID 16 at 1 mA (4543 um), Vdsat near 0.12 V
XMC1 drive cgate ds vdd sg13_hv_pmos w=570u l=0.5u ng=30
XMC2 drive cgate ds vdd sg13_hv_pmos w=570u l=0.5u ng=30
XMC3 drive cgate ds vdd sg13_hv_pmos w=570u l=0.5u ng=30
XMC4 drive cgate ds vdd sg13_hv_pmos w=570u l=0.5u ng=30
XMC5 drive cgate ds vdd sg13_hv_pmos w=570u l=0.5u ng=30
XMC6 drive cgate ds vdd sg13_hv_pmos w=570u l=0.5u ng=30
XMC7 drive cgate ds vdd sg13_hv_pmos w=570u l=0.5u ng=30
XMC8 drive cgate ds vdd sg13_hv_pmos w=570u l=0.5u ng=30

* bias outputs, 10 uA each: unit density (96.3 um) and cascode density (45.5 um)
XB1 b1 pgate vdd vdd sg13_hv_pmos w=96u l=2u ng=6
XBC1 bias1 cgate b1 vdd sg13_hv_pmos w=45.6u l=0.5u ng=3
XB2 b2 pgate vdd vdd sg13_hv_pmos w=96u l=2u ng=6
XBC2 bias2 cgate b2 vdd sg13_hv_pmos w=45.6u l=0.5u ng=3
XB3 b3 pgate vdd vdd sg13_hv_pmos w=96u l=2u ng=6
XBC3 bias3 cgate b3 vdd sg13_hv_pmos w=45.6u l=0.5u ng=3
XB4 b4 pgate vdd vdd sg13_hv_pmos w=96u l=2u ng=6
XBC4 bias4 cgate b4 vdd sg13_hv_pmos w=45.6u l=0.5u ng=3

* cascode bias from an uncascoded pgate copy, 30 uA at unit density (288.7 um)
* nMOS mirror at a low gm/ID, so its own offset moves cgate little
XG1 gn pgate vdd vdd sg13_hv_pmos w=288u l=2u ng=12
XG2 gn gn vss vss sg13_hv_nmos w=20u l=2u ng=2
XG3 cgate gn vss vss sg13_hv_nmos w=20u l=2u ng=2
* 30 uA x 9 kOhm sets 0.27 V across every unit, and both follow Rref
* 30 uA rather than 10 uA gives cgate a time constant of about 0.13 us after the pull ends
XGR vdd gs vss rppd w=1u l=34.4u
* generator at the cascodes' density (136.3 um), so its Vsg copies theirs
XG4 cgate cgate gs vdd sg13_hv_pmos w=136.8u l=0.5u ng=6

.ends mirror
