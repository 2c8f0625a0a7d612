* plavro receive front end, top level
.subckt plavro_rx rf_in lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 vdd vss
xlna rf_in lna_out trim0 trim1 trim2 trim3 ib_lna vdd vss plavro_lna
xmix vdd vss lna_out lo_drive_p lo_drive_n if_p if_n ib_mix gilbert_core
xlo vdd vss lo_p lo_n lo_drive_p lo_drive_n ib_lo lo_buffer
xbias vdd vss ib_lna ib_mix ib_lo bias

* supply decoupling beside ld, 6 x 1.8 pF
xcd[0] vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xcd[1] vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xcd[2] vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xcd[3] vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xcd[4] vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xcd[5] vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
.ends plavro_rx
