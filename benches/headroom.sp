plavro headroom: mixer stack over one cycle of a 4.9 GHz LO, RF at 5.0 GHz, code 8
.include spice/coil.spice
.include spice/input_match.spice
.include spice/plavro_lna.spice
.include spice/plavro_rx.spice

.param lo_hz=4.9e9 rf_hz=5.0e9 bit0=0 bit1=0 bit2=0 bit3=1

vsup vdd 0 {vdd}
xdut rf_in lo_p lo_n if_p if_n t0 t1 t2 t3 vdd 0 plavro_rx
vt0 t0 0 {bit0*vdd}
vt1 t1 0 {bit1*vdd}
vt2 t2 0 {bit2*vdd}
vt3 t3 0 {bit3*vdd}

* -40 dBm available from 50 ohm
vrf rf_src 0 dc 0 sin(0 6.325m {rf_hz})
rrf rf_src rf_in 50

* lo, 0 dBm available a side
vlop lo_src_p 0 dc 0 sin(0 0.6325 {lo_hz} 0 0 0)
vlon lo_src_n 0 dc 0 sin(0 0.6325 {lo_hz} 0 0 180)
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

* if load
cifp if_p 0 2p
cifn if_n 0 2p
rif if_p if_n 10k

* one finger of mrfp and of mrfn replicated at their terminal voltages, whose vdsat is read,
* because the extracted cell renumbers its devices
erpg rpg 0 xdut.xmix.g_p 0 1
erpd rpd 0 xdut.xmix.x_p 0 1
erng rng 0 xdut.xmix.g_n 0 1
ernd rnd 0 xdut.xmix.x_n 0 1
ers rs 0 xdut.xmix.tail 0 1
xrfp rpd rpg rs 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrfn rnd rng rs 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
set num_threads=1
save vdd if_p if_n xdut.lo_drive_p xdut.lo_drive_n xdut.xmix.tail xdut.xmix.x_p xdut.xmix.x_n
save @m.xrfp.msky130_fd_pr__nfet_01v8[vdsat] @m.xrfn.msky130_fd_pr__nfet_01v8[vdsat]

* the operating point is the lo crossing, and 6 ns lets the quad's average levels settle
tran 1p 6n 0 1p
linearize

* the last lo cycle, 204 steps of 1 ps
let last = length(time) - 1
let first = last - 203
let tail = v(xdut.xmix.tail)[first,last]
let margin_p = v(xdut.xmix.x_p)[first,last] - tail - @m.xrfp.msky130_fd_pr__nfet_01v8[vdsat][first,last]
let margin_n = v(xdut.xmix.x_n)[first,last] - tail - @m.xrfn.msky130_fd_pr__nfet_01v8[vdsat][first,last]
let supply = mean(v(vdd)[first,last])

let headroom_tail_vds_min_v = vecmin(tail)
let headroom_rf_margin_min_v = vecmin(margin_p)
if vecmin(margin_n) < headroom_rf_margin_min_v
  let headroom_rf_margin_min_v = vecmin(margin_n)
end
let headroom_x_min_v = vecmin(v(xdut.xmix.x_p)[first,last])
if vecmin(v(xdut.xmix.x_n)[first,last]) < headroom_x_min_v
  let headroom_x_min_v = vecmin(v(xdut.xmix.x_n)[first,last])
end
let headroom_if_cm_v = mean(v(if_p)[first,last] + v(if_n)[first,last])/2
let headroom_if_cm_below_vdd_v = supply - headroom_if_cm_v
let headroom_lo_cm_below_vdd_v = supply - mean(v(xdut.lo_drive_p)[first,last] + v(xdut.lo_drive_n)[first,last])/2

echo "headroom_tail_vds_min_v = $&headroom_tail_vds_min_v"
echo "headroom_rf_margin_min_v = $&headroom_rf_margin_min_v"
echo "headroom_x_min_v = $&headroom_x_min_v"
echo "headroom_if_cm_v = $&headroom_if_cm_v"
echo "headroom_if_cm_below_vdd_v = $&headroom_if_cm_below_vdd_v"
echo "headroom_lo_cm_below_vdd_v = $&headroom_lo_cm_below_vdd_v"
rusage time
.endc
.end
