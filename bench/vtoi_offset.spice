runhallbias V-to-I converter alone, output offset

* supply
Vdd vdd 0 {vdd}

* reference through its source impedance
Vref reference 0 1.2
Rsource reference vref 10k
Cvref vref 0 5p

* Rref return through an ammeter
Vssr vssr 0 0

* pgate into the mirror's diode branch, four units
XD pgate pgate vdd vdd sg13_hv_pmos w=1200u l=2.5u ng=60

* Pull pgate down for the first microsecond, so that the run never
* stays in the block's zero-current state, which is as stable as its running one.
Ipull pgate 0 pulse(0 100u 20n 20n 20n 1u 1)

* wake: enb falls, then track rises
Venable enable 0 pulse({vdd} 0 10n 10n 10n 1 1)
Renable enable enb 1k
Vtrack tracking 0 pulse(0 {vdd} 50n 10n 10n 1 1)
Rtrack tracking track 1k

* converter, with fb on rtop as the macro ties it
xdut vdd 0 vssr vref rtop pgate fgate rtop tap track enb vtoi

* regulator's pair gate on tap
XTL vdd tap vdd vdd sg13_hv_pmos w=780u l=4u ng=40

.control
set num_threads=1

* settle
save vref rtop tap pgate fgate vssr#branch
tran 5n 6u

* check the follower's current, all of which returns through Rref
meas tran follower_average avg vssr#branch from=5u to=6u
let follower = 1e6*follower_average
echo "follower current $&follower uA"
if (follower lt 90) or (follower gt 110)
  echo "offset figures not reported: the follower carries $&follower uA, so the converter is not running"
else
  let rtop_error = 1000*(v(rtop) - v(vref))
  let tap_error = 1000*(v(tap) - 5/12*v(rtop))
  meas tran rtop_average avg rtop_error from=5u to=6u
  meas tran tap_average avg tap_error from=5u to=6u
  echo "rtop_error_mv = $&rtop_average"
  echo "tap_error_mv = $&tap_average"
end
.endc

.end
