v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -520 0 0 {name=p3 lab=trim0}
C {devices/ipin.sym} -500 -480 0 0 {name=p4 lab=trim1}
C {devices/ipin.sym} -500 -440 0 0 {name=p5 lab=trim2}
C {devices/ipin.sym} -500 -400 0 0 {name=p6 lab=trim3}
C {devices/iopin.sym} -500 -360 0 0 {name=p7 lab=casc}
C {devices/iopin.sym} -500 -320 0 0 {name=p8 lab=out}
T {fixed slice} 0 -260 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -100 0 0 {name=Mfix[28:0]
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 140 -130 180 -130 {lab=out}
C {devices/lab_pin.sym} 180 -130 0 1 {name=l1 sig_type=std_logic lab=out}
N 100 -100 60 -100 {lab=gfix}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l2 sig_type=std_logic lab=gfix}
N 140 -70 180 -70 {lab=casc}
C {devices/lab_pin.sym} 180 -70 0 1 {name=l3 sig_type=std_logic lab=casc}
N 140 -100 180 -100 {lab=vss}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W0 = 29 units of 8 um, so that code 15 sits 1.5 dB above code 8; wide units hold M1's drain above 0.65 V at ss cold} 220 -108 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 500 -100 0 0 {name=Rfix
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 500 -130 540 -130 {lab=vdd}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 500 -70 540 -70 {lab=gfix}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l6 sig_type=std_logic lab=gfix}
N 480 -100 440 -100 {lab=vss}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l7 sig_type=std_logic lab=vss}
T {10 kohm from the supply} 600 -108 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 120 0 0 {name=Cfix[1:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 500 90 540 90 {lab=gfix}
C {devices/lab_pin.sym} 540 90 0 1 {name=l8 sig_type=std_logic lab=gfix}
N 500 150 540 150 {lab=vss}
C {devices/lab_pin.sym} 540 150 0 1 {name=l9 sig_type=std_logic lab=vss}
T {3.6 pF, over 20 times the slice's gate} 600 112 0 0 0.25 0.25 {}
T {bit 0, 1 unit} 1200 -260 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPa0
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 -130 1260 -130 {lab=vdd}
C {devices/lab_pin.sym} 1260 -130 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 1180 -100 1140 -100 {lab=trim0}
C {devices/lab_pin.sym} 1140 -100 0 0 {name=l11 sig_type=std_logic lab=trim0}
N 1220 -70 1260 -70 {lab=nb0}
C {devices/lab_pin.sym} 1260 -70 0 1 {name=l12 sig_type=std_logic lab=nb0}
N 1220 -100 1260 -100 {lab=vdd}
C {devices/lab_pin.sym} 1260 -100 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=MNa0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1220 30 1260 30 {lab=nb0}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l14 sig_type=std_logic lab=nb0}
N 1180 60 1140 60 {lab=trim0}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l15 sig_type=std_logic lab=trim0}
N 1220 90 1260 90 {lab=vss}
C {devices/lab_pin.sym} 1260 90 0 1 {name=l16 sig_type=std_logic lab=vss}
N 1220 60 1260 60 {lab=vss}
C {devices/lab_pin.sym} 1260 60 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -100 0 0 {name=MPb0
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1470 -130 1510 -130 {lab=vdd}
C {devices/lab_pin.sym} 1510 -130 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 1430 -100 1390 -100 {lab=nb0}
C {devices/lab_pin.sym} 1390 -100 0 0 {name=l19 sig_type=std_logic lab=nb0}
N 1470 -70 1510 -70 {lab=b0}
C {devices/lab_pin.sym} 1510 -70 0 1 {name=l20 sig_type=std_logic lab=b0}
N 1470 -100 1510 -100 {lab=vdd}
C {devices/lab_pin.sym} 1510 -100 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1450 60 0 0 {name=MNb0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1470 30 1510 30 {lab=b0}
C {devices/lab_pin.sym} 1510 30 0 1 {name=l22 sig_type=std_logic lab=b0}
N 1430 60 1390 60 {lab=nb0}
C {devices/lab_pin.sym} 1390 60 0 0 {name=l23 sig_type=std_logic lab=nb0}
N 1470 90 1510 90 {lab=vss}
C {devices/lab_pin.sym} 1510 90 0 1 {name=l24 sig_type=std_logic lab=vss}
N 1470 60 1510 60 {lab=vss}
C {devices/lab_pin.sym} 1510 60 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 -100 0 0 {name=Ron0
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 1720 -130 1760 -130 {lab=b0}
C {devices/lab_pin.sym} 1760 -130 0 1 {name=l26 sig_type=std_logic lab=b0}
N 1720 -70 1760 -70 {lab=gon0}
C {devices/lab_pin.sym} 1760 -70 0 1 {name=l27 sig_type=std_logic lab=gon0}
N 1700 -100 1660 -100 {lab=vss}
C {devices/lab_pin.sym} 1660 -100 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 160 0 0 {name=Roff0
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 1720 130 1760 130 {lab=nb0}
C {devices/lab_pin.sym} 1760 130 0 1 {name=l29 sig_type=std_logic lab=nb0}
N 1720 190 1760 190 {lab=goff0}
C {devices/lab_pin.sym} 1760 190 0 1 {name=l30 sig_type=std_logic lab=goff0}
N 1700 160 1660 160 {lab=vss}
C {devices/lab_pin.sym} 1660 160 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -100 0 0 {name=Con0 model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
N 1900 -130 1940 -130 {lab=gon0}
C {devices/lab_pin.sym} 1940 -130 0 1 {name=l32 sig_type=std_logic lab=gon0}
N 1900 -70 1940 -70 {lab=vss}
C {devices/lab_pin.sym} 1940 -70 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 160 0 0 {name=Coff0 model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
N 1900 130 1940 130 {lab=goff0}
C {devices/lab_pin.sym} 1940 130 0 1 {name=l34 sig_type=std_logic lab=goff0}
N 1900 190 1940 190 {lab=vss}
C {devices/lab_pin.sym} 1940 190 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=Mon0
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2120 -130 2160 -130 {lab=out}
C {devices/lab_pin.sym} 2160 -130 0 1 {name=l36 sig_type=std_logic lab=out}
N 2080 -100 2040 -100 {lab=gon0}
C {devices/lab_pin.sym} 2040 -100 0 0 {name=l37 sig_type=std_logic lab=gon0}
N 2120 -70 2160 -70 {lab=casc}
C {devices/lab_pin.sym} 2160 -70 0 1 {name=l38 sig_type=std_logic lab=casc}
N 2120 -100 2160 -100 {lab=vss}
C {devices/lab_pin.sym} 2160 -100 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=Moff0
W=7.1
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2120 130 2160 130 {lab=vdd}
C {devices/lab_pin.sym} 2160 130 0 1 {name=l40 sig_type=std_logic lab=vdd}
N 2080 160 2040 160 {lab=goff0}
C {devices/lab_pin.sym} 2040 160 0 0 {name=l41 sig_type=std_logic lab=goff0}
N 2120 190 2160 190 {lab=casc}
C {devices/lab_pin.sym} 2160 190 0 1 {name=l42 sig_type=std_logic lab=casc}
N 2120 160 2160 160 {lab=vss}
C {devices/lab_pin.sym} 2160 160 0 1 {name=l43 sig_type=std_logic lab=vss}
T {inverters of minimum size, static drive} 1200 140 0 0 0.25 0.25 {}
T {10 kohm into 120 fF a unit, over 10 times the unit's gate} 1720 260 0 0 0.25 0.25 {}
T {off side 7.1 um against 8 um on, because the load lowers the on side's source admittance} 2100 260 0 0 0.25 0.25 {}
T {bit 1, 2 units} 2300 -260 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -100 0 0 {name=MPa1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2320 -130 2360 -130 {lab=vdd}
C {devices/lab_pin.sym} 2360 -130 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 2280 -100 2240 -100 {lab=trim1}
C {devices/lab_pin.sym} 2240 -100 0 0 {name=l45 sig_type=std_logic lab=trim1}
N 2320 -70 2360 -70 {lab=nb1}
C {devices/lab_pin.sym} 2360 -70 0 1 {name=l46 sig_type=std_logic lab=nb1}
N 2320 -100 2360 -100 {lab=vdd}
C {devices/lab_pin.sym} 2360 -100 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 60 0 0 {name=MNa1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2320 30 2360 30 {lab=nb1}
C {devices/lab_pin.sym} 2360 30 0 1 {name=l48 sig_type=std_logic lab=nb1}
N 2280 60 2240 60 {lab=trim1}
C {devices/lab_pin.sym} 2240 60 0 0 {name=l49 sig_type=std_logic lab=trim1}
N 2320 90 2360 90 {lab=vss}
C {devices/lab_pin.sym} 2360 90 0 1 {name=l50 sig_type=std_logic lab=vss}
N 2320 60 2360 60 {lab=vss}
C {devices/lab_pin.sym} 2360 60 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2550 -100 0 0 {name=MPb1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2570 -130 2610 -130 {lab=vdd}
C {devices/lab_pin.sym} 2610 -130 0 1 {name=l52 sig_type=std_logic lab=vdd}
N 2530 -100 2490 -100 {lab=nb1}
C {devices/lab_pin.sym} 2490 -100 0 0 {name=l53 sig_type=std_logic lab=nb1}
N 2570 -70 2610 -70 {lab=b1}
C {devices/lab_pin.sym} 2610 -70 0 1 {name=l54 sig_type=std_logic lab=b1}
N 2570 -100 2610 -100 {lab=vdd}
C {devices/lab_pin.sym} 2610 -100 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2550 60 0 0 {name=MNb1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2570 30 2610 30 {lab=b1}
C {devices/lab_pin.sym} 2610 30 0 1 {name=l56 sig_type=std_logic lab=b1}
N 2530 60 2490 60 {lab=nb1}
C {devices/lab_pin.sym} 2490 60 0 0 {name=l57 sig_type=std_logic lab=nb1}
N 2570 90 2610 90 {lab=vss}
C {devices/lab_pin.sym} 2610 90 0 1 {name=l58 sig_type=std_logic lab=vss}
N 2570 60 2610 60 {lab=vss}
C {devices/lab_pin.sym} 2610 60 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2820 -100 0 0 {name=Ron1
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 2820 -130 2860 -130 {lab=b1}
C {devices/lab_pin.sym} 2860 -130 0 1 {name=l60 sig_type=std_logic lab=b1}
N 2820 -70 2860 -70 {lab=gon1}
C {devices/lab_pin.sym} 2860 -70 0 1 {name=l61 sig_type=std_logic lab=gon1}
N 2800 -100 2760 -100 {lab=vss}
C {devices/lab_pin.sym} 2760 -100 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2820 160 0 0 {name=Roff1
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 2820 130 2860 130 {lab=nb1}
C {devices/lab_pin.sym} 2860 130 0 1 {name=l63 sig_type=std_logic lab=nb1}
N 2820 190 2860 190 {lab=goff1}
C {devices/lab_pin.sym} 2860 190 0 1 {name=l64 sig_type=std_logic lab=goff1}
N 2800 160 2760 160 {lab=vss}
C {devices/lab_pin.sym} 2760 160 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -100 0 0 {name=Con1 model=cap_mim_m3_1 W=10.8 L=10.8 MF=1 spiceprefix=X}
N 3000 -130 3040 -130 {lab=gon1}
C {devices/lab_pin.sym} 3040 -130 0 1 {name=l66 sig_type=std_logic lab=gon1}
N 3000 -70 3040 -70 {lab=vss}
C {devices/lab_pin.sym} 3040 -70 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 160 0 0 {name=Coff1 model=cap_mim_m3_1 W=10.8 L=10.8 MF=1 spiceprefix=X}
N 3000 130 3040 130 {lab=goff1}
C {devices/lab_pin.sym} 3040 130 0 1 {name=l68 sig_type=std_logic lab=goff1}
N 3000 190 3040 190 {lab=vss}
C {devices/lab_pin.sym} 3040 190 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -100 0 0 {name=Mon1[1:0]
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3220 -130 3260 -130 {lab=out}
C {devices/lab_pin.sym} 3260 -130 0 1 {name=l70 sig_type=std_logic lab=out}
N 3180 -100 3140 -100 {lab=gon1}
C {devices/lab_pin.sym} 3140 -100 0 0 {name=l71 sig_type=std_logic lab=gon1}
N 3220 -70 3260 -70 {lab=casc}
C {devices/lab_pin.sym} 3260 -70 0 1 {name=l72 sig_type=std_logic lab=casc}
N 3220 -100 3260 -100 {lab=vss}
C {devices/lab_pin.sym} 3260 -100 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 160 0 0 {name=Moff1[1:0]
W=7.1
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3220 130 3260 130 {lab=vdd}
C {devices/lab_pin.sym} 3260 130 0 1 {name=l74 sig_type=std_logic lab=vdd}
N 3180 160 3140 160 {lab=goff1}
C {devices/lab_pin.sym} 3140 160 0 0 {name=l75 sig_type=std_logic lab=goff1}
N 3220 190 3260 190 {lab=casc}
C {devices/lab_pin.sym} 3260 190 0 1 {name=l76 sig_type=std_logic lab=casc}
N 3220 160 3260 160 {lab=vss}
C {devices/lab_pin.sym} 3260 160 0 1 {name=l77 sig_type=std_logic lab=vss}
T {bit 2, 4 units} 3400 -260 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -100 0 0 {name=MPa2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3420 -130 3460 -130 {lab=vdd}
C {devices/lab_pin.sym} 3460 -130 0 1 {name=l78 sig_type=std_logic lab=vdd}
N 3380 -100 3340 -100 {lab=trim2}
C {devices/lab_pin.sym} 3340 -100 0 0 {name=l79 sig_type=std_logic lab=trim2}
N 3420 -70 3460 -70 {lab=nb2}
C {devices/lab_pin.sym} 3460 -70 0 1 {name=l80 sig_type=std_logic lab=nb2}
N 3420 -100 3460 -100 {lab=vdd}
C {devices/lab_pin.sym} 3460 -100 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 60 0 0 {name=MNa2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3420 30 3460 30 {lab=nb2}
C {devices/lab_pin.sym} 3460 30 0 1 {name=l82 sig_type=std_logic lab=nb2}
N 3380 60 3340 60 {lab=trim2}
C {devices/lab_pin.sym} 3340 60 0 0 {name=l83 sig_type=std_logic lab=trim2}
N 3420 90 3460 90 {lab=vss}
C {devices/lab_pin.sym} 3460 90 0 1 {name=l84 sig_type=std_logic lab=vss}
N 3420 60 3460 60 {lab=vss}
C {devices/lab_pin.sym} 3460 60 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3650 -100 0 0 {name=MPb2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3670 -130 3710 -130 {lab=vdd}
C {devices/lab_pin.sym} 3710 -130 0 1 {name=l86 sig_type=std_logic lab=vdd}
N 3630 -100 3590 -100 {lab=nb2}
C {devices/lab_pin.sym} 3590 -100 0 0 {name=l87 sig_type=std_logic lab=nb2}
N 3670 -70 3710 -70 {lab=b2}
C {devices/lab_pin.sym} 3710 -70 0 1 {name=l88 sig_type=std_logic lab=b2}
N 3670 -100 3710 -100 {lab=vdd}
C {devices/lab_pin.sym} 3710 -100 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3650 60 0 0 {name=MNb2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3670 30 3710 30 {lab=b2}
C {devices/lab_pin.sym} 3710 30 0 1 {name=l90 sig_type=std_logic lab=b2}
N 3630 60 3590 60 {lab=nb2}
C {devices/lab_pin.sym} 3590 60 0 0 {name=l91 sig_type=std_logic lab=nb2}
N 3670 90 3710 90 {lab=vss}
C {devices/lab_pin.sym} 3710 90 0 1 {name=l92 sig_type=std_logic lab=vss}
N 3670 60 3710 60 {lab=vss}
C {devices/lab_pin.sym} 3710 60 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3920 -100 0 0 {name=Ron2
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 3920 -130 3960 -130 {lab=b2}
C {devices/lab_pin.sym} 3960 -130 0 1 {name=l94 sig_type=std_logic lab=b2}
N 3920 -70 3960 -70 {lab=gon2}
C {devices/lab_pin.sym} 3960 -70 0 1 {name=l95 sig_type=std_logic lab=gon2}
N 3900 -100 3860 -100 {lab=vss}
C {devices/lab_pin.sym} 3860 -100 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3920 160 0 0 {name=Roff2
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 3920 130 3960 130 {lab=nb2}
C {devices/lab_pin.sym} 3960 130 0 1 {name=l97 sig_type=std_logic lab=nb2}
N 3920 190 3960 190 {lab=goff2}
C {devices/lab_pin.sym} 3960 190 0 1 {name=l98 sig_type=std_logic lab=goff2}
N 3900 160 3860 160 {lab=vss}
C {devices/lab_pin.sym} 3860 160 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 -100 0 0 {name=Con2 model=cap_mim_m3_1 W=15.3 L=15.3 MF=1 spiceprefix=X}
N 4100 -130 4140 -130 {lab=gon2}
C {devices/lab_pin.sym} 4140 -130 0 1 {name=l100 sig_type=std_logic lab=gon2}
N 4100 -70 4140 -70 {lab=vss}
C {devices/lab_pin.sym} 4140 -70 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 160 0 0 {name=Coff2 model=cap_mim_m3_1 W=15.3 L=15.3 MF=1 spiceprefix=X}
N 4100 130 4140 130 {lab=goff2}
C {devices/lab_pin.sym} 4140 130 0 1 {name=l102 sig_type=std_logic lab=goff2}
N 4100 190 4140 190 {lab=vss}
C {devices/lab_pin.sym} 4140 190 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -100 0 0 {name=Mon2[3:0]
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4320 -130 4360 -130 {lab=out}
C {devices/lab_pin.sym} 4360 -130 0 1 {name=l104 sig_type=std_logic lab=out}
N 4280 -100 4240 -100 {lab=gon2}
C {devices/lab_pin.sym} 4240 -100 0 0 {name=l105 sig_type=std_logic lab=gon2}
N 4320 -70 4360 -70 {lab=casc}
C {devices/lab_pin.sym} 4360 -70 0 1 {name=l106 sig_type=std_logic lab=casc}
N 4320 -100 4360 -100 {lab=vss}
C {devices/lab_pin.sym} 4360 -100 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4300 160 0 0 {name=Moff2[3:0]
W=7.1
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4320 130 4360 130 {lab=vdd}
C {devices/lab_pin.sym} 4360 130 0 1 {name=l108 sig_type=std_logic lab=vdd}
N 4280 160 4240 160 {lab=goff2}
C {devices/lab_pin.sym} 4240 160 0 0 {name=l109 sig_type=std_logic lab=goff2}
N 4320 190 4360 190 {lab=casc}
C {devices/lab_pin.sym} 4360 190 0 1 {name=l110 sig_type=std_logic lab=casc}
N 4320 160 4360 160 {lab=vss}
C {devices/lab_pin.sym} 4360 160 0 1 {name=l111 sig_type=std_logic lab=vss}
T {bit 3, 8 units} 4500 -260 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -100 0 0 {name=MPa3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 4520 -130 4560 -130 {lab=vdd}
C {devices/lab_pin.sym} 4560 -130 0 1 {name=l112 sig_type=std_logic lab=vdd}
N 4480 -100 4440 -100 {lab=trim3}
C {devices/lab_pin.sym} 4440 -100 0 0 {name=l113 sig_type=std_logic lab=trim3}
N 4520 -70 4560 -70 {lab=nb3}
C {devices/lab_pin.sym} 4560 -70 0 1 {name=l114 sig_type=std_logic lab=nb3}
N 4520 -100 4560 -100 {lab=vdd}
C {devices/lab_pin.sym} 4560 -100 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 60 0 0 {name=MNa3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4520 30 4560 30 {lab=nb3}
C {devices/lab_pin.sym} 4560 30 0 1 {name=l116 sig_type=std_logic lab=nb3}
N 4480 60 4440 60 {lab=trim3}
C {devices/lab_pin.sym} 4440 60 0 0 {name=l117 sig_type=std_logic lab=trim3}
N 4520 90 4560 90 {lab=vss}
C {devices/lab_pin.sym} 4560 90 0 1 {name=l118 sig_type=std_logic lab=vss}
N 4520 60 4560 60 {lab=vss}
C {devices/lab_pin.sym} 4560 60 0 1 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4750 -100 0 0 {name=MPb3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 4770 -130 4810 -130 {lab=vdd}
C {devices/lab_pin.sym} 4810 -130 0 1 {name=l120 sig_type=std_logic lab=vdd}
N 4730 -100 4690 -100 {lab=nb3}
C {devices/lab_pin.sym} 4690 -100 0 0 {name=l121 sig_type=std_logic lab=nb3}
N 4770 -70 4810 -70 {lab=b3}
C {devices/lab_pin.sym} 4810 -70 0 1 {name=l122 sig_type=std_logic lab=b3}
N 4770 -100 4810 -100 {lab=vdd}
C {devices/lab_pin.sym} 4810 -100 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4750 60 0 0 {name=MNb3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4770 30 4810 30 {lab=b3}
C {devices/lab_pin.sym} 4810 30 0 1 {name=l124 sig_type=std_logic lab=b3}
N 4730 60 4690 60 {lab=nb3}
C {devices/lab_pin.sym} 4690 60 0 0 {name=l125 sig_type=std_logic lab=nb3}
N 4770 90 4810 90 {lab=vss}
C {devices/lab_pin.sym} 4810 90 0 1 {name=l126 sig_type=std_logic lab=vss}
N 4770 60 4810 60 {lab=vss}
C {devices/lab_pin.sym} 4810 60 0 1 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5020 -100 0 0 {name=Ron3
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 5020 -130 5060 -130 {lab=b3}
C {devices/lab_pin.sym} 5060 -130 0 1 {name=l128 sig_type=std_logic lab=b3}
N 5020 -70 5060 -70 {lab=gon3}
C {devices/lab_pin.sym} 5060 -70 0 1 {name=l129 sig_type=std_logic lab=gon3}
N 5000 -100 4960 -100 {lab=vss}
C {devices/lab_pin.sym} 4960 -100 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5020 160 0 0 {name=Roff3
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 5020 130 5060 130 {lab=nb3}
C {devices/lab_pin.sym} 5060 130 0 1 {name=l131 sig_type=std_logic lab=nb3}
N 5020 190 5060 190 {lab=goff3}
C {devices/lab_pin.sym} 5060 190 0 1 {name=l132 sig_type=std_logic lab=goff3}
N 5000 160 4960 160 {lab=vss}
C {devices/lab_pin.sym} 4960 160 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 -100 0 0 {name=Con3 model=cap_mim_m3_1 W=21.75 L=21.75 MF=1 spiceprefix=X}
N 5200 -130 5240 -130 {lab=gon3}
C {devices/lab_pin.sym} 5240 -130 0 1 {name=l134 sig_type=std_logic lab=gon3}
N 5200 -70 5240 -70 {lab=vss}
C {devices/lab_pin.sym} 5240 -70 0 1 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 160 0 0 {name=Coff3 model=cap_mim_m3_1 W=21.75 L=21.75 MF=1 spiceprefix=X}
N 5200 130 5240 130 {lab=goff3}
C {devices/lab_pin.sym} 5240 130 0 1 {name=l136 sig_type=std_logic lab=goff3}
N 5200 190 5240 190 {lab=vss}
C {devices/lab_pin.sym} 5240 190 0 1 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -100 0 0 {name=Mon3[7:0]
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 5420 -130 5460 -130 {lab=out}
C {devices/lab_pin.sym} 5460 -130 0 1 {name=l138 sig_type=std_logic lab=out}
N 5380 -100 5340 -100 {lab=gon3}
C {devices/lab_pin.sym} 5340 -100 0 0 {name=l139 sig_type=std_logic lab=gon3}
N 5420 -70 5460 -70 {lab=casc}
C {devices/lab_pin.sym} 5460 -70 0 1 {name=l140 sig_type=std_logic lab=casc}
N 5420 -100 5460 -100 {lab=vss}
C {devices/lab_pin.sym} 5460 -100 0 1 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5400 160 0 0 {name=Moff3[7:0]
W=7.1
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 5420 130 5460 130 {lab=vdd}
C {devices/lab_pin.sym} 5460 130 0 1 {name=l142 sig_type=std_logic lab=vdd}
N 5380 160 5340 160 {lab=goff3}
C {devices/lab_pin.sym} 5340 160 0 0 {name=l143 sig_type=std_logic lab=goff3}
N 5420 190 5460 190 {lab=casc}
C {devices/lab_pin.sym} 5460 190 0 1 {name=l144 sig_type=std_logic lab=casc}
N 5420 160 5460 160 {lab=vss}
C {devices/lab_pin.sym} 5460 160 0 1 {name=l145 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 420 0 0 {name=Cwc
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 0 390 40 390 {lab=casc}
C {devices/lab_pin.sym} 40 390 0 1 {name=l146 sig_type=std_logic lab=casc}
N 0 450 40 450 {lab=vss}
C {devices/lab_pin.sym} 40 450 0 1 {name=l147 sig_type=std_logic lab=vss}
T {casc strap along the array} 100 412 0 0 0.25 0.25 {}
C {devices/capa.sym} 500 420 0 0 {name=Cwo
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
N 500 390 540 390 {lab=out}
C {devices/lab_pin.sym} 540 390 0 1 {name=l148 sig_type=std_logic lab=out}
N 500 450 540 450 {lab=vss}
C {devices/lab_pin.sym} 540 450 0 1 {name=l149 sig_type=std_logic lab=vss}
T {out strap along the array} 600 412 0 0 0.25 0.25 {}
