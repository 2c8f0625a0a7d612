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

.control
set num_threads=1
op

* xmon0 is the single unit of bit 0, on at code 15 like every other cascode unit
let lna_out_v = v(xdut.lna_out)
let m1_drain_v = v(xdut.xlna.casc)
let m1_vds_margin_v = v(xdut.xlna.casc) - v(xdut.xlna.source) - @m.xdut.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_vds_margin_v = v(xdut.lna_out) - v(xdut.xlna.casc) - @m.xdut.xlna.xtrim.xmon0.msky130_fd_pr__nfet_01v8[vdsat]
let lna_current_ma = 1000*@m.xdut.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
echo "lna_out_v = $&lna_out_v"
echo "m1_drain_v = $&m1_drain_v"
echo "m1_vds_margin_v = $&m1_vds_margin_v"
echo "cascode_vds_margin_v = $&cascode_vds_margin_v"
echo "lna_current_ma = $&lna_current_ma"
rusage time
.endc
.end
