plavro lna_mirror: lna core alone, m1 drain current from the replica mirror and the load resistor

* ib at its typical value from the bias cell, the gate fed from vbias through the dc resistance of
* l2 and lg, the source through that of ls, the drain held near where the cascode holds it
vsup vdd 0 {vdd}
xdut vdd 0 ib gate source casc vbias load lna_core
iib vdd ib 97u
rcoils vbias gate 1.1
rls source 0 0.80
vcasc casc 0 0.8

* the lna current through the load bank
iload load 0 8.7m

.control
set num_threads=1
op
let m1_current_ma = -1000*i(vcasc)
let mirror_ratio = m1_current_ma/0.097
let vgs_mv = 1000*(v(gate) - v(source))
let rl_ohm = (v(vdd) - v(load))/8.7m
print m1_current_ma mirror_ratio vgs_mv rl_ohm
rusage time
.endc
.end
