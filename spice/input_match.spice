* third-order Chebyshev band-pass, 0.1 dB ripple, 50 ohm, synthesised for 2.4 to 5.2 GHz
* the third resonator is lg + ls with the gate capacitance of lna_core
.subckt input_match rf_in gate vbias vss

* series resonator, 2.93 nH and 0.69 pF
xl1 rf_in n1 coil l=2.93n
xc1 n1 shunt sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5 mf=1 m=1

* shunt resonator, 1.56 nH and 1.31 pF, l2 returned to the gate bias
xc2 shunt vss sky130_fd_pr__cap_mim_m3_1 w=25.4 l=25.4 mf=1 m=1
xl2 shunt vbias coil l=1.56n

* gate coil, the third resonator's 2.93 nH less ls
xlg shunt gate coil l=2.28n
.ends input_match
