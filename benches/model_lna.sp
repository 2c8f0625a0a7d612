plavro model fit: lna gain from rf_in to lna_out and port impedance over 2 to 7 GHz, every code
.include spice/coil.spice
.include spice/input_match.spice
.include spice/plavro_lna.spice
.include spice/plavro_rx.spice

vsup vdd 0 {vdd}
xdut rf_in lo_p lo_n if_p if_n t0 t1 t2 t3 vdd 0 plavro_rx
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}
vsrc src 0 dc 0 ac 1
rsrc src rf_in 50

* lo at rest behind its 50 ohm sources
rlop lo_p 0 50
rlon lo_n 0 50
cifp if_p 0 2p
cifn if_n 0 2p
rif if_p if_n 10k

.csparam trim_high={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point at code 8: supply, lna_out and the load and m1 currents
op
let supply_ma = -1000*i(vsup)
let lna_out_v = v(xdut.lna_out)
let load_ma = 1000*l.xdut.xlna.xld.lself#branch
let m1_ma = 1000*l.xdut.xlna.xls.lself#branch
let load_ohm = (v(vdd) - v(xdut.lna_out))/l.xdut.xlna.xld.lself#branch
echo "supply_ma = $&supply_ma"
echo "lna_out_v = $&lna_out_v"
echo "load_ma = $&load_ma"
echo "m1_ma = $&m1_ma"
echo "load_ohm = $&load_ohm"
destroy all

let supply = trim_high
set high = "$&supply"
foreach b3 0 1
foreach b2 0 1
foreach b1 0 1
foreach b0 0 1
  if $b0 = 1
    alter vt0 dc = $high
  else
    alter vt0 dc = 0
  end
  if $b1 = 1
    alter vt1 dc = $high
  else
    alter vt1 dc = 0
  end
  if $b2 = 1
    alter vt2 dc = $high
  else
    alter vt2 dc = 0
  end
  if $b3 = 1
    alter vt3 dc = $high
  else
    alter vt3 dc = 0
  end
  ac lin 51 2e9 7e9
  let lna_gain = v(xdut.lna_out)/v(rf_in)
  let port_z = 50*v(rf_in)/(v(src) - v(rf_in))
  wrdata lna_$b3$b2$b1$b0 lna_gain port_z
  destroy all
end
end
end
end
rusage time
.endc
.end
