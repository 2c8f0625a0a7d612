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
T {input device} 0 -260 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -100 0 0 {name=M1
W=360
L=0.15
nf=90
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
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
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 -100 0 0 {name=Cp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N -160 -130 -120 -130 {lab=gate}
C {devices/lab_pin.sym} -120 -130 0 1 {name=l5 sig_type=std_logic lab=gate}
N -160 -70 -120 -70 {lab=source}
C {devices/lab_pin.sym} -120 -70 0 1 {name=l6 sig_type=std_logic lab=source}
T {0.1 pF, tops the gate capacitance up to the network's C3} -60 -108 0 0 0.25 0.25 {}
C {devices/capa.sym} -160 120 0 0 {name=Cwg
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N -160 90 -120 90 {lab=gate}
C {devices/lab_pin.sym} -120 90 0 1 {name=l7 sig_type=std_logic lab=gate}
N -160 150 -120 150 {lab=vss}
C {devices/lab_pin.sym} -120 150 0 1 {name=l8 sig_type=std_logic lab=vss}
T {gate route from the Lg pad} -60 112 0 0 0.25 0.25 {}
C {devices/capa.sym} 120 120 0 0 {name=Cws
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
N 120 90 160 90 {lab=source}
C {devices/lab_pin.sym} 160 90 0 1 {name=l9 sig_type=std_logic lab=source}
N 120 150 160 150 {lab=vss}
C {devices/lab_pin.sym} 160 150 0 1 {name=l10 sig_type=std_logic lab=vss}
T {source strap to the Ls pad} 220 112 0 0 0.25 0.25 {}
C {devices/capa.sym} 400 120 0 0 {name=Cwc
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
N 400 90 440 90 {lab=casc}
C {devices/lab_pin.sym} 440 90 0 1 {name=l11 sig_type=std_logic lab=casc}
N 400 150 440 150 {lab=vss}
C {devices/lab_pin.sym} 440 150 0 1 {name=l12 sig_type=std_logic lab=vss}
T {drain strap to the cascode array} 500 112 0 0 0.25 0.25 {}
T {bias replica} 700 -260 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -100 0 0 {name=Mrep
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 840 -130 880 -130 {lab=ib}
C {devices/lab_pin.sym} 880 -130 0 1 {name=l13 sig_type=std_logic lab=ib}
N 800 -100 760 -100 {lab=ib}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l14 sig_type=std_logic lab=ib}
N 840 -70 880 -70 {lab=vss}
C {devices/lab_pin.sym} 880 -70 0 1 {name=l15 sig_type=std_logic lab=vss}
N 840 -100 880 -100 {lab=vss}
C {devices/lab_pin.sym} 880 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {one finger of M1, 1:90 on ib} 920 -108 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1150 -100 0 0 {name=Rb
W=0.69
L=10
model=res_high_po
spiceprefix=X
mult=1}
N 1150 -130 1190 -130 {lab=ib}
C {devices/lab_pin.sym} 1190 -130 0 1 {name=l17 sig_type=std_logic lab=ib}
N 1150 -70 1190 -70 {lab=vbias}
C {devices/lab_pin.sym} 1190 -70 0 1 {name=l18 sig_type=std_logic lab=vbias}
N 1130 -100 1090 -100 {lab=vss}
C {devices/lab_pin.sym} 1090 -100 0 0 {name=l19 sig_type=std_logic lab=vss}
T {5 kohm, isolates the replica from the L2 return} 1250 -108 0 0 0.25 0.25 {}
T {load resistor} 700 60 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 820 200 0 0 {name=RL[10:0]
W=5.73
L=1
model=res_high_po
spiceprefix=X
mult=1}
N 820 170 860 170 {lab=vdd}
C {devices/lab_pin.sym} 860 170 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 820 230 860 230 {lab=load}
C {devices/lab_pin.sym} 860 230 0 1 {name=l21 sig_type=std_logic lab=load}
N 800 200 760 200 {lab=vss}
C {devices/lab_pin.sym} 760 200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {11 in parallel, 11.8 ohm, 0.8 mA each} 920 192 0 0 0.25 0.25 {}
C {devices/capa.sym} 1150 200 0 0 {name=Cwl
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 1150 170 1190 170 {lab=load}
C {devices/lab_pin.sym} 1190 170 0 1 {name=l23 sig_type=std_logic lab=load}
N 1150 230 1190 230 {lab=vss}
C {devices/lab_pin.sym} 1190 230 0 1 {name=l24 sig_type=std_logic lab=vss}
T {route to the Ld pad} 1250 192 0 0 0.25 0.25 {}
T {estimated wire loads} -160 260 0 0 0.25 0.25 {}
