plavro model fit: mixer conversion gain, if load and lo port at 4 GHz rf, 100 MHz if
.include spice/coil.spice

.param flo=3.9g frf=4g arf=12m rf_dc=1.63

vdd vdd 0 {vdd}
vddmix vdd_mix 0 {vdd}

* bias cell, ib_lna into a diode of the lna's density
xbias vdd 0 ib_lna ib_mix ib_lo bias
xlnadiode ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lo, 0 dBm available a side
vlop slo_p 0 dc 0 ac 1 sin(0 0.6325 {flo})
vlon slo_n 0 dc 0 ac 1 180 sin(0 -0.6325 {flo})
rlop slo_p lo_in_p 50
rlon slo_n lo_in_n 50

xlo vdd 0 lo_in_p lo_in_n lo_p lo_n ib_lo lo_buffer
xdut vdd_mix 0 rf lo_p lo_n if_p if_n ib_mix gilbert_core

* rf tone from 50 ohm at the lna_out level
vrf srf 0 dc {rf_dc} sin({rf_dc} {arf} {frf})
rrf srf rf 50

cifp if_p 0 2p
cifn if_n 0 2p
rif if_p if_n 10k

* if load probes, read while the quad switches
iprobe1 if_p if_n sin(0 10u 50meg)
iprobe2 if_p if_n sin(0 10u 300meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* lo pin impedance at the lo frequency
op
let core_ma = -1000*i(vddmix)
echo "core_ma = $&core_ma"
ac lin 1 3.9e9 3.9e9
let lo_z = v(lo_in_p)/((v(slo_p) - v(lo_in_p))/50)
wrdata lo_port lo_z
destroy all

save rf if_p if_n
tran 4p 30n 0 4p
wrdata mixer v(rf) v(if_p) v(if_n)
rusage time
.endc
.end
