vtoi wakes with its tails at a set current

* supply, with vtoi's own current through an ammeter
Vdd vdd 0 {vdd}
Vsupply vdd vddv 0

* reference through its source impedance, and the Rref return
Vref reference 0 1.2
Rsource reference vref 10k
Cvref vref 0 5p
Vssr vssr 0 0

* wakes at 1 us from a long sleep, at 2.1 us after 0.1 us of sleep and at 4 us after 1 us
* pgate steps from its clamp to the diode's level for that current on each wake
Vpgate pgate 0 pwl(0 {vdd} 1u {vdd} 1.02u {vdd - vsg} 2u {vdd - vsg} 2.02u {vdd} 2.1u {vdd} 2.12u {vdd - vsg}
+ 3u {vdd - vsg} 3.02u {vdd} 4u {vdd} 4.02u {vdd - vsg})

* enb falls through the en buffer's output resistance, and track stays low
Venable enable 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 2u 0 2.005u {vdd} 2.1u {vdd} 2.105u 0 3u 0 3.005u {vdd} 4u {vdd} 4.005u 0)
Renable enable enb 2k
Vtrack track 0 0

* fgate's sleep clamp, as in power_control
XCF fgate enb 0 0 sg13_hv_nmos w=4u l=0.45u

xdut vddv 0 vssr vref rtop pgate fgate rtop tap track enb vtoi

.control
set wr_singlescale
set wr_vecnames
tran 1n 5u 0 1n
wrdata wake.txt v(enb) v(rtop) v(vref) i(vsupply)
.endc

.end
