runhallbias return noise

.include ../netlist/runhallbias.spice
.include fixture.spice

* supply, enable and reference
Vdd vdd 0 {vdd}
Renable vdd en 1k
Vref reference 0 dc 1.2 ac 1

* macro with the plate's Kelvin return
xdut vdd 0 vssr vref en drive ret sense bias1 bias2 bias3 bias4 runhallbias
Vsense ret sense 0

.control
set num_threads=1

* check the operating point
op
let v_rtop = v(xdut.rtop)
let v_sense = v(sense)
let v_pull = v(xdut.xcore.xpower.pull)
if (abs(v_rtop - 1.2) gt 0.12) or (abs(v_sense - 0.5) gt 0.02) or (v_pull gt 0.1*vdd)
  echo "input_noise_uv not reported: rtop $&v_rtop V, sense $&v_sense V, pull $&v_pull V, so the macro is not in its running state"
else
  noise v(sense) Vref dec 50 10 500

  * write the density at sense for the datasheet's plot
  setplot noise1
  set wr_singlescale
  set wr_vecnames
  wrdata noise_density.txt onoise_spectrum

  * integrated noise at sense
  setplot noise2
  let input_noise_uv = 1e6*onoise_total
  echo "input_noise_uv = $&input_noise_uv"
end
.endc

.end
