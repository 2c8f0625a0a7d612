mixer core driven by the lo buffer and fed by the bias cell, conversion gain and headroom
.include spice/coil.spice

.param flo=3.9g arf=15m

* supplies, the mixer and lo buffer each on their own source to read their currents
vdd vdd 0 {vdd}
vddlo vdd_lo 0 {vdd}
vddmix vdd_mix 0 {vdd}

* bias cell, ib_lna into a diode of the lna's density
xbias vdd 0 ib_lna ib_mix ib_lo bias
xlnadiode ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vimix ib_mix ib_mix_in 0
vilo ib_lo ib_lo_in 0

* lo source, 0 dBm available a side
vlop slo_p 0 dc 0 ac 1 sin(0 0.632 {flo})
vlon slo_n 0 dc 0 ac 1 180 sin(0 -0.632 {flo})
rlop slo_p lo_in_p 50
rlon slo_n lo_in_n 50

xlo vdd_lo 0 lo_in_p lo_in_n lo_p lo_n ib_lo_in lo_buffer
xdut vdd_mix 0 rf lo_p lo_n if_p if_n ib_mix_in gilbert_core

* lna output stand-in: shunt-peaked load and the cascode drains
xld vdd ld_mid coil l=3.8n
rld ld_mid rf 58
cld rf 0 150f

* rf tone, about 12 mV at the rf pin
vrf srf 0 sin(0 {arf} {flo + 100meg})
rsrf srf srf_out 50
crf srf_out rf 20p

* if load
cifp if_p 0 2p
cifn if_n 0 2p
rif if_p if_n 10k

* one finger of mrfp and of mrfn replicated at their terminal voltages, whose gm and vdsat
* are read, because the extracted cell renumbers its devices
erpg rpg 0 xdut.g_p 0 1
erpd rpd 0 xdut.x_p 0 1
erng rng 0 xdut.g_n 0 1
ernd rnd 0 xdut.x_n 0 1
ers rs 0 xdut.tail 0 1
xrfp rpd rpg rs 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrfn rnd rng rs 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* the if pole is read with two small probe currents while the quad switches,
* because the quad's output resistance at the balanced operating point is far lower
iprobe1 if_p if_n sin(0 10u 50meg)
iprobe2 if_p if_n sin(0 10u 300meg)

.control
set num_threads=1
save slo_p lo_in_p lo_p lo_n

* lo match and bandwidth
op
ac lin 21 2.9g 4.9g
let zin = v(lo_in_p)/((v(slo_p) - v(lo_in_p))/50)
let lo_s11_max_db = vecmax(db((zin - 50)/(zin + 50)))
echo "lo_s11_max_db = $&lo_s11_max_db"
* the bandwidth counts the 100 MHz steps that stay within 3 dB of the peak
ac lin 191 1g 20g
let glo = db(v(lo_p) - v(lo_n))
let lo_bw_ghz = 1 + 0.1*(mean(glo ge (vecmax(glo) - 3))*length(glo) - 1)
echo "lo_bw_ghz = $&lo_bw_ghz"

* switching runs at lo 3.9 and 4.9 GHz
set tag = ""
foreach lo 3.9e9 4.9e9
  alterparam flo=$lo
  reset

  * reset clears the save list, so it is given again for each run
  save rf if_p if_n lo_p lo_n xdut.tail xdut.x_p xdut.x_n vdd vddlo#branch vddmix#branch vimix#branch vilo#branch
  save @m.xrfp.msky130_fd_pr__nfet_01v8[vdsat] @m.xrfn.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xrfp.msky130_fd_pr__nfet_01v8[gm]
  tran 2p 30n 0 2p
  linearize

  * single-bin dft over 10 to 30 ns, whole periods of every tone
  let t = time[5000,14999]
  let vif = v(if_p)[5000,14999] - v(if_n)[5000,14999]
  let vrf = v(rf)[5000,14999]
  let fif = 100e6
  let frf = $lo + fif
  let ifc = 2*mean(vif*cos(2*pi*fif*t))
  let ifs = 2*mean(vif*sin(2*pi*fif*t))
  let rfc = 2*mean(vrf*cos(2*pi*frf*t))
  let rfs = 2*mean(vrf*sin(2*pi*frf*t))
  let rf_amp_mv = 1000*sqrt(rfc^2 + rfs^2)
  let conversion_gain_db = 20*log10(sqrt(ifc^2 + ifs^2)/sqrt(rfc^2 + rfs^2))

  * if pole from the probe tones, one pole assumed
  let z1 = 2*sqrt(mean(vif*cos(2*pi*50e6*t))^2 + mean(vif*sin(2*pi*50e6*t))^2)/10u
  let z2 = 2*sqrt(mean(vif*cos(2*pi*300e6*t))^2 + mean(vif*sin(2*pi*300e6*t))^2)/10u
  let if_pole_mhz = sqrt((300^2 - (z1/z2)^2*50^2)/((z1/z2)^2 - 1))
  let zside = z1/2*sqrt(1 + (50/if_pole_mhz)^2)/sqrt(1 + (100/if_pole_mhz)^2)
  let gm_rf_ms = 16000*mean(@m.xrfp.msky130_fd_pr__nfet_01v8[gm][5000,14999])
  let ideal_gain_db = 20*log10(2/pi*gm_rf_ms/1000*zside)

  * bias currents and the load, for gm_rf times rl
  let ib_mix_ua = 1e6*mean(vimix#branch[5000,14999])
  let ib_lo_ua = 1e6*mean(vilo#branch[5000,14999])
  let lo_buffer_ma = -1000*mean(vddlo#branch[5000,14999])
  let gilbert_core_ma = -1000*mean(vddmix#branch[5000,14999])
  let vsupply = mean(v(vdd)[5000,14999])
  let if_cm_below_vdd = vsupply - mean(v(if_p)[5000,14999] + v(if_n)[5000,14999])/2
  let r_load_ohm = 2000*if_cm_below_vdd/gilbert_core_ma
  let gm_rl = gm_rf_ms/1000*r_load_ohm
  let if_offset_mv = 1000*mean(vif)

  * operating levels and headroom
  let lo_cm_below_vdd = vsupply - mean(v(lo_p)[5000,14999] + v(lo_n)[5000,14999])/2
  let lo_peak = (vecmax(v(lo_p)[5000,14999]) - vecmin(v(lo_p)[5000,14999]))/2
  let tail_vds_min = vecmin(v(xdut.tail)[5000,14999])
  let margin_p = v(xdut.x_p)[5000,14999] - v(xdut.tail)[5000,14999] - @m.xrfp.msky130_fd_pr__nfet_01v8[vdsat][5000,14999]
  let margin_n = v(xdut.x_n)[5000,14999] - v(xdut.tail)[5000,14999] - @m.xrfn.msky130_fd_pr__nfet_01v8[vdsat][5000,14999]
  let rf_vds_margin_min = vecmin(margin_p)
  if vecmin(margin_n) < rf_vds_margin_min
    let rf_vds_margin_min = vecmin(margin_n)
  end

  echo "rf_amp_mv$tag = $&rf_amp_mv"
  echo "conversion_gain_db$tag = $&conversion_gain_db"
  echo "if_pole_mhz$tag = $&if_pole_mhz"
  echo "gm_rf_ms$tag = $&gm_rf_ms"
  echo "ideal_gain_db$tag = $&ideal_gain_db"
  echo "ib_mix_ua$tag = $&ib_mix_ua"
  echo "ib_lo_ua$tag = $&ib_lo_ua"
  echo "r_load_ohm$tag = $&r_load_ohm"
  echo "gm_rl$tag = $&gm_rl"
  echo "if_cm_below_vdd$tag = $&if_cm_below_vdd"
  echo "if_offset_mv$tag = $&if_offset_mv"
  echo "lo_cm_below_vdd$tag = $&lo_cm_below_vdd"
  echo "lo_peak$tag = $&lo_peak"
  echo "tail_vds_min$tag = $&tail_vds_min"
  echo "rf_vds_margin_min$tag = $&rf_vds_margin_min"
  echo "lo_buffer_ma$tag = $&lo_buffer_ma"
  echo "gilbert_core_ma$tag = $&gilbert_core_ma"
  set tag = "_lo4g9"
end
rusage time
.endc

.end
