plavro bias_startup: bias cell alone, start-up after a 10 us supply ramp and from rest at full supply

* each output into an nmos diode like the input of its block
vsup vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 ib_lna ib_mix ib_lo bias
vlna ib_lna lna_d 0
vmix ib_mix mix_d 0
vlo ib_lo lo_d 0
xlna lna_d lna_d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmix mix_d mix_d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo lo_d lo_d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second cell on full supply, its core and loop off and its start-up node low
vrest vddr 0 {vdd}
xrest vddr 0 rest_lna rest_mix rest_lo bias
vrlna rest_lna rlna_d 0
vrmix rest_mix rmix_d 0
vrlo rest_lo rlo_d 0
xrlna rlna_d rlna_d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrmix rmix_d rmix_d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrlo rlo_d rlo_d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* held there through the operating point of the second run, then released
.ic v(xrest.vpg)={vdd} v(xrest.vpl)={vdd} v(xrest.vgn)=0 v(xrest.st)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vlna#branch vmix#branch vlo#branch vrlna#branch vrmix#branch vrlo#branch
tran 5n 14u 0 5n uic
wrdata bias_startup vlna#branch vmix#branch vlo#branch
tran 5n 4u 0 5n
wrdata bias_restart vrlna#branch vrmix#branch vrlo#branch
rusage time
.endc
.end
