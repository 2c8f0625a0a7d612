plavro chain_noise: double-sideband noise figure estimate at 4 GHz, 100 MHz IF, code 8
.include spice/coil.spice
.include spice/input_match.spice
.include spice/plavro_lna.spice

* ngspice has no periodic noise analysis, so the figure is an estimate. the quad is held in the
* state that lo_drive_p at its peak and lo_drive_n at its trough give in the transient, and .noise
* in that state gives the mixer's own noise at the if and the lna's at the signal and image.

.param bit0=0 bit1=0 bit2=0 bit3=1

* the chain as in plavro_rx, with lna_out and the quad's lo pins at the top
vsup vdd 0 {vdd}
xlna rf_in lna_out t0 t1 t2 t3 ib_lna vdd 0 plavro_lna
xmix vdd 0 lna_out mix_lo_p mix_lo_n if_p if_n ib_mix gilbert_core
xlo vdd 0 lo_p lo_n lo_drive_p lo_drive_n ib_lo lo_buffer
xbias vdd 0 ib_lna ib_mix ib_lo bias
vt0 t0 0 {bit0*vdd}
vt1 t1 0 {bit1*vdd}
vt2 t2 0 {bit2*vdd}
vt3 t3 0 {bit3*vdd}

* -40 dBm available at 4 GHz
vrf rf_src 0 dc 0 ac 1 sin(0 6.325m 4e9)
* source resistor held at 290 K, see the note on temp= in doc/failures.rst
rsource rf_src rf_in 50 temp=-10.15

* lo 100 MHz below, 0 dBm available a side
vlop lo_src_p 0 dc 0 sin(0 0.6325 3.9e9 0 0 0)
vlon lo_src_n 0 dc 0 sin(0 0.6325 3.9e9 0 0 180)
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

* the transient and the noise runs share one circuit, and altering these resistors moves
* the quad's lo pins from the buffer to the hold sources
rlinkp lo_drive_p mix_lo_p 1m
rlinkn lo_drive_n mix_lo_n 1m
rholdp hold_p mix_lo_p 1e12
rholdn hold_n mix_lo_n 1e12
vholdp hold_p 0 {vdd}
vholdn hold_n 0 {vdd}

* if load
cifp if_p 0 2p
cifn if_n 0 2p
rif if_p if_n 10k

.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* conversion gain and lo levels
save v(lna_out) v(if_p) v(if_n) v(lo_drive_p) v(lo_drive_n)
tran 4p 30n 0 4p
wrdata chain_noise_tran v(lna_out) v(if_p) v(if_n)
meas tran lo_high_v max v(lo_drive_p) from=10n to=30n
meas tran lo_low_v min v(lo_drive_n) from=10n to=30n
set high = "$&lo_high_v"
set low = "$&lo_low_v"
destroy all
delete all

* quad held with lo_p high
alter rlinkp = 1e12
alter rlinkn = 1e12
alter rholdp = 1m
alter rholdn = 1m
alter vholdp dc = $high
alter vholdn dc = $low

* mixer noise at the if
noise v(if_p, if_n) vrf lin 3 90e6 110e6 1
setplot previous
wrdata chain_noise_if all
destroy all

* lna noise at the signal and image
noise v(lna_out) vrf lin 2 3.8e9 4e9 1
setplot previous
wrdata chain_noise_lna inoise_spectrum onoise_spectrum onoise_rsource
rusage time
.endc
.end
