mixer core driven by the lo buffer, conversion gain and headroom

.param flo=3.9g arf=22m

* supplies
vdd vdd 0 {vdd}
vddlo vdd_lo 0 {vdd}
vddmix vdd_mix 0 {vdd}
iblo vdd ib_lo 100u
ibmix vdd ib_mix 100u

* lo source, 0 dBm available a side
vlop slo_p 0 dc 0 ac 1 sin(0 0.632 {flo})
vlon slo_n 0 dc 0 ac 1 180 sin(0 -0.632 {flo})
rlop slo_p lo_in_p 50
rlon slo_n lo_in_n 50

xlo vdd_lo 0 lo_in_p lo_in_n lo_p lo_n ib_lo lo_buffer
xdut vdd_mix 0 rf lo_p lo_n if_p if_n ib_mix gilbert_core

* lna load and rf tone
lrf vdd rf_coil 1.5n
rrf rf_coil rf 3.8
vrf srf 0 sin(0 {arf} {flo + 100meg})
rsrf srf srf_out 50
crf srf_out rf 20p

* if load
cifp if_p 0 2p
cifn if_n 0 2p
rif if_p if_n 10k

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
  save rf if_p if_n lo_p lo_n xdut.tail xdut.x_p xdut.x_n vddlo#branch vddmix#branch
  save @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xdut.xm7.msky130_fd_pr__nfet_01v8[gm]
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
  let gm_rf_ms = 1000*mean(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[gm][5000,14999])
  let ideal_gain_db = 20*log10(2/pi*gm_rf_ms/1000*zside)

  * operating levels and headroom
  let if_cm = mean(v(if_p)[5000,14999] + v(if_n)[5000,14999])/2
  let lo_cm = mean(v(lo_p)[5000,14999] + v(lo_n)[5000,14999])/2
  let lo_peak = (vecmax(v(lo_p)[5000,14999]) - vecmin(v(lo_p)[5000,14999]))/2
  let tail_vds_min = vecmin(v(xdut.tail)[5000,14999])

  let margin_p = v(xdut.x_p)[5000,14999] - v(xdut.tail)[5000,14999] - @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat][5000,14999]
  let margin_n = v(xdut.x_n)[5000,14999] - v(xdut.tail)[5000,14999] - @m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat][5000,14999]
  let rf_vds_margin_min = vecmin(margin_p)
  if vecmin(margin_n) < rf_vds_margin_min
    let rf_vds_margin_min = vecmin(margin_n)
  end
  let lo_buffer_ma = -1000*mean(vddlo#branch[5000,14999])
  let gilbert_core_ma = -1000*mean(vddmix#branch[5000,14999])

  echo "rf_amp_mv$tag = $&rf_amp_mv"
  echo "conversion_gain_db$tag = $&conversion_gain_db"
  echo "if_pole_mhz$tag = $&if_pole_mhz"
  echo "gm_rf_ms$tag = $&gm_rf_ms"
  echo "ideal_gain_db$tag = $&ideal_gain_db"
  echo "if_cm$tag = $&if_cm"
  echo "lo_cm$tag = $&lo_cm"
  echo "lo_peak$tag = $&lo_peak"
  echo "tail_vds_min$tag = $&tail_vds_min"

  echo "rf_vds_margin_min$tag = $&rf_vds_margin_min"
  echo "lo_buffer_ma$tag = $&lo_buffer_ma"
  echo "gilbert_core_ma$tag = $&gilbert_core_ma"
  set tag = "_lo4g9"
end
.endc

.end
