rc low-pass with measured figures for the log reader tests
v1 in 0 dc 0 sin(0 1 1meg) ac 1
r1 in out 1k
c1 out 0 100p

.control
set num_threads=1
tran 2n 2u 0 2n
meas tran vmax max v(out) from=1u to=2u
meas tran vavg avg v(out) from=1u to=2u
meas tran tdel trig v(in) val=0.5 rise=2 targ v(out) val=0.5 rise=2
let gain_db = 20*log10(vmax)
echo "gain_db = $&gain_db"
print gain_db
.endc
.end
