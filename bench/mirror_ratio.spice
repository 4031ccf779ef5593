runhallbias drive mirror alone, drive ratio

.include plate.spice
.include loads.spice

* supply
Vdd vdd 0 {vdd}

* 100 uA diode current pulled out of pgate through an ammeter
Vdiode pgate pull 0
Ireference pull 0 100u

* mirror
xdut vdd 0 pgate cgate drive bias1 bias2 bias3 bias4 mirror

* plate, its bottom held at 0.5 V in place of the return regulator
Vdrive drive top 0
xplate top bottom left right plate
Vbottom bottom 0 0.5
Cbottom bottom 0 10p

* bias outputs into their hv nMOS diodes
xloads bias1 bias2 bias3 bias4 bias_loads

.control
set num_threads=1

* solve the operating point
op
let i_diode = i(vdiode)
let i_drive = i(vdrive)
let v_pgate = v(pgate)
let v_cgate = v(cgate)

* Run a short transient from it as well, because a failed operating point turns
* into a transient one without an error, and then the two disagree.
save vdiode#branch vdrive#branch pgate cgate
tran 10n 2u
let i_drive_end = vdrive#branch[length(vdrive#branch) - 1]
let i_diode_end = vdiode#branch[length(vdiode#branch) - 1]
let drift = abs(i_drive_end/op1.i_drive - 1)
if drift lt 1e-5
  let i_diode = op1.i_diode
  let i_drive = op1.i_drive
  let v_pgate = op1.v_pgate
  let v_cgate = op1.v_cgate
  echo "operating point: converged, drive moves $&drift (relative) over 2 us"
else
  echo "operating point: drive moves $&drift (relative) over 2 us, so the figure comes from the end of the transient"
  let i_diode = i_diode_end
  let i_drive = i_drive_end
  let v_pgate = v(pgate)[length(v(pgate)) - 1]
  let v_cgate = v(cgate)[length(v(cgate)) - 1]
end

* check the operating point
let i_drive_ma = i_drive*1e3
let i_diode_ua = i_diode*1e6
echo "operating point: diode $&i_diode_ua uA, drive $&i_drive_ma mA, pgate $&v_pgate V, cgate $&v_cgate V"
if (abs(i_drive_ma - 1) gt 0.05) or (abs(i_diode_ua - 100) gt 1) or (v_cgate gt v_pgate - 0.1) or (v_cgate lt 0.3)
  echo "drive ratio not reported: the mirror is not in its running state"
else
  let drive_ratio_error_pct = 100*(i_drive/(10*i_diode) - 1)
  echo "drive_ratio_error_pct = $&drive_ratio_error_pct"
end
.endc

.end
