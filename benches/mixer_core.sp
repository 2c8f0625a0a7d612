gilbert core alone: conversion gain, if pole and tail current with the lo at the lo buffer's levels
.param flo=3.9g alo=0.33 arf=12m lo_below_vdd=0.284

* the bias current from a supply of its own, so that vddmix carries the tail alone
vddmix vdd 0 {vdd}
vddib vdd_ib 0 {vdd}
iib vdd_ib ib dc 100u

* lo buffer stand-in: its common mode and swing behind its 214 ohm load resistors
vlop slo_p 0 dc {vdd - lo_below_vdd} sin({vdd - lo_below_vdd} {alo} {flo})
vlon slo_n 0 dc {vdd - lo_below_vdd} sin({vdd - lo_below_vdd} {-alo} {flo})
rlop slo_p lo_p 214
rlon slo_n lo_n 214

xdut vdd 0 rf lo_p lo_n if_p if_n ib gilbert_core

* rf tone from 50 ohm
vrf srf 0 sin(0 {arf} {flo + 100meg})
rrf srf rf 50

* if load
cifp if_p 0 2p
cifn if_n 0 2p
rif if_p if_n 10k

* the if pole is read with two small probe currents while the quad switches
iprobe1 if_p if_n sin(0 10u 50meg)
iprobe2 if_p if_n sin(0 10u 300meg)

.control
set num_threads=1
save vdd rf if_p if_n lo_p vddmix#branch
tran 2p 30n 0 2p
linearize

* single-bin dft over 10 to 30 ns, whole periods of every tone
let t = time[5000,14999]
let vif = v(if_p)[5000,14999] - v(if_n)[5000,14999]
let vrf = v(rf)[5000,14999]
let fif = 100e6
let frf = 4.0e9
let ifc = 2*mean(vif*cos(2*pi*fif*t))
let ifs = 2*mean(vif*sin(2*pi*fif*t))
let rfc = 2*mean(vrf*cos(2*pi*frf*t))
let rfs = 2*mean(vrf*sin(2*pi*frf*t))
let conversion_gain_db = 20*log10(sqrt(ifc^2 + ifs^2)/sqrt(rfc^2 + rfs^2))

* if pole from the probe tones, one pole assumed
let z1 = 2*sqrt(mean(vif*cos(2*pi*50e6*t))^2 + mean(vif*sin(2*pi*50e6*t))^2)/10u
let z2 = 2*sqrt(mean(vif*cos(2*pi*300e6*t))^2 + mean(vif*sin(2*pi*300e6*t))^2)/10u
let if_pole_mhz = sqrt((300^2 - (z1/z2)^2*50^2)/((z1/z2)^2 - 1))

let vsupply = mean(v(vdd)[5000,14999])
let tail_over_ib = -mean(vddmix#branch[5000,14999])/100u
let if_cm_below_vdd = vsupply - mean(v(if_p)[5000,14999] + v(if_n)[5000,14999])/2
let lo_peak = (vecmax(v(lo_p)[5000,14999]) - vecmin(v(lo_p)[5000,14999]))/2

echo "conversion_gain_db = $&conversion_gain_db"
echo "if_pole_mhz = $&if_pole_mhz"
echo "tail_over_ib = $&tail_over_ib"
echo "if_cm_below_vdd = $&if_cm_below_vdd"
echo "lo_peak = $&lo_peak"
rusage time
.endc
.end
