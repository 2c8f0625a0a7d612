* third-order band-pass, 50 ohm, started from a 0.1 dB chebyshev for 2.85 to 5.4 GHz and retuned
* for the 4 GHz drift with supply and temperature and for a flat gain into the shunt-peaked load
* the third resonator is lg + ls with the gate capacitance of lna_core
.subckt input_match rf_in gate vbias vss

* series resonator, 1.025 nH and 0.83 pF
xl1 rf_in n1 coil l=1.025n
xc1 n1 shunt sky130_fd_pr__cap_mim_m3_1 w=20.28 l=20.28 mf=1 m=1

* shunt resonator, 1.289 nH and 0.86 pF, l2 returned to the gate bias
xc2 shunt vss sky130_fd_pr__cap_mim_m3_1 w=20.63 l=20.63 mf=1 m=1
xl2 shunt vbias coil l=1.289n

* gate coil, the third resonator's inductance less ls
xlg shunt gate coil l=2.829n
.ends input_match
