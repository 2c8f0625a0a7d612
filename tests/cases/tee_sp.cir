lossy two-port written with wrdata for the s-parameter tests
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in mid 25
r2 mid 0 100
c1 mid 0 1p
r3 mid out 10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 5 1g 5g
wrdata tee_sp.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
