v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=ib}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=gate}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=source}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=casc}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=out}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vbias}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=180 L=0.15 nf=45 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=casc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=source}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {4.5 mA at 25 uA/um for gm near 50 mS, 4 um fingers as the replica} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 0 0 0 {name=Cp model=cap_mim_m3_1 W=16.6 L=16.6 MF=1 spiceprefix=X}
C {lab_pin.sym} -150 -30 0 0 {name=l5 lab=gate}
C {lab_pin.sym} -150 30 0 0 {name=l6 lab=source}
T {brings the gate to the last resonator's 0.69 pF with Cgd counted} -330 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mfix[29:0] W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=out}
C {lab_pin.sym} -20 -200 0 0 {name=l8 lab=gfix}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=casc}
C {lab_pin.sym} 20 -200 0 1 {name=l10 lab=vss}
T {W0 = 30 units of 3 um, alpha 0.67 to 1, 33 uA/um for low partition gm} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -300 0 0 {name=Rfix W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -200 -270 0 0 {name=l12 lab=gfix}
C {lab_pin.sym} -220 -300 0 0 {name=l13 lab=vss}
T {10 k, gate pole far below the band} -330 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -150 0 0 {name=Cfix model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -120 -180 0 0 {name=l14 lab=gfix}
C {lab_pin.sym} -120 -120 0 0 {name=l15 lab=vss}
T {1.8 pF, over 10 times the slice's gate} -300 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mrep W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l16 lab=ib}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 420 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l19 lab=vss}
T {one finger of M1, 1:45 at 100 uA} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -100 0 0 {name=Rb W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -130 0 0 {name=l20 lab=ib}
C {lab_pin.sym} 600 -70 0 0 {name=l21 lab=vbias}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=vss}
T {5 k, isolates the replica from the L2 return} 640 -110 0 0 0.2 0.2 {}
C {capa.sym} 200 100 0 0 {name=Cwg value=10f}
C {lab_pin.sym} 200 70 0 0 {name=l23 lab=gate}
C {lab_pin.sym} 200 130 0 0 {name=l24 lab=vss}
C {capa.sym} 260 100 0 0 {name=Cws value=8f}
C {lab_pin.sym} 260 70 0 0 {name=l25 lab=source}
C {lab_pin.sym} 260 130 0 0 {name=l26 lab=vss}
C {capa.sym} 320 100 0 0 {name=Cwc value=15f}
C {lab_pin.sym} 320 70 0 0 {name=l27 lab=casc}
C {lab_pin.sym} 320 130 0 0 {name=l28 lab=vss}
C {capa.sym} 380 100 0 0 {name=Cwo value=20f}
C {lab_pin.sym} 380 70 0 0 {name=l29 lab=out}
C {lab_pin.sym} 380 130 0 0 {name=l30 lab=vss}
T {estimated wire loads from a 60 um by 40 um core} 200 160 0 0 0.2 0.2 {}
