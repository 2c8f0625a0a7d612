plavro lna headroom: operating point of the lna at code 15
.include spice/coil.spice
.include spice/input_match.spice
.include spice/plavro_lna.spice
.include spice/plavro_rx.spice

* every trim pin high, so the whole lna current flows through the load
vsup vdd 0 {vdd}
xdut rf_in lo_p lo_n if_p if_n vdd vdd vdd vdd vdd 0 plavro_rx

* rf and lo at rest behind their sources
rrf rf_in 0 50
rlop lo_p 0 50
rlon lo_n 0 50
cifp if_p 0 2p
cifn if_n 0 2p
rif if_p if_n 10k

* one finger of m1 and one cascode unit of bit 0, each held at the terminal voltages of the real
* device, give vdsat; the devices inside an extracted cell are renumbered and cannot be probed
em1d m1_d 0 xdut.xlna.casc 0 1
em1g m1_g 0 xdut.xlna.gate 0 1
em1s m1_s 0 xdut.xlna.source 0 1
xm1 m1_d m1_g m1_s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ecd cas_d 0 xdut.lna_out 0 1
ecg cas_g 0 xdut.xlna.xtrim.gon0 0 1
ecs cas_s 0 xdut.xlna.casc 0 1
xcas cas_d cas_g cas_s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.control
set num_threads=1
op

* the lna current is read in ls, outside the drawn cells
let lna_out_v = v(xdut.lna_out)
let m1_drain_v = v(xdut.xlna.casc)
let m1_vds_margin_v = v(xdut.xlna.casc) - v(xdut.xlna.source) - @m.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_vds_margin_v = v(xdut.lna_out) - v(xdut.xlna.casc) - @m.xcas.msky130_fd_pr__nfet_01v8[vdsat]
let lna_current_ma = 1000*l.xdut.xlna.xls.lself#branch
echo "lna_out_v = $&lna_out_v"
echo "m1_drain_v = $&m1_drain_v"
echo "m1_vds_margin_v = $&m1_vds_margin_v"
echo "cascode_vds_margin_v = $&cascode_vds_margin_v"
echo "lna_current_ma = $&lna_current_ma"
rusage time
.endc
.end
