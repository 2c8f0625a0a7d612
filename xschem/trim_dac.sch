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
T {fixed slice} 0 -300 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -100 0 0 {name=Mfix[28:0]
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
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
C {sky130_fd_pr/res_high_po.sym} 1420 -100 0 0 {name=Rfix
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 1420 -130 1460 -130 {lab=vdd}
C {devices/lab_pin.sym} 1460 -130 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 1420 -70 1460 -70 {lab=gfix}
C {devices/lab_pin.sym} 1460 -70 0 1 {name=l6 sig_type=std_logic lab=gfix}
N 1400 -100 1360 -100 {lab=vss}
C {devices/lab_pin.sym} 1360 -100 0 0 {name=l7 sig_type=std_logic lab=vss}
T {10 kohm from the supply} 1520 -108 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -100 0 0 {name=Cfix[1:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 2120 -130 2160 -130 {lab=gfix}
C {devices/lab_pin.sym} 2160 -130 0 1 {name=l8 sig_type=std_logic lab=gfix}
N 2120 -70 2160 -70 {lab=vss}
C {devices/lab_pin.sym} 2160 -70 0 1 {name=l9 sig_type=std_logic lab=vss}
T {3.6 pF, over 20 times the slice's gate} 2220 -108 0 0 0.25 0.25 {}
T {bit 0, 1 unit} 0 200 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 400 0 0 {name=MPa0
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 140 370 180 370 {lab=vdd}
C {devices/lab_pin.sym} 180 370 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 100 400 60 400 {lab=trim0}
C {devices/lab_pin.sym} 60 400 0 0 {name=l15 sig_type=std_logic lab=trim0}
N 140 430 180 430 {lab=nb0}
C {devices/lab_pin.sym} 180 430 0 1 {name=l16 sig_type=std_logic lab=nb0}
N 140 400 180 400 {lab=vdd}
C {devices/lab_pin.sym} 180 400 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 600 0 0 {name=MNa0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 140 570 180 570 {lab=nb0}
C {devices/lab_pin.sym} 180 570 0 1 {name=l18 sig_type=std_logic lab=nb0}
N 100 600 60 600 {lab=trim0}
C {devices/lab_pin.sym} 60 600 0 0 {name=l19 sig_type=std_logic lab=trim0}
N 140 630 180 630 {lab=vss}
C {devices/lab_pin.sym} 180 630 0 1 {name=l20 sig_type=std_logic lab=vss}
N 140 600 180 600 {lab=vss}
C {devices/lab_pin.sym} 180 600 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 400 0 0 {name=MPb0
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 440 370 480 370 {lab=vdd}
C {devices/lab_pin.sym} 480 370 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 400 400 360 400 {lab=nb0}
C {devices/lab_pin.sym} 360 400 0 0 {name=l23 sig_type=std_logic lab=nb0}
N 440 430 480 430 {lab=b0}
C {devices/lab_pin.sym} 480 430 0 1 {name=l24 sig_type=std_logic lab=b0}
N 440 400 480 400 {lab=vdd}
C {devices/lab_pin.sym} 480 400 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=MNb0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 440 570 480 570 {lab=b0}
C {devices/lab_pin.sym} 480 570 0 1 {name=l26 sig_type=std_logic lab=b0}
N 400 600 360 600 {lab=nb0}
C {devices/lab_pin.sym} 360 600 0 0 {name=l27 sig_type=std_logic lab=nb0}
N 440 630 480 630 {lab=vss}
C {devices/lab_pin.sym} 480 630 0 1 {name=l28 sig_type=std_logic lab=vss}
N 440 600 480 600 {lab=vss}
C {devices/lab_pin.sym} 480 600 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 400 0 0 {name=Ron0
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 760 370 800 370 {lab=b0}
C {devices/lab_pin.sym} 800 370 0 1 {name=l30 sig_type=std_logic lab=b0}
N 760 430 800 430 {lab=gon0}
C {devices/lab_pin.sym} 800 430 0 1 {name=l31 sig_type=std_logic lab=gon0}
N 740 400 700 400 {lab=vss}
C {devices/lab_pin.sym} 700 400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 600 0 0 {name=Roff0
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 760 570 800 570 {lab=nb0}
C {devices/lab_pin.sym} 800 570 0 1 {name=l33 sig_type=std_logic lab=nb0}
N 760 630 800 630 {lab=goff0}
C {devices/lab_pin.sym} 800 630 0 1 {name=l34 sig_type=std_logic lab=goff0}
N 740 600 700 600 {lab=vss}
C {devices/lab_pin.sym} 700 600 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=Con0 model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
N 1000 370 1040 370 {lab=gon0}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l36 sig_type=std_logic lab=gon0}
N 1000 430 1040 430 {lab=vss}
C {devices/lab_pin.sym} 1040 430 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=Coff0 model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
N 1000 570 1040 570 {lab=goff0}
C {devices/lab_pin.sym} 1040 570 0 1 {name=l38 sig_type=std_logic lab=goff0}
N 1000 630 1040 630 {lab=vss}
C {devices/lab_pin.sym} 1040 630 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=Mon0
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 370 1360 370 {lab=out}
C {devices/lab_pin.sym} 1360 370 0 1 {name=l40 sig_type=std_logic lab=out}
N 1280 400 1240 400 {lab=gon0}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l41 sig_type=std_logic lab=gon0}
N 1320 430 1360 430 {lab=casc}
C {devices/lab_pin.sym} 1360 430 0 1 {name=l42 sig_type=std_logic lab=casc}
N 1320 400 1360 400 {lab=vss}
C {devices/lab_pin.sym} 1360 400 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=Moff0
W=7.1
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 570 1360 570 {lab=vdd}
C {devices/lab_pin.sym} 1360 570 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 1280 600 1240 600 {lab=goff0}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l45 sig_type=std_logic lab=goff0}
N 1320 630 1360 630 {lab=casc}
C {devices/lab_pin.sym} 1360 630 0 1 {name=l46 sig_type=std_logic lab=casc}
N 1320 600 1360 600 {lab=vss}
C {devices/lab_pin.sym} 1360 600 0 1 {name=l47 sig_type=std_logic lab=vss}
T {minimum inverters, static drive} 120 700 0 0 0.25 0.25 {}
T {10 kohm into 120 fF a unit, over 10 times the unit's gate} 1700 392 0 0 0.25 0.25 {}
T {off side 7.1 um against 8 um on, because the load lowers the on side's source admittance} 1700 592 0 0 0.25 0.25 {}
T {bit 1, 2 units} 0 900 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 1100 0 0 {name=MPa1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 140 1070 180 1070 {lab=vdd}
C {devices/lab_pin.sym} 180 1070 0 1 {name=l48 sig_type=std_logic lab=vdd}
N 100 1100 60 1100 {lab=trim1}
C {devices/lab_pin.sym} 60 1100 0 0 {name=l49 sig_type=std_logic lab=trim1}
N 140 1130 180 1130 {lab=nb1}
C {devices/lab_pin.sym} 180 1130 0 1 {name=l50 sig_type=std_logic lab=nb1}
N 140 1100 180 1100 {lab=vdd}
C {devices/lab_pin.sym} 180 1100 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 1300 0 0 {name=MNa1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 140 1270 180 1270 {lab=nb1}
C {devices/lab_pin.sym} 180 1270 0 1 {name=l52 sig_type=std_logic lab=nb1}
N 100 1300 60 1300 {lab=trim1}
C {devices/lab_pin.sym} 60 1300 0 0 {name=l53 sig_type=std_logic lab=trim1}
N 140 1330 180 1330 {lab=vss}
C {devices/lab_pin.sym} 180 1330 0 1 {name=l54 sig_type=std_logic lab=vss}
N 140 1300 180 1300 {lab=vss}
C {devices/lab_pin.sym} 180 1300 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1100 0 0 {name=MPb1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 440 1070 480 1070 {lab=vdd}
C {devices/lab_pin.sym} 480 1070 0 1 {name=l56 sig_type=std_logic lab=vdd}
N 400 1100 360 1100 {lab=nb1}
C {devices/lab_pin.sym} 360 1100 0 0 {name=l57 sig_type=std_logic lab=nb1}
N 440 1130 480 1130 {lab=b1}
C {devices/lab_pin.sym} 480 1130 0 1 {name=l58 sig_type=std_logic lab=b1}
N 440 1100 480 1100 {lab=vdd}
C {devices/lab_pin.sym} 480 1100 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1300 0 0 {name=MNb1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 440 1270 480 1270 {lab=b1}
C {devices/lab_pin.sym} 480 1270 0 1 {name=l60 sig_type=std_logic lab=b1}
N 400 1300 360 1300 {lab=nb1}
C {devices/lab_pin.sym} 360 1300 0 0 {name=l61 sig_type=std_logic lab=nb1}
N 440 1330 480 1330 {lab=vss}
C {devices/lab_pin.sym} 480 1330 0 1 {name=l62 sig_type=std_logic lab=vss}
N 440 1300 480 1300 {lab=vss}
C {devices/lab_pin.sym} 480 1300 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 1100 0 0 {name=Ron1
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 760 1070 800 1070 {lab=b1}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l64 sig_type=std_logic lab=b1}
N 760 1130 800 1130 {lab=gon1}
C {devices/lab_pin.sym} 800 1130 0 1 {name=l65 sig_type=std_logic lab=gon1}
N 740 1100 700 1100 {lab=vss}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 1300 0 0 {name=Roff1
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 760 1270 800 1270 {lab=nb1}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l67 sig_type=std_logic lab=nb1}
N 760 1330 800 1330 {lab=goff1}
C {devices/lab_pin.sym} 800 1330 0 1 {name=l68 sig_type=std_logic lab=goff1}
N 740 1300 700 1300 {lab=vss}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1100 0 0 {name=Con1 model=cap_mim_m3_1 W=10.8 L=10.8 MF=1 spiceprefix=X}
N 1000 1070 1040 1070 {lab=gon1}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l70 sig_type=std_logic lab=gon1}
N 1000 1130 1040 1130 {lab=vss}
C {devices/lab_pin.sym} 1040 1130 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1300 0 0 {name=Coff1 model=cap_mim_m3_1 W=10.8 L=10.8 MF=1 spiceprefix=X}
N 1000 1270 1040 1270 {lab=goff1}
C {devices/lab_pin.sym} 1040 1270 0 1 {name=l72 sig_type=std_logic lab=goff1}
N 1000 1330 1040 1330 {lab=vss}
C {devices/lab_pin.sym} 1040 1330 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=Mon1[1:0]
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 1070 1360 1070 {lab=out}
C {devices/lab_pin.sym} 1360 1070 0 1 {name=l74 sig_type=std_logic lab=out}
N 1280 1100 1240 1100 {lab=gon1}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l75 sig_type=std_logic lab=gon1}
N 1320 1130 1360 1130 {lab=casc}
C {devices/lab_pin.sym} 1360 1130 0 1 {name=l76 sig_type=std_logic lab=casc}
N 1320 1100 1360 1100 {lab=vss}
C {devices/lab_pin.sym} 1360 1100 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1300 0 0 {name=Moff1[1:0]
W=7.1
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 1270 1360 1270 {lab=vdd}
C {devices/lab_pin.sym} 1360 1270 0 1 {name=l78 sig_type=std_logic lab=vdd}
N 1280 1300 1240 1300 {lab=goff1}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l79 sig_type=std_logic lab=goff1}
N 1320 1330 1360 1330 {lab=casc}
C {devices/lab_pin.sym} 1360 1330 0 1 {name=l80 sig_type=std_logic lab=casc}
N 1320 1300 1360 1300 {lab=vss}
C {devices/lab_pin.sym} 1360 1300 0 1 {name=l81 sig_type=std_logic lab=vss}
T {bit 2, 4 units} 0 1600 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 1800 0 0 {name=MPa2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 140 1770 180 1770 {lab=vdd}
C {devices/lab_pin.sym} 180 1770 0 1 {name=l82 sig_type=std_logic lab=vdd}
N 100 1800 60 1800 {lab=trim2}
C {devices/lab_pin.sym} 60 1800 0 0 {name=l83 sig_type=std_logic lab=trim2}
N 140 1830 180 1830 {lab=nb2}
C {devices/lab_pin.sym} 180 1830 0 1 {name=l84 sig_type=std_logic lab=nb2}
N 140 1800 180 1800 {lab=vdd}
C {devices/lab_pin.sym} 180 1800 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 2000 0 0 {name=MNa2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 140 1970 180 1970 {lab=nb2}
C {devices/lab_pin.sym} 180 1970 0 1 {name=l86 sig_type=std_logic lab=nb2}
N 100 2000 60 2000 {lab=trim2}
C {devices/lab_pin.sym} 60 2000 0 0 {name=l87 sig_type=std_logic lab=trim2}
N 140 2030 180 2030 {lab=vss}
C {devices/lab_pin.sym} 180 2030 0 1 {name=l88 sig_type=std_logic lab=vss}
N 140 2000 180 2000 {lab=vss}
C {devices/lab_pin.sym} 180 2000 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1800 0 0 {name=MPb2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 440 1770 480 1770 {lab=vdd}
C {devices/lab_pin.sym} 480 1770 0 1 {name=l90 sig_type=std_logic lab=vdd}
N 400 1800 360 1800 {lab=nb2}
C {devices/lab_pin.sym} 360 1800 0 0 {name=l91 sig_type=std_logic lab=nb2}
N 440 1830 480 1830 {lab=b2}
C {devices/lab_pin.sym} 480 1830 0 1 {name=l92 sig_type=std_logic lab=b2}
N 440 1800 480 1800 {lab=vdd}
C {devices/lab_pin.sym} 480 1800 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 2000 0 0 {name=MNb2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 440 1970 480 1970 {lab=b2}
C {devices/lab_pin.sym} 480 1970 0 1 {name=l94 sig_type=std_logic lab=b2}
N 400 2000 360 2000 {lab=nb2}
C {devices/lab_pin.sym} 360 2000 0 0 {name=l95 sig_type=std_logic lab=nb2}
N 440 2030 480 2030 {lab=vss}
C {devices/lab_pin.sym} 480 2030 0 1 {name=l96 sig_type=std_logic lab=vss}
N 440 2000 480 2000 {lab=vss}
C {devices/lab_pin.sym} 480 2000 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 1800 0 0 {name=Ron2
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 760 1770 800 1770 {lab=b2}
C {devices/lab_pin.sym} 800 1770 0 1 {name=l98 sig_type=std_logic lab=b2}
N 760 1830 800 1830 {lab=gon2}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l99 sig_type=std_logic lab=gon2}
N 740 1800 700 1800 {lab=vss}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 2000 0 0 {name=Roff2
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 760 1970 800 1970 {lab=nb2}
C {devices/lab_pin.sym} 800 1970 0 1 {name=l101 sig_type=std_logic lab=nb2}
N 760 2030 800 2030 {lab=goff2}
C {devices/lab_pin.sym} 800 2030 0 1 {name=l102 sig_type=std_logic lab=goff2}
N 740 2000 700 2000 {lab=vss}
C {devices/lab_pin.sym} 700 2000 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1800 0 0 {name=Con2 model=cap_mim_m3_1 W=15.3 L=15.3 MF=1 spiceprefix=X}
N 1000 1770 1040 1770 {lab=gon2}
C {devices/lab_pin.sym} 1040 1770 0 1 {name=l104 sig_type=std_logic lab=gon2}
N 1000 1830 1040 1830 {lab=vss}
C {devices/lab_pin.sym} 1040 1830 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2000 0 0 {name=Coff2 model=cap_mim_m3_1 W=15.3 L=15.3 MF=1 spiceprefix=X}
N 1000 1970 1040 1970 {lab=goff2}
C {devices/lab_pin.sym} 1040 1970 0 1 {name=l106 sig_type=std_logic lab=goff2}
N 1000 2030 1040 2030 {lab=vss}
C {devices/lab_pin.sym} 1040 2030 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1800 0 0 {name=Mon2[3:0]
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 1770 1360 1770 {lab=out}
C {devices/lab_pin.sym} 1360 1770 0 1 {name=l108 sig_type=std_logic lab=out}
N 1280 1800 1240 1800 {lab=gon2}
C {devices/lab_pin.sym} 1240 1800 0 0 {name=l109 sig_type=std_logic lab=gon2}
N 1320 1830 1360 1830 {lab=casc}
C {devices/lab_pin.sym} 1360 1830 0 1 {name=l110 sig_type=std_logic lab=casc}
N 1320 1800 1360 1800 {lab=vss}
C {devices/lab_pin.sym} 1360 1800 0 1 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2000 0 0 {name=Moff2[3:0]
W=7.1
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 1970 1360 1970 {lab=vdd}
C {devices/lab_pin.sym} 1360 1970 0 1 {name=l112 sig_type=std_logic lab=vdd}
N 1280 2000 1240 2000 {lab=goff2}
C {devices/lab_pin.sym} 1240 2000 0 0 {name=l113 sig_type=std_logic lab=goff2}
N 1320 2030 1360 2030 {lab=casc}
C {devices/lab_pin.sym} 1360 2030 0 1 {name=l114 sig_type=std_logic lab=casc}
N 1320 2000 1360 2000 {lab=vss}
C {devices/lab_pin.sym} 1360 2000 0 1 {name=l115 sig_type=std_logic lab=vss}
T {bit 3, 8 units} 0 2300 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 2500 0 0 {name=MPa3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 140 2470 180 2470 {lab=vdd}
C {devices/lab_pin.sym} 180 2470 0 1 {name=l116 sig_type=std_logic lab=vdd}
N 100 2500 60 2500 {lab=trim3}
C {devices/lab_pin.sym} 60 2500 0 0 {name=l117 sig_type=std_logic lab=trim3}
N 140 2530 180 2530 {lab=nb3}
C {devices/lab_pin.sym} 180 2530 0 1 {name=l118 sig_type=std_logic lab=nb3}
N 140 2500 180 2500 {lab=vdd}
C {devices/lab_pin.sym} 180 2500 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 2700 0 0 {name=MNa3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 140 2670 180 2670 {lab=nb3}
C {devices/lab_pin.sym} 180 2670 0 1 {name=l120 sig_type=std_logic lab=nb3}
N 100 2700 60 2700 {lab=trim3}
C {devices/lab_pin.sym} 60 2700 0 0 {name=l121 sig_type=std_logic lab=trim3}
N 140 2730 180 2730 {lab=vss}
C {devices/lab_pin.sym} 180 2730 0 1 {name=l122 sig_type=std_logic lab=vss}
N 140 2700 180 2700 {lab=vss}
C {devices/lab_pin.sym} 180 2700 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 2500 0 0 {name=MPb3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 440 2470 480 2470 {lab=vdd}
C {devices/lab_pin.sym} 480 2470 0 1 {name=l124 sig_type=std_logic lab=vdd}
N 400 2500 360 2500 {lab=nb3}
C {devices/lab_pin.sym} 360 2500 0 0 {name=l125 sig_type=std_logic lab=nb3}
N 440 2530 480 2530 {lab=b3}
C {devices/lab_pin.sym} 480 2530 0 1 {name=l126 sig_type=std_logic lab=b3}
N 440 2500 480 2500 {lab=vdd}
C {devices/lab_pin.sym} 480 2500 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 2700 0 0 {name=MNb3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 440 2670 480 2670 {lab=b3}
C {devices/lab_pin.sym} 480 2670 0 1 {name=l128 sig_type=std_logic lab=b3}
N 400 2700 360 2700 {lab=nb3}
C {devices/lab_pin.sym} 360 2700 0 0 {name=l129 sig_type=std_logic lab=nb3}
N 440 2730 480 2730 {lab=vss}
C {devices/lab_pin.sym} 480 2730 0 1 {name=l130 sig_type=std_logic lab=vss}
N 440 2700 480 2700 {lab=vss}
C {devices/lab_pin.sym} 480 2700 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 2500 0 0 {name=Ron3
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 760 2470 800 2470 {lab=b3}
C {devices/lab_pin.sym} 800 2470 0 1 {name=l132 sig_type=std_logic lab=b3}
N 760 2530 800 2530 {lab=gon3}
C {devices/lab_pin.sym} 800 2530 0 1 {name=l133 sig_type=std_logic lab=gon3}
N 740 2500 700 2500 {lab=vss}
C {devices/lab_pin.sym} 700 2500 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 2700 0 0 {name=Roff3
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
N 760 2670 800 2670 {lab=nb3}
C {devices/lab_pin.sym} 800 2670 0 1 {name=l135 sig_type=std_logic lab=nb3}
N 760 2730 800 2730 {lab=goff3}
C {devices/lab_pin.sym} 800 2730 0 1 {name=l136 sig_type=std_logic lab=goff3}
N 740 2700 700 2700 {lab=vss}
C {devices/lab_pin.sym} 700 2700 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2500 0 0 {name=Con3 model=cap_mim_m3_1 W=21.75 L=21.75 MF=1 spiceprefix=X}
N 1000 2470 1040 2470 {lab=gon3}
C {devices/lab_pin.sym} 1040 2470 0 1 {name=l138 sig_type=std_logic lab=gon3}
N 1000 2530 1040 2530 {lab=vss}
C {devices/lab_pin.sym} 1040 2530 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2700 0 0 {name=Coff3 model=cap_mim_m3_1 W=21.75 L=21.75 MF=1 spiceprefix=X}
N 1000 2670 1040 2670 {lab=goff3}
C {devices/lab_pin.sym} 1040 2670 0 1 {name=l140 sig_type=std_logic lab=goff3}
N 1000 2730 1040 2730 {lab=vss}
C {devices/lab_pin.sym} 1040 2730 0 1 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2500 0 0 {name=Mon3[7:0]
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 2470 1360 2470 {lab=out}
C {devices/lab_pin.sym} 1360 2470 0 1 {name=l142 sig_type=std_logic lab=out}
N 1280 2500 1240 2500 {lab=gon3}
C {devices/lab_pin.sym} 1240 2500 0 0 {name=l143 sig_type=std_logic lab=gon3}
N 1320 2530 1360 2530 {lab=casc}
C {devices/lab_pin.sym} 1360 2530 0 1 {name=l144 sig_type=std_logic lab=casc}
N 1320 2500 1360 2500 {lab=vss}
C {devices/lab_pin.sym} 1360 2500 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2700 0 0 {name=Moff3[7:0]
W=7.1
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 2670 1360 2670 {lab=vdd}
C {devices/lab_pin.sym} 1360 2670 0 1 {name=l146 sig_type=std_logic lab=vdd}
N 1280 2700 1240 2700 {lab=goff3}
C {devices/lab_pin.sym} 1240 2700 0 0 {name=l147 sig_type=std_logic lab=goff3}
N 1320 2730 1360 2730 {lab=casc}
C {devices/lab_pin.sym} 1360 2730 0 1 {name=l148 sig_type=std_logic lab=casc}
N 1320 2700 1360 2700 {lab=vss}
C {devices/lab_pin.sym} 1360 2700 0 1 {name=l149 sig_type=std_logic lab=vss}
