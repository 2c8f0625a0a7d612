plavro model chain: conversion gain of the fitted verilog-a model, one tone and code
.include model_card.spice

.param rf_hz=4e9 if_hz=100e6 bit0=0 bit1=0 bit2=0 bit3=1
.param supply=1.8 arf=6.325m

vsup vdd 0 {supply}
ndut rf_in lo_p lo_n if_p if_n t0 t1 t2 t3 vdd 0 plavro_rx_fit
vt0 t0 0 {bit0*supply}
vt1 t1 0 {bit1*supply}
vt2 t2 0 {bit2*supply}
vt3 t3 0 {bit3*supply}

* -40 dBm available from 50 ohm
vrf rf_src 0 dc 0 sin(0 {arf} {rf_hz})
rrf rf_src rf_in 50

* lo 100 MHz below, 0 dBm available a side
vlop lo_src_p 0 dc 0 sin(0 0.6325 {rf_hz-if_hz} 0 0 0)
vlon lo_src_n 0 dc 0 sin(0 0.6325 {rf_hz-if_hz} 0 0 180)
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

* if load
cifp if_p 0 2p
cifn if_n 0 2p
rif if_p if_n 10k

.control
set wr_singlescale
set wr_vecnames
save v(rf_in) v(if_p) v(if_n)
tran 4p 30n 0 4p
wrdata chain v(rf_in) v(if_p) v(if_n)
.endc
.end
