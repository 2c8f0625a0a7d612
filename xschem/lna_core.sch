v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -520 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -500 -480 0 0 {name=p4 lab=gate}
C {devices/iopin.sym} -500 -440 0 0 {name=p5 lab=source}
C {devices/opin.sym} -500 -400 0 0 {name=p6 lab=casc}
C {devices/opin.sym} -500 -360 0 0 {name=p7 lab=vbias}
C {devices/iopin.sym} -500 -320 0 0 {name=p8 lab=load}
T {input device} 0 -300 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -100 0 0 {name=M1
W=360
L=0.15
nf=90
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 140 -130 180 -130 {lab=casc}
C {devices/lab_pin.sym} 180 -130 0 1 {name=l1 sig_type=std_logic lab=casc}
N 100 -100 60 -100 {lab=gate}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l2 sig_type=std_logic lab=gate}
N 140 -70 180 -70 {lab=source}
C {devices/lab_pin.sym} 180 -70 0 1 {name=l3 sig_type=std_logic lab=source}
N 140 -100 180 -100 {lab=vss}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {90 fingers of 4 um at 9 mA, gm near 90 mS} 220 -108 0 0 0.25 0.25 {}
T {bias replica} 1900 -300 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -100 0 0 {name=Mrep
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2040 -130 2080 -130 {lab=ib}
C {devices/lab_pin.sym} 2080 -130 0 1 {name=l7 sig_type=std_logic lab=ib}
N 2000 -100 1960 -100 {lab=ib}
C {devices/lab_pin.sym} 1960 -100 0 0 {name=l8 sig_type=std_logic lab=ib}
N 2040 -70 2080 -70 {lab=vss}
C {devices/lab_pin.sym} 2080 -70 0 1 {name=l9 sig_type=std_logic lab=vss}
N 2040 -100 2080 -100 {lab=vss}
C {devices/lab_pin.sym} 2080 -100 0 1 {name=l10 sig_type=std_logic lab=vss}
T {one finger of M1, 1:90 on ib} 2120 -108 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2920 -100 0 0 {name=Rb
W=0.69
L=10
model=res_high_po
spiceprefix=X
mult=1}
N 2920 -130 2960 -130 {lab=ib}
C {devices/lab_pin.sym} 2960 -130 0 1 {name=l11 sig_type=std_logic lab=ib}
N 2920 -70 2960 -70 {lab=vbias}
C {devices/lab_pin.sym} 2960 -70 0 1 {name=l12 sig_type=std_logic lab=vbias}
N 2900 -100 2860 -100 {lab=vss}
C {devices/lab_pin.sym} 2860 -100 0 0 {name=l13 sig_type=std_logic lab=vss}
T {5 kohm, isolates the replica from the L2 return} 3020 -108 0 0 0.25 0.25 {}
T {load resistor} 0 200 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 120 400 0 0 {name=RL[11:0]
W=5.73
L=3.21
model=res_high_po
spiceprefix=X
mult=1}
N 120 370 160 370 {lab=vdd}
C {devices/lab_pin.sym} 160 370 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 120 430 160 430 {lab=load}
C {devices/lab_pin.sym} 160 430 0 1 {name=l15 sig_type=std_logic lab=load}
N 100 400 60 400 {lab=vss}
C {devices/lab_pin.sym} 60 400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {12 in parallel, 20.8 ohm, 0.7 mA each} 220 392 0 0 0.25 0.25 {}
