runhallbias dc accuracy

.include ../netlist/runhallbias.spice
.include fixture.spice

* every node shunted to ground by 1 TOhm, at most 3.6 pA a node: without it the transient at
* fast_hot, mismatch sample 28, ran for over 15 minutes on one core where the other samples take
* about 2 minutes, and with it that run takes 71 s. At fast_hot it moved the drive error by about
* +0.002% and the return error by -0.3 uV (nominal and six samples compared). The vtoi block deck
* needed the same shunt for the nodes of vtoi's bleed string, which carry no current with the bleed
* switch open; that this deck stalled at the same nodes was not confirmed.
.option rshunt=1e12

* supply, enable and reference
Vdd vdd 0 {vdd}
Venable enable 0 PULSE(0 {vdd} 0.5u 5n 5n 1 2)
Renable enable en 1k
Vref reference 0 1.2

* macro with the plate's Kelvin return
xdut vdd 0 vssr vref en drive ret sense bias1 bias2 bias3 bias4 runhallbias
Vsense ret sense 0

.control
set num_threads=1
save sense xdut.rtop vdd#branch vdrive#branch vssr#branch
+ v.xloads.vbias1#branch v.xloads.vbias2#branch v.xloads.vbias3#branch v.xloads.vbias4#branch
tran 10n 15u 0 20n

* average the last microsecond
meas tran i_drive avg vdrive#branch from=14u to=15u
meas tran i_rref avg vssr#branch from=14u to=15u
meas tran v_rtop avg xdut.rtop from=14u to=15u
meas tran v_sense avg sense from=14u to=15u
meas tran i_supply avg vdd#branch from=14u to=15u
meas tran i_bias1 avg v.xloads.vbias1#branch from=14u to=15u
meas tran i_bias2 avg v.xloads.vbias2#branch from=14u to=15u
meas tran i_bias3 avg v.xloads.vbias3#branch from=14u to=15u
meas tran i_bias4 avg v.xloads.vbias4#branch from=14u to=15u

* figures
let i_bias = i_bias1 + i_bias2 + i_bias3 + i_bias4
let drive_error_pct = 100*(i_drive*v_rtop/(10*1.2*i_rref) - 1)
let return_error_mv = 1000*(v_sense - 0.5)
let quiescent_ua = 1e6*(-i_supply - i_drive - i_bias)
let plate_current_ma = 1e3*i_drive
echo "drive_error_pct = $&drive_error_pct"
echo "return_error_mv = $&return_error_mv"
echo "quiescent_ua = $&quiescent_ua"
echo "plate_current_ma = $&plate_current_ma"
.endc

.end
