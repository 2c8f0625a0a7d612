plavro power: supply power with the lo running, code 15
.include spice/coil.spice
.include spice/input_match.spice
.include spice/plavro_lna.spice
.include spice/plavro_rx.spice

vsup vdd 0 {vdd}
xdut rf_in lo_p lo_n if_p if_n vdd vdd vdd vdd vdd 0 plavro_rx

rrf rf_in 0 50
vlop lo_src_p 0 dc 0 sin(0 0.6325 3.9e9 0 0 0)
vlon lo_src_n 0 dc 0 sin(0 0.6325 3.9e9 0 0 180)
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50
cifp if_p 0 2p
cifn if_n 0 2p
rif if_p if_n 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsup#branch v(vdd)
tran 5p 12n 0 5p
wrdata power vsup#branch v(vdd)
rusage time
.endc
.end
