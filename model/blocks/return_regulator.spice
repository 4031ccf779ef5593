return_regulator block: its load on pgate, its sink, its first stage and its own currents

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

* sources that hold sgate and ret once their resistors are lowered, open until then
Rsgate sgate sgate_hold 1e12
Vsgate sgate_hold 0 dc 0 ac 0
Rret ret ret_hold 1e12
Vret ret_hold 0 dc 0.5 ac 0

.control
set wr_singlescale
set wr_vecnames

* running
op
echo "sense = $&v(sense)"
echo "sgate = $&v(sgate)"
echo "supply = $&i(vsupply)"
let sgate_running = v(sgate)
set sgate_value = "$&sgate_running"

* admittance of pgate
alter @vpgate[acmag] = 1
ac lin 1 1meg 1meg
wrdata pgate.txt i(vpgate)
alter @vpgate[acmag] = 0

* sink: sgate swept with ret held at its 0.5 V and no drive, the regulator's tail running
alter idrive dc = 0
alter rsgate = 1m
alter rret = 1m
dc vsgate 0 1.5 5m
wrdata sink.txt i(vret)

* sgate's capacitance to vss and ret together, then to ret alone with sense held still, at 100 kHz where Rz is negligible
alter vsgate dc = $sgate_value
alter @vsgate[acmag] = 1
ac lin 1 100k 100k
wrdata sgate.txt i(vsgate)
alter @vsgate[acmag] = 0
alter @vret[acmag] = 1
alter @vsense[acmag] = 1
ac lin 1 100k 100k
wrdata miller.txt i(vsgate)
alter @vret[acmag] = 0
alter @vsense[acmag] = 0

* first stage: the tap swept around sense, sgate held at its running level
dc vtap 0 1 2m
wrdata stage.txt i(vsgate)

* sleep, the tail off and no drive, sgate and ret released
alter rsgate = 1e12
alter rret = 1e12
alter vtap dc = $&tap
alter vpgate dc = $&vdd_value
op
echo "sleep_supply = $&i(vsupply)"
.endc

.end
