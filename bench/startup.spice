runhallbias supply ramp start-up

.include ../netlist/runhallbias.spice
.include fixture.spice

* default ramp
.param ramp_us=1
.csparam ramp_time={ramp_us*1u}

* ramped supply with en tied high, and the reference
Vdd vdd 0 PWL(0 0 {ramp_us*1u} {vdd})
Renable vdd en 1k
Vref reference 0 1.2

* macro with the plate's Kelvin return
xdut vdd 0 vssr vref en drive ret sense bias1 bias2 bias3 bias4 runhallbias
Vsense ret sense 0

.control
set num_threads=1
save xdut.rtop vdrive#branch vssr#branch

* run to 10 us past the end of the ramp
let t_end = ramp_time + 10u
let t_from = t_end - 0.2u
tran 10n $&t_end 0 20n

* average just before the check time
meas tran i_drive avg vdrive#branch from=$&t_from to=$&t_end
meas tran i_rref avg vssr#branch from=$&t_from to=$&t_end
meas tran v_rtop avg xdut.rtop from=$&t_from to=$&t_end

* figures
let drive_error_pct = 100*(i_drive*v_rtop/(10*1.2*i_rref) - 1)
let plate_current_ma = 1e3*i_drive
echo "drive_error_pct = $&drive_error_pct"
echo "plate_current_ma = $&plate_current_ma"
.endc

.end
