runhallbias return regulator loop gain

.include ../netlist/runhallbias.spice
.include fixture.spice

* supply, enable and reference
Vdd vdd 0 {vdd}
Renable vdd en 1k
Vref reference 0 1.2

* macro with the loop probe at sense
xdut vdd 0 vssr vref en drive ret sense bias1 bias2 bias3 bias4 runhallbias
Vinject sense ret dc 0 ac 1
Iinject 0 sense dc 0 ac 0

.control
set num_threads=1

* check the operating point
op
let v_rtop = v(xdut.rtop)
let v_sense = v(sense)
let v_pull = v(xdut.xcore.xpower.pull)
if (abs(v_rtop - 1.2) gt 0.12) or (abs(v_sense - 0.5) gt 0.02) or (v_pull gt 0.1*vdd)
  echo "loop figures not reported: rtop $&v_rtop V, sense $&v_sense V, pull $&v_pull V, so the macro is not in its running state"
else
  save sense vinject#branch
  ac dec 50 1 1g
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 50 1 1g

  * Use Tian's method, because the voltage ratio alone reads high once the
  * gate capacitance at sense is no longer small against the load at ret.
  let v1 = ac1.v(sense)
  let i1 = ac1.vinject#branch
  let v2 = v(sense)
  let i2 = vinject#branch
  let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let dc_gain_db = loop_db[0]
  echo "dc_gain_db = $&dc_gain_db"

  * write the loop gain for the datasheet's plot
  set wr_singlescale
  set wr_vecnames
  wrdata loop_gain.txt loop_db loop_deg

  * unity-gain crossing
  if (vecmax(loop_db) gt 0) and (vecmin(loop_db) lt 0)
    meas ac f_unity when loop_db=0 cross=last
    meas ac phase_unity find loop_deg at=f_unity
    let unity_gain_mhz = f_unity/1e6
    let phase_margin_deg = 180 + phase_unity
    echo "unity_gain_mhz = $&unity_gain_mhz"
    echo "phase_margin_deg = $&phase_margin_deg"
  else
    echo "phase margin not reported: the loop gain does not cross 0 dB between 1 Hz and 1 GHz"
  end
end
.endc

.end
