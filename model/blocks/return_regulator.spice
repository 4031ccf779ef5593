return_regulator block's load on pgate and its own currents

.include ../../bench/plate.spice

* supply, with the regulator's own current through an ammeter
Vdd vdd 0 {vdd}
Vsupply vdd vddr 0

* pgate at the mirror diode's running level, with the tail's sleep level for the leakage case
Vpgate pgate 0 dc {vdd - vsg} ac 0

* drive from the mirror, and the tap of the Rref string
Idrive vdd top dc {idrive}
Vtap tap 0 {tap}

* regulator with its Kelvin sense on the plate's return
xdut vddr 0 pgate tap sense ret sgate return_regulator
xplate top ret left right plate
Vsense ret sense 0
Cret ret 0 10p

.control
set wr_singlescale
set wr_vecnames

* running
op
echo "sense = $&v(sense)"
echo "supply = $&i(vsupply)"

* admittance of pgate
alter @vpgate[acmag] = 1
ac lin 1 1meg 1meg
wrdata pgate.txt i(vpgate)

* sleep, the tail off and no drive
alter vpgate dc = $&vdd_value
alter idrive dc = 0
op
echo "sleep_supply = $&i(vsupply)"
.endc

.end
