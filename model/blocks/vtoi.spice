vtoi block loaded by the mirror

.include ../../bench/plate.spice
.include ../../bench/loads.spice

* supply, with vtoi's own current through an ammeter
Vdd vdd 0 {vdd}
Vsupply vdd vddv 0

* reference through its source impedance, and the Rref return
Vref reference 0 1.2
Rsource reference vref 10k
Cvref vref 0 5p
Vssr vssr 0 0

* track from the timer, through the NOR's output resistance
Vtrack timer 0 dc 0 pwl(0 0 100n 0 102n {vdd})
Rtrack timer track 2k
Venable enb 0 0

* vtoi with the loop probe between rtop and fb
xdut vddv 0 vssr vref fb pgate fgate rtop tap track enb vtoi
Vinject fb rtop dc 0 ac 0
Iinject 0 fb dc 0 ac 0

* mirror with the plate and the bias loads
Ipgate pgate 0 dc 0 ac 0
xmirror vdd 0 pgate cgate drive bias1 bias2 bias3 bias4 mirror
Vdrive drive top 0
xplate top ret left right plate
Vreturn ret 0 0.5
xloads bias1 bias2 bias3 bias4 bias_loads

.control
set wr_singlescale
set wr_vecnames

* shunt every node with 1 TOhm
* At the slow hot crossing with the resistors at wcs the bleed string's nodes, which carry no
* current, left the matrix singular, and the operating points sat in gmin stepping for minutes.
* The shunts draw about 1 pA from a node at 1.2 V.
option rshunt=1e12

* hold phase, the pair's gate driven by the follower
op
echo "rtop_hold = $&v(rtop)"

* running, the hold switch closed
alter vtrack dc = $&vdd_value
op
echo "rtop = $&v(rtop)"
echo "tap = $&v(tap)"
echo "iref = $&i(vssr)"
echo "supply = $&i(vsupply)"

* loop gain by Tian's method, voltage then current injection at fb
alter @vinject[acmag] = 1
ac dec 50 1k 1g
wrdata tian_voltage.txt v(fb) i(vinject)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 50 1k 1g
wrdata tian_current.txt v(fb) i(vinject)

* admittance of pgate, vtoi and mirror together
alter @iinject[acmag] = 0
alter @ipgate[acmag] = 1
ac lin 1 1meg 1meg
wrdata pgate.txt v(pgate)

* hold switch closing, from the hold phase
tran 0.2n 400n 0 0.2n
wrdata release.txt v(track) v(rtop) v(vref) i(vdrive)
.endc

.end
