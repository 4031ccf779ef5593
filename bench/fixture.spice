* Bench fixture around the macro

.include plate.spice
.include loads.spice

* reference through its source impedance
.param rsource=10k
Rsource reference vref {rsource}
Cvref vref 0 5p

* Rref return
Vssr vssr 0 0

* plate, its Kelvin return left to the deck
.param plate_arm=1800
Vdrive drive top 0
xplate top ret left right plate arm={plate_arm}
Cret ret 0 10p

* bias loads
xloads bias1 bias2 bias3 bias4 bias_loads
