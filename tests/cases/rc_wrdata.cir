rc low-pass written with wrdata for the reader tests
v1 in 0 dc 0 sin(0 1 1meg) ac 1
r1 in out 1k
c1 out 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the step is capped so that linear resampling stays within 1e-4 of the sine
tran 2n 2u 0 2n
wrdata rc_tran.txt v(in) v(out)

ac dec 2 100k 10meg
wrdata rc_ac.txt v(in) v(out)
.endc
.end
