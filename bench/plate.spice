* Hall plate model

.subckt plate top bottom left right field=0 arm=1800 imbalance=2

* sense plate current
Vcurrent top core 0

* bridge arms
* The left-bottom arm is 2 ohm high, which gives a 0.5 mV offset at 1 mA.
Rtop_left core left {arm}
Rleft_bottom left bottom {arm+imbalance}
Rtop_right core right {arm}
Rright_bottom right bottom {arm}

* Hall source
* The Hall voltage is injected as a current into the 1.8 kOhm output resistance,
* so the open-circuit output is 80 V/(A.T) times the plate current times field.
Fhall right left Vcurrent {80*field/arm}

* terminal capacitance
Ctop top 0 0.5p
Cbottom bottom 0 0.5p
Cleft left 0 0.5p
Cright right 0 0.5p

.ends plate
