* runhallbias top

* core, with the V-to-I loop open between rtop and fb
.subckt runhallbias_core vdd vss vssr vref en drive ret sense bias1 bias2 bias3 bias4 rtop fb

xvtoi vdd vss vssr vref fb pgate fgate rtop tap track enb vtoi
xmirror vdd vss pgate cgate drive bias1 bias2 bias3 bias4 mirror
xregulator vdd vss pgate tap sense ret sgate return_regulator
xpower vdd vss en pgate cgate fgate sgate rtop ret track enb power_control

* wire estimates, about 0.2 fF/um of Metal2 over the run of each net
Cw_pgate pgate vss 0.3p
Cw_cgate cgate vss 0.2p
Cw_drive drive vss 0.2p
Cw_ret ret vss 0.2p
Cw_sense sense vss 0.1p

.ends runhallbias_core

* macro, with fb tied to rtop as a Kelvin tap of Rref's top
.subckt runhallbias vdd vss vssr vref en drive ret sense bias1 bias2 bias3 bias4
xcore vdd vss vssr vref en drive ret sense bias1 bias2 bias3 bias4 rtop rtop runhallbias_core
.ends runhallbias
