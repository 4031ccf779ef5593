runhallbias drive supply rejection

.include ../netlist/runhallbias.spice
.include fixture.spice

* supply with the ripple, enable and reference
Vdd vdd 0 dc {vdd} ac 1
Renable vdd en 1k
Vref reference 0 1.2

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
let i_drive = vdrive#branch
if (abs(v_rtop - 1.2) gt 0.12) or (abs(v_sense - 0.5) gt 0.02) or (v_pull gt 0.1*vdd)
  echo "supply rejection not reported: rtop $&v_rtop V, sense $&v_sense V, pull $&v_pull V, so the macro is not in its running state"
else
  save vdrive#branch
  ac dec 20 10 10meg

  * drive change per volt of supply, as a share of the drive
  let rejection_db = -db(vdrive#branch/op1.i_drive)
  meas ac rejection_10hz_db find rejection_db at=10
  meas ac rejection_1khz_db find rejection_db at=1k
  meas ac rejection_1mhz_db find rejection_db at=1meg
  let rejection_10mhz_db = rejection_db[length(rejection_db) - 1]
  echo "rejection_10mhz_db = $&rejection_10mhz_db"
  let supply_rejection_db = vecmin(rejection_db)
  echo "supply_rejection_db = $&supply_rejection_db"
end
.endc

.end
