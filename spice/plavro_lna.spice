* lna with its input network, coils and gate bias return
.subckt plavro_lna rf_in lna_out trim0 trim1 trim2 trim3 ib vdd vss
xmatch rf_in gate vbias vss input_match
xcore vdd vss ib gate source casc vbias load lna_core
xtrim vdd vss trim0 trim1 trim2 trim3 casc lna_out trim_dac
xls source vss coil l=0.32n

* shunt-peaked load, ld in series with the rl array of lna_core
xld load lna_out coil l=0.731n

* l2 return, 12 x 1.8 pF
xcb[0] vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xcb[1] vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xcb[2] vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xcb[3] vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xcb[4] vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xcb[5] vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xcb[6] vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xcb[7] vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xcb[8] vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xcb[9] vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xcb[10] vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
xcb[11] vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
.ends plavro_lna
