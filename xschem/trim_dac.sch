v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=trim0}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=trim1}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=trim2}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=trim3}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=casc}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPa0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=trim0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nb0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNa0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=nb0}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=trim0}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=MPb0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 130 0 0 0 {name=l10 lab=nb0}
C {lab_pin.sym} 170 30 0 1 {name=l11 lab=b0}
C {lab_pin.sym} 170 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 150 100 0 0 {name=MNb0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=l13 lab=b0}
C {lab_pin.sym} 130 100 0 0 {name=l14 lab=nb0}
C {lab_pin.sym} 170 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 170 100 0 1 {name=l16 lab=vss}
T {minimum inverters, static drive} 0 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=Ron0 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l17 lab=b0}
C {lab_pin.sym} 300 30 0 0 {name=l18 lab=gon0}
C {lab_pin.sym} 280 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=Roff0 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l20 lab=nb0}
C {lab_pin.sym} 300 230 0 0 {name=l21 lab=goff0}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=vss}
T {10 k into the MIM, gate pole near 30 MHz} 250 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=Con0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l23 lab=gon0}
C {lab_pin.sym} 400 30 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=Coff0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l25 lab=goff0}
C {lab_pin.sym} 400 230 0 0 {name=l26 lab=vss}
T {60 fF a unit, over 10 times its gate, so the split follows width} 350 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 0 0 0 {name=Mon0[0:0] W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -30 0 1 {name=l27 lab=out}
C {lab_pin.sym} 530 0 0 0 {name=l28 lab=gon0}
C {lab_pin.sym} 570 30 0 1 {name=l29 lab=casc}
C {lab_pin.sym} 570 0 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 200 0 0 {name=Moff0[0:0] W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 530 200 0 0 {name=l32 lab=goff0}
C {lab_pin.sym} 570 230 0 1 {name=l33 lab=casc}
C {lab_pin.sym} 570 200 0 1 {name=l34 lab=vss}
T {one unit of 3 um, as the fixed slice} 560 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPa1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l36 lab=trim1}
C {lab_pin.sym} 720 30 0 1 {name=l37 lab=nb1}
C {lab_pin.sym} 720 0 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNa1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l39 lab=nb1}
C {lab_pin.sym} 680 100 0 0 {name=l40 lab=trim1}
C {lab_pin.sym} 720 130 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=MPb1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 830 0 0 0 {name=l44 lab=nb1}
C {lab_pin.sym} 870 30 0 1 {name=l45 lab=b1}
C {lab_pin.sym} 870 0 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 850 100 0 0 {name=MNb1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 70 0 1 {name=l47 lab=b1}
C {lab_pin.sym} 830 100 0 0 {name=l48 lab=nb1}
C {lab_pin.sym} 870 130 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 870 100 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=Ron1 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l51 lab=b1}
C {lab_pin.sym} 1000 30 0 0 {name=l52 lab=gon1}
C {lab_pin.sym} 980 0 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=Roff1 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 0 {name=l54 lab=nb1}
C {lab_pin.sym} 1000 230 0 0 {name=l55 lab=goff1}
C {lab_pin.sym} 980 200 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=Con1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l57 lab=gon1}
C {lab_pin.sym} 1100 30 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=Coff1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l59 lab=goff1}
C {lab_pin.sym} 1100 230 0 0 {name=l60 lab=vss}
T {60 fF a unit, over 10 times its gate, so the split follows width} 1050 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=Mon1[1:0] W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l61 lab=out}
C {lab_pin.sym} 1230 0 0 0 {name=l62 lab=gon1}
C {lab_pin.sym} 1270 30 0 1 {name=l63 lab=casc}
C {lab_pin.sym} 1270 0 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 200 0 0 {name=Moff1[1:0] W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 170 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1230 200 0 0 {name=l66 lab=goff1}
C {lab_pin.sym} 1270 230 0 1 {name=l67 lab=casc}
C {lab_pin.sym} 1270 200 0 1 {name=l68 lab=vss}
T {2 units of 3 um, as the fixed slice} 1260 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPa2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l70 lab=trim2}
C {lab_pin.sym} 1420 30 0 1 {name=l71 lab=nb2}
C {lab_pin.sym} 1420 0 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MNa2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l73 lab=nb2}
C {lab_pin.sym} 1380 100 0 0 {name=l74 lab=trim2}
C {lab_pin.sym} 1420 130 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1550 0 0 0 {name=MPb2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -30 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1530 0 0 0 {name=l78 lab=nb2}
C {lab_pin.sym} 1570 30 0 1 {name=l79 lab=b2}
C {lab_pin.sym} 1570 0 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1550 100 0 0 {name=MNb2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 70 0 1 {name=l81 lab=b2}
C {lab_pin.sym} 1530 100 0 0 {name=l82 lab=nb2}
C {lab_pin.sym} 1570 130 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1570 100 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 0 0 0 {name=Ron2 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l85 lab=b2}
C {lab_pin.sym} 1700 30 0 0 {name=l86 lab=gon2}
C {lab_pin.sym} 1680 0 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 200 0 0 {name=Roff2 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 170 0 0 {name=l88 lab=nb2}
C {lab_pin.sym} 1700 230 0 0 {name=l89 lab=goff2}
C {lab_pin.sym} 1680 200 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=Con2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l91 lab=gon2}
C {lab_pin.sym} 1800 30 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=Coff2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l93 lab=goff2}
C {lab_pin.sym} 1800 230 0 0 {name=l94 lab=vss}
T {60 fF a unit, over 10 times its gate, so the split follows width} 1750 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 0 0 0 {name=Mon2[3:0] W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 -30 0 1 {name=l95 lab=out}
C {lab_pin.sym} 1930 0 0 0 {name=l96 lab=gon2}
C {lab_pin.sym} 1970 30 0 1 {name=l97 lab=casc}
C {lab_pin.sym} 1970 0 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1950 200 0 0 {name=Moff2[3:0] W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 170 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1930 200 0 0 {name=l100 lab=goff2}
C {lab_pin.sym} 1970 230 0 1 {name=l101 lab=casc}
C {lab_pin.sym} 1970 200 0 1 {name=l102 lab=vss}
T {4 units of 3 um, as the fixed slice} 1960 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPa3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l104 lab=trim3}
C {lab_pin.sym} 2120 30 0 1 {name=l105 lab=nb3}
C {lab_pin.sym} 2120 0 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MNa3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l107 lab=nb3}
C {lab_pin.sym} 2080 100 0 0 {name=l108 lab=trim3}
C {lab_pin.sym} 2120 130 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2250 0 0 0 {name=MPb3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2230 0 0 0 {name=l112 lab=nb3}
C {lab_pin.sym} 2270 30 0 1 {name=l113 lab=b3}
C {lab_pin.sym} 2270 0 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2250 100 0 0 {name=MNb3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 70 0 1 {name=l115 lab=b3}
C {lab_pin.sym} 2230 100 0 0 {name=l116 lab=nb3}
C {lab_pin.sym} 2270 130 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2270 100 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=Ron3 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l119 lab=b3}
C {lab_pin.sym} 2400 30 0 0 {name=l120 lab=gon3}
C {lab_pin.sym} 2380 0 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=Roff3 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 170 0 0 {name=l122 lab=nb3}
C {lab_pin.sym} 2400 230 0 0 {name=l123 lab=goff3}
C {lab_pin.sym} 2380 200 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=Con3 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l125 lab=gon3}
C {lab_pin.sym} 2500 30 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 200 0 0 {name=Coff3 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 170 0 0 {name=l127 lab=goff3}
C {lab_pin.sym} 2500 230 0 0 {name=l128 lab=vss}
T {60 fF a unit, over 10 times its gate, so the split follows width} 2450 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2650 0 0 0 {name=Mon3[7:0] W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2670 -30 0 1 {name=l129 lab=out}
C {lab_pin.sym} 2630 0 0 0 {name=l130 lab=gon3}
C {lab_pin.sym} 2670 30 0 1 {name=l131 lab=casc}
C {lab_pin.sym} 2670 0 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2650 200 0 0 {name=Moff3[7:0] W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2670 170 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2630 200 0 0 {name=l134 lab=goff3}
C {lab_pin.sym} 2670 230 0 1 {name=l135 lab=casc}
C {lab_pin.sym} 2670 200 0 1 {name=l136 lab=vss}
T {8 units of 3 um, as the fixed slice} 2660 100 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=Cwc value=10f}
C {lab_pin.sym} 0 370 0 0 {name=lw1 lab=casc}
C {lab_pin.sym} 0 430 0 0 {name=lw2 lab=vss}
C {capa.sym} 100 400 0 0 {name=Cwo value=10f}
C {lab_pin.sym} 100 370 0 0 {name=lw3 lab=out}
C {lab_pin.sym} 100 430 0 0 {name=lw4 lab=vss}
T {estimated wire loads of the steering array} 0 460 0 0 0.2 0.2 {}
