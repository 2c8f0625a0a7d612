bias cell alone: gm of the core's unit device against r1, start-up branch current once settled

* probes devices inside the cell, so it runs on the schematic only
.param tramp=10u
vsup vdd 0 pwl(0 0 {tramp} {vdd})
xdut vdd 0 ib_lna ib_mix ib_lo bias
vlna ib_lna lna_d 0
vmix ib_mix mix_d 0
vlo ib_lo lo_d 0
xlna lna_d lna_d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmix mix_d mix_d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo lo_d lo_d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(xdut.vrs)
+ @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gds]
+ @m.xdut.xmk1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xmk1.msky130_fd_pr__nfet_01v8[gmbs]
+ @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xm2c.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm2d.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xms1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xms3.msky130_fd_pr__pfet_01v8[id]
tran 5n 20u 0 20n uic

meas tran gm_m1_s avg @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] from=18u to=20u
meas tran gds_m1_s avg @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gds] from=18u to=20u
meas tran gm_mk1_s avg @m.xdut.xmk1.msky130_fd_pr__nfet_01v8[gm] from=18u to=20u
meas tran gmb_mk1_s avg @m.xdut.xmk1.msky130_fd_pr__nfet_01v8[gmbs] from=18u to=20u
let ir1 = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xm2c.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xm2d.msky130_fd_pr__nfet_01v8[id]
meas tran ir1_a avg ir1 from=18u to=20u
meas tran vr1_v avg v(xdut.vrs) from=18u to=20u
meas tran injector_a avg @m.xdut.xms1.msky130_fd_pr__nfet_01v8[id] from=18u to=20u
meas tran pullup_a avg @m.xdut.xms3.msky130_fd_pr__pfet_01v8[id] from=18u to=20u

* m1 runs in triode under its self-cascode, so the unit device is the pair and its gm is the pair's
let gm_unit_s = (gm_m1_s*(gm_mk1_s + gmb_mk1_s) + gds_m1_s*gm_mk1_s)/(gm_mk1_s + gmb_mk1_s + gds_m1_s)
let gm_unit_ms = gm_unit_s*1e3
let gm_m1_ms = gm_m1_s*1e3
let r1_ohm = vr1_v/ir1_a
let gm_unit_r1 = gm_unit_s*r1_ohm
let injector_na = abs(injector_a)*1e9
let pullup_na = abs(pullup_a)*1e9
print gm_unit_ms gm_m1_ms r1_ohm gm_unit_r1 injector_na pullup_na
rusage time
.endc
.end
