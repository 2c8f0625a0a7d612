v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1400 -960 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1400 -920 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1400 -880 0 0 {name=p3 lab=in_p}
C {devices/ipin.sym} -1400 -840 0 0 {name=p4 lab=in_n}
C {devices/opin.sym} -1400 -800 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} -1400 -760 0 0 {name=p6 lab=out_n}
C {devices/ipin.sym} -1400 -720 0 0 {name=p7 lab=ib}
T {cml pair} -260 -1000 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 120 -880 0 0 {name=RLP W=5.73 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 -880 0 0 {name=RLN W=5.73 L=2.5 model=res_high_po spiceprefix=X mult=1}
N 120 -910 120 -930 {lab=vdd}
C {devices/lab_pin.sym} 120 -930 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 100 -880 80 -880 {lab=vss}
C {devices/lab_pin.sym} 80 -880 0 0 {name=l2 sig_type=std_logic lab=vss}
N 400 -910 400 -930 {lab=vdd}
C {devices/lab_pin.sym} 400 -930 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 380 -880 360 -880 {lab=vss}
C {devices/lab_pin.sym} 360 -880 0 0 {name=l4 sig_type=std_logic lab=vss}
T {214 ohm, 0.6 V swing from 2.5 mA} 160 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -740 0 0 {name=M1 W=24 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -740 0 1 {name=M2 W=24 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 -850 120 -800 {lab=out_n}
N 120 -800 120 -770 {lab=out_n}
N 400 -850 400 -800 {lab=out_p}
N 400 -800 400 -770 {lab=out_p}
N 120 -800 80 -800 {lab=out_n}
C {devices/lab_pin.sym} 80 -800 0 0 {name=l5 sig_type=std_logic lab=out_n}
N 400 -800 440 -800 {lab=out_p}
C {devices/lab_pin.sym} 440 -800 0 1 {name=l6 sig_type=std_logic lab=out_p}
N 120 -740 140 -740 {lab=vss}
C {devices/lab_pin.sym} 140 -740 0 1 {name=l7 sig_type=std_logic lab=vss}
N 400 -740 380 -740 {lab=vss}
C {devices/lab_pin.sym} 380 -740 0 0 {name=l8 sig_type=std_logic lab=vss}
T {switches fully on 0.3 V a side} -200 -700 0 0 0.25 0.25 {}
N 120 -710 120 -680 {lab=tail}
N 120 -680 260 -680 {lab=tail}
N 400 -710 400 -680 {lab=tail}
N 400 -680 260 -680 {lab=tail}
N 260 -680 260 -630 {lab=tail}
C {devices/lab_pin.sym} 400 -680 0 1 {name=l9 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 240 -600 0 0 {name=MTAIL W=144 L=0.25 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 260 -570 260 -550 {lab=vss}
C {devices/lab_pin.sym} 260 -550 0 1 {name=l10 sig_type=std_logic lab=vss}
N 260 -600 280 -600 {lab=vss}
C {devices/lab_pin.sym} 280 -600 0 1 {name=l11 sig_type=std_logic lab=vss}
N 220 -600 200 -600 {lab=ib}
C {devices/lab_pin.sym} 200 -600 0 0 {name=l12 sig_type=std_logic lab=ib}
T {24 units of mref, ir-constant current} 280 -610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -600 0 0 {name=MREF W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 660 -570 660 -550 {lab=vss}
C {devices/lab_pin.sym} 660 -550 0 1 {name=l13 sig_type=std_logic lab=vss}
N 660 -600 680 -600 {lab=vss}
C {devices/lab_pin.sym} 680 -600 0 1 {name=l14 sig_type=std_logic lab=vss}
N 620 -600 600 -600 {lab=ib}
N 600 -600 600 -700 {lab=ib}
C {sky130_fd_pr/res_high_po.sym} 660 -700 0 0 {name=RREF W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
N 660 -670 660 -630 {lab=ref_d}
C {devices/lab_pin.sym} 660 -670 0 1 {name=l15 sig_type=std_logic lab=ref_d}
N 600 -700 600 -760 {lab=ib}
N 600 -760 660 -760 {lab=ib}
N 660 -760 660 -730 {lab=ib}
C {devices/lab_pin.sym} 600 -760 0 0 {name=l16 sig_type=std_logic lab=ib}
N 640 -700 620 -700 {lab=vss}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l17 sig_type=std_logic lab=vss}
T {5 kohm, holds mref drain near the tail} 700 -720 0 0 0.25 0.25 {}
T {ac coupling and 50 ohm termination} -260 -460 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -370 0 0 {name=CP[1:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N -200 -340 -200 -320 {lab=in_p}
C {devices/lab_pin.sym} -200 -320 0 1 {name=l18 sig_type=std_logic lab=in_p}
N -200 -400 -200 -420 {lab=g_p}
N -200 -420 -80 -420 {lab=g_p}
C {sky130_fd_pr/res_high_po.sym} -80 -370 0 0 {name=RTP[3:0] W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
N -80 -400 -80 -420 {lab=g_p}
N -80 -420 -40 -420 {lab=g_p}
C {devices/lab_pin.sym} -40 -420 0 1 {name=l19 sig_type=std_logic lab=g_p}
N -80 -340 -80 -320 {lab=vbi}
C {devices/lab_pin.sym} -80 -320 0 1 {name=l20 sig_type=std_logic lab=vbi}
N -100 -370 -120 -370 {lab=vss}
C {devices/lab_pin.sym} -120 -370 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -370 0 0 {name=CN[1:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 400 -340 400 -320 {lab=in_n}
C {devices/lab_pin.sym} 400 -320 0 1 {name=l22 sig_type=std_logic lab=in_n}
N 400 -400 400 -420 {lab=g_n}
N 400 -420 520 -420 {lab=g_n}
C {sky130_fd_pr/res_high_po.sym} 520 -370 0 0 {name=RTN[3:0] W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
N 520 -400 520 -420 {lab=g_n}
N 520 -420 560 -420 {lab=g_n}
C {devices/lab_pin.sym} 560 -420 0 1 {name=l23 sig_type=std_logic lab=g_n}
N 520 -340 520 -320 {lab=vbi}
C {devices/lab_pin.sym} 520 -320 0 1 {name=l24 sig_type=std_logic lab=vbi}
N 500 -370 480 -370 {lab=vss}
C {devices/lab_pin.sym} 480 -370 0 0 {name=l25 sig_type=std_logic lab=vss}
T {2 x 1.8 pF, 15 ohm at 2.9 GHz} -160 -300 0 0 0.25 0.25 {}
T {4 x 200 ohm = 50 ohm} -40 -380 0 0 0.25 0.25 {}
N 80 -740 60 -740 {lab=g_p}
C {devices/lab_pin.sym} 60 -740 0 0 {name=l26 sig_type=std_logic lab=g_p}
N 440 -740 460 -740 {lab=g_n}
C {devices/lab_pin.sym} 460 -740 0 1 {name=l27 sig_type=std_logic lab=g_n}
T {input bias} 800 -460 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 860 -380 0 0 {name=RB1 W=0.69 L=5.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 860 -260 0 0 {name=RB2 W=0.69 L=19.3 model=res_high_po spiceprefix=X mult=1}
N 860 -410 860 -430 {lab=vdd}
C {devices/lab_pin.sym} 860 -430 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 860 -350 860 -320 {lab=vbi}
N 860 -320 860 -290 {lab=vbi}
N 860 -230 860 -210 {lab=vss}
C {devices/lab_pin.sym} 860 -210 0 1 {name=l29 sig_type=std_logic lab=vss}
N 840 -380 820 -380 {lab=vss}
C {devices/lab_pin.sym} 820 -380 0 0 {name=l30 sig_type=std_logic lab=vss}
N 840 -260 820 -260 {lab=vss}
C {devices/lab_pin.sym} 820 -260 0 0 {name=l31 sig_type=std_logic lab=vss}
N 860 -320 980 -320 {lab=vbi}
C {devices/lab_pin.sym} 980 -320 0 1 {name=l32 sig_type=std_logic lab=vbi}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -290 0 0 {name=CB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 980 -320 980 -320 {lab=vbi}
N 980 -260 980 -240 {lab=vss}
C {devices/lab_pin.sym} 980 -240 0 1 {name=l33 sig_type=std_logic lab=vss}
T {2.6 kohm, 0.15 mA in the divider} 900 -390 0 0 0.25 0.25 {}
T {9.2 kohm, vbi near vdd - 0.4 V} 900 -250 0 0 0.25 0.25 {}
T {wire loads, estimated from the route} -260 -140 0 0 0.5 0.5 {}
C {devices/capa.sym} -260 -40 0 0 {name=Cw1 m=1 value=20f}
N -260 -70 -260 -90 {lab=in_p}
C {devices/lab_pin.sym} -260 -90 0 1 {name=l34 sig_type=std_logic lab=in_p}
N -260 -10 -260 10 {lab=vss}
C {devices/lab_pin.sym} -260 10 0 1 {name=l35 sig_type=std_logic lab=vss}
T {pad route} -250 10 0 0 0.2 0.2 {}
C {devices/capa.sym} -60 -40 0 0 {name=Cw2 m=1 value=20f}
N -60 -70 -60 -90 {lab=in_n}
C {devices/lab_pin.sym} -60 -90 0 1 {name=l36 sig_type=std_logic lab=in_n}
N -60 -10 -60 10 {lab=vss}
C {devices/lab_pin.sym} -60 10 0 1 {name=l37 sig_type=std_logic lab=vss}
T {pad route} -50 10 0 0 0.2 0.2 {}
C {devices/capa.sym} 140 -40 0 0 {name=Cw3 m=1 value=10f}
N 140 -70 140 -90 {lab=g_p}
C {devices/lab_pin.sym} 140 -90 0 1 {name=l38 sig_type=std_logic lab=g_p}
N 140 -10 140 10 {lab=vss}
C {devices/lab_pin.sym} 140 10 0 1 {name=l39 sig_type=std_logic lab=vss}
T {gate stub} 150 10 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 -40 0 0 {name=Cw4 m=1 value=10f}
N 340 -70 340 -90 {lab=g_n}
C {devices/lab_pin.sym} 340 -90 0 1 {name=l40 sig_type=std_logic lab=g_n}
N 340 -10 340 10 {lab=vss}
C {devices/lab_pin.sym} 340 10 0 1 {name=l41 sig_type=std_logic lab=vss}
T {gate stub} 350 10 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 -40 0 0 {name=Cw5 m=1 value=10f}
N 540 -70 540 -90 {lab=out_p}
C {devices/lab_pin.sym} 540 -90 0 1 {name=l42 sig_type=std_logic lab=out_p}
N 540 -10 540 10 {lab=vss}
C {devices/lab_pin.sym} 540 10 0 1 {name=l43 sig_type=std_logic lab=vss}
T {route to the quad} 550 10 0 0 0.2 0.2 {}
C {devices/capa.sym} 740 -40 0 0 {name=Cw6 m=1 value=10f}
N 740 -70 740 -90 {lab=out_n}
C {devices/lab_pin.sym} 740 -90 0 1 {name=l44 sig_type=std_logic lab=out_n}
N 740 -10 740 10 {lab=vss}
C {devices/lab_pin.sym} 740 10 0 1 {name=l45 sig_type=std_logic lab=vss}
T {route to the quad} 750 10 0 0 0.2 0.2 {}
C {devices/capa.sym} 940 -40 0 0 {name=Cw7 m=1 value=10f}
N 940 -70 940 -90 {lab=tail}
C {devices/lab_pin.sym} 940 -90 0 1 {name=l46 sig_type=std_logic lab=tail}
N 940 -10 940 10 {lab=vss}
C {devices/lab_pin.sym} 940 10 0 1 {name=l47 sig_type=std_logic lab=vss}
T {tail strap} 950 10 0 0 0.2 0.2 {}
