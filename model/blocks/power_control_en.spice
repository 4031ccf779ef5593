power_control's en buffer, pull, clamp release and sgate preset on a slow en ramp, with the mirror as load

.include ../../bench/plate.spice
.include ../../bench/loads.spice

* supply, en ramped slowly from a source, and rtop at 0 V as at the start of a wake
Vdd vdd 0 {vdd}
Venable en 0 pwl(0 {0.4*vdd} 40u {0.6*vdd})
Vrtop rtop 0 0

xdut vdd 0 en pgate cgate fgate sgate rtop ret track enb power_control

* gates that power_control clamps, as in the power_control deck, with about vtoi's 40 uA
* second stage from vdd on fgate against its clamp
Cfgate fgate 0 0.2p
Rfgate vdd fgate 82k
Csgate sgate 0 14p

* mirror with the plate, its return sunk by a stand-in for the regulator
xmirror vdd 0 pgate cgate drive bias1 bias2 bias3 bias4 mirror
Vdrive drive top 0
xplate top ret left right plate
Rreturn ret 0 500
xloads bias1 bias2 bias3 bias4 bias_loads

.control
set wr_singlescale
set wr_vecnames

* en ramped from 40% to 60% of vdd over 40 us, ten times slower than a 20 us ramp of en from
* 0 V, so that the sweep reads the DC transfer
* At the top of the ramp the pull is on, and sgate rests where the replica presets it.
* A DC sweep stopped in gmin stepping at slow_cold where the pull switches.
tran 10n 40u
wrdata sweep.txt v(en) v(xdut.enbuf) v(xdut.pull) v(fgate) v(sgate) i(vdrive)
.endc

.end
