runhallbias V-to-I loop gain

.include ../netlist/runhallbias.spice
.include plate.spice
.include loads.spice

* supply and enable
Vdd vdd 0 {vdd}
Renable vdd en 1k

* reference
Vref reference 0 1.2
Rsource reference vref 10k
Cvref vref 0 5p

* macro blocks
xvtoi vdd 0 vssr vref fb pgate fgate rtop tap vtoi
xmirror vdd 0 pgate cgate drive bias1 bias2 bias3 bias4 mirror
xregulator vdd 0 pgate tap sense ret sgate return_regulator
xpower vdd 0 en pgate cgate fgate sgate rtop ret power_control
Vssr vssr 0 0

* loop probe at fb
Vinject fb rtop dc 0 ac 1
Iinject 0 fb dc 0 ac 0

* wire estimates of the top
Cw_pgate pgate 0 0.3p
Cw_cgate cgate 0 0.2p
Cw_drive drive 0 0.2p
Cw_ret ret 0 0.2p
Cw_sense sense 0 0.1p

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
let v_rtop = v(rtop)
if abs(v_rtop - 1.2) gt 0.12
  echo "loop figures not reported: rtop is at $&v_rtop V, so the macro is not in its running state"
else
  save fb vinject#branch
  ac dec 50 1 1g
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 50 1 1g

  * Use Tian's method, because the voltage ratio alone reads high once the
  * gate capacitance at fb is no longer small against the load at rtop.
  let v1 = ac1.v(fb)
  let i1 = ac1.vinject#branch
  let v2 = v(fb)
  let i2 = vinject#branch
  let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let dc_gain_db = loop_db[0]
  echo "dc_gain_db = $&dc_gain_db"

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
