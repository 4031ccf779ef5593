power_control block loaded by the mirror

.include ../../bench/plate.spice
.include ../../bench/loads.spice

* supply and ground, with power_control's own currents through ammeters
Vdd vdd 0 {vdd}
Vsupply vdd vddp 0
Vground vssp 0 0

* en through 1 kOhm with 5 ns edges
* 1 us to 2 us: wake with the detector held off, for the kick's landing
* 3 us to 8 us: wake with the pull on, then rtop ramps through the detector's trip
* 8 us to 14 us: sleep, long enough for the leakage to settle
* 14 us to 17 us: wake with the pull on, then rtop ramps through the trip at a wake's slew
Venable enable 0 pwl(0 0 1u 0 1.005u {vdd} 2u {vdd} 2.005u 0 3u 0 3.005u {vdd} 8u {vdd} 8.005u 0
+ 14u 0 14.005u {vdd} 17u {vdd} 17.005u 0)
Renable enable en 1k

* rtop for the detector, first slow enough for the trip to be read as a DC level, then at its
* running 1.2 V, then from 0 V at 5 V/us, about the V-to-I's slew on a wake, for the detector's
* delay behind that level
Vrtop rtop 0 pwl(0 1.2 2.5u 1.2 2.505u 0 4u 0 4.005u 0.5 7u 1.1 7.05u 1.2 8.5u 1.2 8.505u 0 15u 0 15.24u 1.2)

* follower's current into pgate, rtop's running level over Rref, from 4 us and from 15 us on, once the pull alone has settled
Vfollow follow 0 pwl(0 0 4u 0 4.005u 1.2 8u 1.2 8.005u 0 15u 0 15.005u 1.2 17u 1.2 17.005u 0)
Gfollow pgate 0 follow 0 {1/rref}

xdut vddp vssp en pgate cgate fgate sgate rtop ret track enb power_control

* gates that power_control clamps
* fgate carries the follower's 85 um2 gate, and sgate the sink's 368 um2 gate and the
* regulator's 13.4 pF Miller capacitor through Rz, at about 2.3 fF/um2 of thick oxide
Cfgate fgate 0 0.2p
Csgate sgate 0 14p

* mirror with the plate, its return sunk by a stand-in for the regulator
xmirror vdd 0 pgate cgate drive bias1 bias2 bias3 bias4 mirror
Vdrive drive top 0
xplate top ret left right plate
Rreturn ret 0 500
Cret ret 0 10p
xloads bias1 bias2 bias3 bias4 bias_loads

.control
set wr_singlescale
set wr_vecnames
tran 1n 17.5u 0 1n
wrdata sequence.txt v(en) v(pgate) v(cgate) v(track) v(rtop) v(sgate) i(vdrive) i(vsupply) i(vground)
.endc

.end
