runhallbias return noise

.include ../netlist/runhallbias.spice
.include plate.spice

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
