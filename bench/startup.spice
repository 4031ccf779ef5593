runhallbias supply ramp start-up

.include ../netlist/runhallbias.spice
.include plate.spice

* default ramp
.param ramp_us=1
.csparam ramp_time={ramp_us*1u}

* ramped supply with en tied high
Vdd vdd 0 PWL(0 0 {ramp_us*1u} {vdd})
Renable vdd en 1k

* reference
Vref reference 0 1.2
Rsource reference vref 10k
Cvref vref 0 5p

* macro
xdut vdd 0 vssr vref en drive ret sense bias1 bias2 bias3 bias4 runhallbias
Vssr vssr 0 0

* plate with Kelvin return
Vdrive drive top 0
xplate top ret left right plate
Vsense ret sense 0
Cret ret 0 10p

* bias loads
Vbias1 bias1 load1 0
Vbias2 bias2 load2 0
Vbias3 bias3 load3 0
Vbias4 bias4 load4 0
xload1 load1 load1 0 0 sg13_hv_nmos w=2u l=1u
xload2 load2 load2 0 0 sg13_hv_nmos w=2u l=1u
xload3 load3 load3 0 0 sg13_hv_nmos w=2u l=1u
xload4 load4 load4 0 0 sg13_hv_nmos w=2u l=1u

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
