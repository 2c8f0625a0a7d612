* two cells in the forms that xschem and magic write
.subckt amp vdd vss in out bias
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=360 nf=90 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XC1 in vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XR1 bias in vss sky130_fd_pr__res_high_po W=0.69 L=10 mult=1 m=1
.ends amp
.subckt steer vdd vss g casc out
X0 out g casc vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X1 casc g out vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X2 out vdd vss vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 out casc 1e-14
.ends steer
.subckt other a b
X0 a b b b sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends other
