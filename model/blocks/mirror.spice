mirror block with the plate and the bias loads

.include ../../bench/plate.spice
.include ../../bench/loads.spice

* supply, with the mirror's own current through an ammeter
Vdd vdd 0 {vdd}
Vsupply vdd vddm 0

* diode current, and the sleep clamps of both gate lines
Idiode pgate 0 dc 0 ac 1
Rclamp pgate vddm 1
Rcascode cgate vddm 1
Icascode cgate 0 dc 0 ac 0

* drive into the plate, its return held at 0.5 V
xdut vddm 0 pgate cgate drive bias1 bias2 bias3 bias4 mirror
Vdrive drive top 0
xplate top ret left right plate
Vreturn ret 0 0.5
xloads bias1 bias2 bias3 bias4 bias_loads

.control
set wr_singlescale
set wr_vecnames

* sleep, both gate lines clamped to vdd
op
echo "sleep_supply = $&i(vsupply)"

* running, the diode fed the follower's current
alter rclamp = 1e12
alter rcascode = 1e12
alter idiode dc = $&iref
op
echo "pgate = $&v(pgate)"
echo "supply = $&i(vsupply)"
echo "drive = $&i(vdrive)"
echo "bias1 = $&i(v.xloads.vbias1)"
echo "bias2 = $&i(v.xloads.vbias2)"
echo "bias3 = $&i(v.xloads.vbias3)"
echo "bias4 = $&i(v.xloads.vbias4)"

* admittance of pgate
ac lin 1 1meg 1meg
wrdata pgate.txt v(pgate)

* admittance of cgate, and pgate's response to it with the diode current held
alter @idiode[acmag] = 0
alter @icascode[acmag] = 1
ac dec 1 1k 1meg
wrdata cgate.txt v(cgate) v(pgate) i(vdrive)

* diode law, swept over the wake's range of currents
dc idiode 1u 300u 1u
wrdata diode.txt v(pgate) v(cgate) i(vdrive)

* drive's compliance, the plate's return raised to vdd, where the drive stack has run out of headroom
dc vreturn 0 $&vdd_value 0.01
wrdata compliance.txt v(drive) i(vdrive)
.endc

.end
