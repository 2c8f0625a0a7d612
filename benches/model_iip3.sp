plavro model iip3: two tones at 4.000 and 4.025 GHz into the fitted verilog-a model, 100 MHz IF
.include model_card.spice

.param if_hz=100e6 spacing_hz=25e6 lo_hz=3.9e9 bit0=0 bit1=0 bit2=0 bit3=1
.param supply=1.8 arf=20m

vsup vdd 0 {supply}
ndut rf_in lo_p lo_n if_p if_n t0 t1 t2 t3 vdd 0 plavro_rx_fit
vt0 t0 0 {bit0*supply}
vt1 t1 0 {bit1*supply}
vt2 t2 0 {bit2*supply}
vt3 t3 0 {bit3*supply}

vrf1 rf_mid 0 dc 0 sin(0 {arf} {lo_hz+if_hz})
vrf2 rf_src rf_mid dc 0 sin(0 {arf} {lo_hz+if_hz+spacing_hz})
rrf rf_src rf_in 50

vlop lo_src_p 0 dc 0 sin(0 0.6325 {lo_hz} 0 0 0)
vlon lo_src_n 0 dc 0 sin(0 0.6325 {lo_hz} 0 0 180)
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

cifp if_p 0 2p
cifn if_n 0 2p
rif if_p if_n 10k

.control
set wr_singlescale
set wr_vecnames
save v(rf_mid) v(rf_src) v(if_p) v(if_n)
tran 4p 90n 0 4p
wrdata iip3 v(rf_mid) v(rf_src) v(if_p) v(if_n)
.endc
.end
