plavro nf breakdown, schematic only: each device's share of the lna noise at codes 0, 8 and 15
.include spice/coil.spice
.include spice/input_match.spice
.include spice/plavro_lna.spice

* the lna as in plavro_rx, with the mixer and its lo buffer at rest as the load
vsup vdd 0 {vdd}
xlna rf_in lna_out t0 t1 t2 t3 ib_lna vdd 0 plavro_lna
xmix vdd 0 lna_out lo_drive_p lo_drive_n if_p if_n ib_mix gilbert_core
xlo vdd 0 lo_p lo_n lo_drive_p lo_drive_n ib_lo lo_buffer
xbias vdd 0 ib_lna ib_mix ib_lo bias
rlop lo_p 0 50
rlon lo_n 0 50
cifp if_p 0 2p
cifn if_n 0 2p
rif if_p if_n 10k
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

* source resistor held at 290 K, see the note on temp= in doc/failures.rst
vrf rf_src 0 dc 0 ac 1
rsource rf_src rf_in 50 temp=-10.15

* output impedance probe, idle in the noise runs
iprobe 0 lna_out dc 0 ac 0

.option sparse
.csparam trim_high={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = trim_high
set high = "$&supply"
foreach code 0000 1000 1111
  alter vt0 dc = 0
  alter vt1 dc = 0
  alter vt2 dc = 0
  alter vt3 dc = 0
  if $code = 1000
    alter vt3 dc = $high
  end
  if $code = 1111
    alter vt0 dc = $high
    alter vt1 dc = $high
    alter vt2 dc = $high
    alter vt3 dc = $high
  end
  alter iprobe ac = 1
  alter vrf ac = 0
  ac lin 3 3e9 5e9
  let zout = v(lna_out)
  wrdata zout_$code zout
  echo "show_code $code"
  show m : gm
  destroy all
  alter iprobe ac = 0
  alter vrf ac = 1
  noise v(lna_out) vrf lin 3 3e9 5e9 1
  setplot previous
  wrdata breakdown_$code all
  destroy all
end
rusage time
.endc
.end
