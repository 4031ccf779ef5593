runhallbias return regulator alone, loop gain

.include plate.spice

* supply
Vdd vdd 0 {vdd}

* pgate line from a 100 uA bench reference into four mirror units
Ireference pgate 0 100u
XD pgate pgate vdd vdd sg13_hv_pmos w=1200u l=2.5u ng=60

* drive, forty mirror units for 1 mA
XM drive pgate vdd vdd sg13_hv_pmos w=12000u l=2.5u ng=600

* tap, 5/12 of 1.2 V from the 12 x 1 kOhm string
Vref reference 0 1.2
XR1 0 r1 0 rppd w=8u l=30.55u
XR2 r1 r2 0 rppd w=8u l=30.55u
XR3 r2 r3 0 rppd w=8u l=30.55u
XR4 r3 r4 0 rppd w=8u l=30.55u
XR5 r4 tap 0 rppd w=8u l=30.55u
XR6 tap r6 0 rppd w=8u l=30.55u
XR7 r6 r7 0 rppd w=8u l=30.55u
XR8 r7 r8 0 rppd w=8u l=30.55u
XR9 r8 r9 0 rppd w=8u l=30.55u
XR10 r9 r10 0 rppd w=8u l=30.55u
XR11 r10 r11 0 rppd w=8u l=30.55u
XR12 r11 reference 0 rppd w=8u l=30.55u

* regulator
xdut vdd 0 pgate tap sense ret sgate return_regulator

* plate with the loop probe at sense
Vdrive drive top 0
xplate top ret left right plate
Vinject sense ret dc 0 ac 1
Iinject 0 sense dc 0 ac 0
Cret ret 0 10p

.control
set num_threads=1

* check the operating point
op
let v_sense = v(sense)
let i_ret_ma = i(vdrive)*1e3
echo "operating point: sense $&v_sense V, ret current $&i_ret_ma mA"
if (abs(v_sense - 0.5) gt 0.02) or (abs(i_ret_ma - 1) gt 0.05)
  echo "loop figures not reported: the regulator is not in its running state"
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
