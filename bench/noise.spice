runhallbias return noise

.include ../netlist/runhallbias.spice
.include plate.spice
.include loads.spice

* supply and enable
Vdd vdd 0 {vdd}
Renable vdd en 1k

* reference
Vref reference 0 dc 1.2 ac 1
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
xloads bias1 bias2 bias3 bias4 bias_loads

.control
set num_threads=1

* check the operating point
op
let v_rtop = v(xdut.rtop)
if abs(v_rtop - 1.2) gt 0.12
  echo "input_noise_uv not reported: rtop is at $&v_rtop V, so the macro is not in its running state"
else
  noise v(sense) Vref dec 50 10 500

  * integrated noise at sense
  setplot noise2
  let input_noise_uv = 1e6*onoise_total
  echo "input_noise_uv = $&input_noise_uv"
end
.endc

.end
