plavro if offset: dc difference of the if outputs with the lo running and no rf
.include spice/coil.spice
.include spice/input_match.spice
.include spice/plavro_lna.spice
.include spice/plavro_rx.spice

vsup vdd 0 {vdd}
xdut rf_in lo_p lo_n if_p if_n t0 t1 t2 t3 vdd 0 plavro_rx
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}

* rf port at rest behind 50 ohm
rrf rf_in 0 50

* lo at 3.9 GHz, 0 dBm available a side
vlop lo_src_p 0 dc 0 sin(0 0.6325 3.9e9 0 0 0)
vlon lo_src_n 0 dc 0 sin(0 0.6325 3.9e9 0 0 180)
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

* if load
cifp if_p 0 2p
cifn if_n 0 2p
rif if_p if_n 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n)
tran 5p 30n 0 5p
wrdata if_offset v(if_p) v(if_n)
rusage time
.endc
.end
