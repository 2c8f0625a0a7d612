plavro lna gain at 4 GHz, code 8
.include spice/coil.spice
.include spice/input_match.spice
.include spice/plavro_lna.spice
.include spice/plavro_rx.spice

vsup vdd 0 {vdd}
xdut rf_in lo_p lo_n if_p if_n 0 0 0 t3 vdd 0 plavro_rx
vt3 t3 0 {vdd}
vport rf_in 0 dc 0 ac 1 portnum 1 z0 50
rlop lo_p 0 50
rlon lo_n 0 50
cifp if_p 0 2p
cifn if_n 0 2p
rif if_p if_n 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 4e9 4e9
let lna_gain = v(xdut.lna_out)/v(rf_in)
wrdata gain_1000 lna_gain
rusage time
.endc
.end
