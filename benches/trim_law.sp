plavro trim_law: trim dac alone, share of a test current at casc that reaches lna_out, every code
.include spice/coil.spice

* m1 as a current of 8.7 mA with the ac test current on it; lna_out into the shunt-peaked load
* and the mixer's rf port
vsup vdd 0 {vdd}
xdut vdd 0 t0 t1 t2 t3 casc out trim_dac
itest casc 0 dc 8.7m ac 1
vout out load_in 0
rl load_in ld 11.8
xld ld vdd coil l=1.17n
cmix load_in 0 86f
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

.csparam trim_high={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = trim_high
set high = "$&supply"
save vout#branch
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
  ac lin 3 3e9 5e9
  let share = vout#branch
  wrdata share_$b3$b2$b1$b0 share
  destroy all
end
end
end
end
rusage time
.endc
.end
