bias cell alone: output currents, supply current, start-up after a supply ramp, output compliance

.param tramp=10u vlow=1.62
.csparam tramp={tramp}

* cell at the corner supply, each output into the nmos diode of its block
vsup vdd 0 pwl(0 0 {tramp} {vdd})
xdut vdd 0 ib_lna ib_mix ib_lo bias
vlna ib_lna lna_d 0
vmix ib_mix mix_d 0
vlo ib_lo lo_d 0
xlna lna_d lna_d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmix mix_d mix_d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo lo_d lo_d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second cell at the lowest supply, outputs held at 0.7 V, then swept 0.4 to 1.0 V
vsuplow vddl 0 pwl(0 0 {tramp} {vlow})
xlow vddl 0 out_lna out_mix out_lo bias
vsweep sweep 0 pwl(0 0.7 20u 0.7 23u 0.4 29u 1.0 30u 1.0)
eout_lna out_lna 0 sweep 0 1
eout_mix out_mix 0 sweep 0 1
eout_lo out_lo 0 sweep 0 1

* load resistor of the lo buffer's size, 1 V across it
vrtest rtop 0 1
xrtest rtop 0 0 sky130_fd_pr__res_high_po W=2.85 L=0.85

.control
set num_threads=1
save vsup#branch vlna#branch vmix#branch vlo#branch vrtest#branch
+ eout_lna#branch eout_mix#branch eout_lo#branch v(xdut.vrs) v(xdut.st)
+ @m.xlna.msky130_fd_pr__nfet_01v8[gm]
tran 5n 30u 0 20n uic

* settled values, corner supply
meas tran ib_lna_a avg vlna#branch from=18u to=20u
meas tran ib_mix_a avg vmix#branch from=18u to=20u
meas tran ib_lo_a avg vlo#branch from=18u to=20u
meas tran supply_a avg vsup#branch from=18u to=20u
meas tran gm_replica_s avg @m.xlna.msky130_fd_pr__nfet_01v8[gm] from=18u to=20u
meas tran vr1_v avg v(xdut.vrs) from=18u to=20u
meas tran st_v avg v(xdut.st) from=18u to=20u
meas tran rtest_a avg vrtest#branch from=18u to=20u

let ib_lna_ua = ib_lna_a*1e6
let ib_mix_ua = ib_mix_a*1e6
let ib_lo_ua = ib_lo_a*1e6
let supply_ua = -supply_a*1e6
let gm_replica_ms = gm_replica_s*1e3
let st_mv = st_v*1e3
let r_load_ohm = -1/rtest_a
let ir_lo_mv = ib_lo_a*r_load_ohm*1e3
print ib_lna_ua ib_mix_ua ib_lo_ua supply_ua gm_replica_ms
print st_mv r_load_ohm ir_lo_mv

* start-up: ib_lna at 90% of its settled value, counted from the end of the ramp
let ilna_90 = 0.9*ib_lna_a
meas tran t_lna_90 when vlna#branch=ilna_90 rise=1
let startup_time_us = (t_lna_90 - tramp)*1e6
if startup_time_us < 0
  let startup_time_us = 0
end
* a core that never started has no settled value to cross, so it reads as the whole window
if ib_lna_a < 10u
  let startup_time_us = 20
end
let ilo_90 = 0.9*ib_lo_a
meas tran t_lo_90 when vlo#branch=ilo_90 rise=1
let startup_lo_us = (t_lo_90 - tramp)*1e6
if startup_lo_us < 0
  let startup_lo_us = 0
end
if ib_lo_a < 10u
  let startup_lo_us = 20
end
print startup_time_us startup_lo_us

* compliance at the lowest supply, against the value at 0.7 V
meas tran lna_07 find eout_lna#branch at=19.9u
meas tran mix_07 find eout_mix#branch at=19.9u
meas tran lo_07 find eout_lo#branch at=19.9u
meas tran lna_04 find eout_lna#branch at=23u
meas tran mix_04 find eout_mix#branch at=23u
meas tran lo_04 find eout_lo#branch at=23u
meas tran lna_10 find eout_lna#branch at=29u
meas tran mix_10 find eout_mix#branch at=29u
meas tran lo_10 find eout_lo#branch at=29u
let lna_dev_04_pct = 100*(lna_04/lna_07 - 1)
let lna_dev_10_pct = 100*(lna_10/lna_07 - 1)
let mix_dev_04_pct = 100*(mix_04/mix_07 - 1)
let mix_dev_10_pct = 100*(mix_10/mix_07 - 1)
let lo_dev_04_pct = 100*(lo_04/lo_07 - 1)
let lo_dev_10_pct = 100*(lo_10/lo_07 - 1)
print lna_dev_04_pct lna_dev_10_pct mix_dev_04_pct mix_dev_10_pct lo_dev_04_pct lo_dev_10_pct
rusage time
.endc
.end
