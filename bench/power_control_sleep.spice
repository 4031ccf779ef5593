runhallbias power control alone, sleep current

.include plate.spice

* supplies: the block's own, and one for its loads
Vdd vdd 0 {vdd}
Vload load 0 {vdd}

* enable from 1 kOhm, awake for 3 us, then asleep
Venable enable 0 PWL(0 0 0.2u 0 0.205u {vdd} 3.2u {vdd} 3.205u 0)
Renable enable en 1k

* block under test
xdut vdd 0 en pgate cgate fgate sgate rtop ret track enb power_control

* pgate: the mirror's diode branch and the drive's gates
XD pgate pgate load load sg13_hv_pmos w=1200u l=2.5u ng=60
XM load pgate load load sg13_hv_pmos w=12000u l=2.5u ng=600

* cgate: the drive cascodes' gates
XC load cgate load load sg13_hv_pmos w=4560u l=0.5u ng=240

* fgate and rtop: the follower onto Rref
XF load fgate rtop 0 sg13_hv_nmos w=85u l=1u ng=5
XRref rtop 0 0 rppd w=2u l=92.6u

* sgate: the sink with its Miller capacitor
XK ret sgate 0 0 sg13_hv_nmos w=368u l=1u ng=16
XCM sgate ret cap_cmim w=95u l=95u

* ret: the plate from the load supply
xplate load ret left right plate
Cret ret 0 10p

* track and enb: the hold switch and vtoi's sleep switches
XH 0 track 0 0 sg13_hv_nmos w=4u l=0.45u
XS 0 enb 0 0 sg13_hv_nmos w=3.5u l=0.45u

.control
set num_threads=1
save vdd en pgate cgate vdd#branch
tran 5n 9.4u 0 5n

* find the falling edge and the window 4 us into sleep
let half = vdd[0]/2
meas tran t_sleep when en=$&half fall=1
let t_from = t_sleep + 4u
let t_to = t_sleep + 6u
echo "en falls at $&t_sleep s, window $&t_from s to $&t_to s"

* check the sleep state before reporting
meas tran en_asleep max en from=$&t_from to=$&t_to
meas tran pgate_low min pgate from=$&t_from to=$&t_to
meas tran cgate_low min cgate from=$&t_from to=$&t_to
let pgate_drop = vdd[0] - pgate_low
let cgate_drop = vdd[0] - cgate_low
echo "sleep state: en at most $&en_asleep V, pgate and cgate at most $&pgate_drop V and $&cgate_drop V under vdd"
if (en_asleep gt 0.1) or (pgate_drop gt 0.05) or (cgate_drop gt 0.05)
  echo "sleep_current_ua not reported: the block is not asleep in the window"
else
  meas tran i_sleep avg vdd#branch from=$&t_from to=$&t_to
  let sleep_current_ua = -1e6*i_sleep
  echo "sleep_current_ua = $&sleep_current_ua"
end
.endc

.end
