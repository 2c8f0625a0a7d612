* third-order band-pass, 50 ohm, started from a 0.1 dB chebyshev for 2.85 to 5.4 GHz and retuned
* on the extracted lna_core and trim_dac for the flattest lna gain at the four corners, with s11,
* the gain law and the noise figure held (doc/input_match.rst); it is no longer equal-ripple
* the third resonator is lg + ls with the gate capacitance of lna_core
.subckt input_match rf_in gate vbias vss

* series resonator, 0.860 nH and 0.97 pF, 5.51 GHz
xl1 rf_in n1 coil l=0.860n
xc1 n1 shunt sky130_fd_pr__cap_mim_m3_1 w=21.88 l=21.88 mf=1 m=1

* shunt resonator, 1.297 nH and 0.76 pF, 5.08 GHz, l2 returned to the gate bias
xc2 shunt vss sky130_fd_pr__cap_mim_m3_1 w=19.29 l=19.29 mf=1 m=1
xl2 shunt vbias coil l=1.297n

* gate coil, the third resonator's inductance less ls; with la -0.70 nH and 0.565 pF, 4.42 GHz
xlg shunt gate coil l=2.669n
.ends input_match
