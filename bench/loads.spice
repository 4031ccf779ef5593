* Bias output loads

.subckt bias_loads bias1 bias2 bias3 bias4

* hv nMOS diode on each output, through an ammeter
Vbias1 bias1 load1 0
Vbias2 bias2 load2 0
Vbias3 bias3 load3 0
Vbias4 bias4 load4 0
xload1 load1 load1 0 0 sg13_hv_nmos w=2u l=1u
xload2 load2 load2 0 0 sg13_hv_nmos w=2u l=1u
xload3 load3 load3 0 0 sg13_hv_nmos w=2u l=1u
xload4 load4 load4 0 0 sg13_hv_nmos w=2u l=1u

.ends bias_loads
