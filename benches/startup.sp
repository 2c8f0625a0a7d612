plavro startup: bias start-up after a 10 us supply ramp from all nodes at 0
.include spice/coil.spice
.include spice/input_match.spice
.include spice/plavro_lna.spice
.include spice/plavro_rx.spice

vsup vdd 0 pwl(0 0 10u {vdd})
xdut rf_in lo_p lo_n if_p if_n 0 0 0 t3 vdd 0 plavro_rx
rt3 vdd t3 1k

* rf and lo at rest behind their sources
rrf rf_in 0 50
rlop lo_p 0 50
rlon lo_n 0 50
cifp if_p 0 2p
cifn if_n 0 2p
rif if_p if_n 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsup#branch
tran 5n 13u 0 5n uic
wrdata startup vsup#branch
rusage time
.endc
.end
