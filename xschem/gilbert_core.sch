v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1400 -960 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1400 -920 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1400 -880 0 0 {name=p3 lab=rf}
C {devices/ipin.sym} -1400 -840 0 0 {name=p4 lab=lo_p}
C {devices/ipin.sym} -1400 -800 0 0 {name=p5 lab=lo_n}
C {devices/opin.sym} -1400 -760 0 0 {name=p6 lab=if_p}
C {devices/opin.sym} -1400 -720 0 0 {name=p7 lab=if_n}
C {devices/ipin.sym} -1400 -680 0 0 {name=p8 lab=ib}
T {if loads} -260 -1080 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 20 -940 0 0 {name=RLP[1:0] L=14.3 model=res_high_po_5p73 spiceprefix=X mult=1}
N 20 -970 20 -990 {lab=vdd}
C {devices/lab_pin.sym} 20 -990 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 20 -910 20 -890 {lab=if_p}
C {devices/lab_pin.sym} 20 -890 0 1 {name=l2 sig_type=std_logic lab=if_p}
N 0 -940 -20 -940 {lab=vss}
C {devices/lab_pin.sym} -20 -940 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 620 -940 0 0 {name=RLN[1:0] L=14.3 model=res_high_po_5p73 spiceprefix=X mult=1}
N 620 -970 620 -990 {lab=vdd}
C {devices/lab_pin.sym} 620 -990 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 620 -910 620 -890 {lab=if_n}
C {devices/lab_pin.sym} 620 -890 0 1 {name=l5 sig_type=std_logic lab=if_n}
N 600 -940 580 -940 {lab=vss}
C {devices/lab_pin.sym} 580 -940 0 0 {name=l6 sig_type=std_logic lab=vss}
T {two 5.73 um units a side, their length sets the gain} 60 -960 0 0 0.25 0.25 {}
T {same as rlp} 660 -960 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} -200 -940 0 0 {name=RLD[1:0] L=14.3 model=res_high_po_5p73 spiceprefix=X mult=1}
N -200 -970 -200 -990 {lab=vdd}
C {devices/lab_pin.sym} -200 -990 0 1 {name=l7 sig_type=std_logic lab=vdd}
N -200 -910 -200 -890 {lab=vdd}
C {devices/lab_pin.sym} -200 -890 0 1 {name=l8 sig_type=std_logic lab=vdd}
N -220 -940 -240 -940 {lab=vss}
C {devices/lab_pin.sym} -240 -940 0 0 {name=l9 sig_type=std_logic lab=vss}
T {array end dummies} -160 -960 0 0 0.25 0.25 {}
T {switching quad} -260 -800 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MQ1[7:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -730 20 -750 {lab=if_p}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l10 sig_type=std_logic lab=if_p}
N -20 -700 -40 -700 {lab=lo_p}
C {devices/lab_pin.sym} -40 -700 0 0 {name=l11 sig_type=std_logic lab=lo_p}
N 20 -700 40 -700 {lab=vss}
C {devices/lab_pin.sym} 40 -700 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 -700 0 1 {name=MQ2[7:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 -730 220 -750 {lab=if_n}
C {devices/lab_pin.sym} 220 -750 0 1 {name=l13 sig_type=std_logic lab=if_n}
N 260 -700 280 -700 {lab=lo_n}
C {devices/lab_pin.sym} 280 -700 0 1 {name=l14 sig_type=std_logic lab=lo_n}
N 220 -700 200 -700 {lab=vss}
C {devices/lab_pin.sym} 200 -700 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=MQ3[7:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -730 420 -750 {lab=if_n}
C {devices/lab_pin.sym} 420 -750 0 1 {name=l16 sig_type=std_logic lab=if_n}
N 380 -700 360 -700 {lab=lo_p}
C {devices/lab_pin.sym} 360 -700 0 0 {name=l17 sig_type=std_logic lab=lo_p}
N 420 -700 440 -700 {lab=vss}
C {devices/lab_pin.sym} 440 -700 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 -700 0 1 {name=MQ4[7:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -730 620 -750 {lab=if_p}
C {devices/lab_pin.sym} 620 -750 0 1 {name=l19 sig_type=std_logic lab=if_p}
N 660 -700 680 -700 {lab=lo_n}
C {devices/lab_pin.sym} 680 -700 0 1 {name=l20 sig_type=std_logic lab=lo_n}
N 620 -700 600 -700 {lab=vss}
C {devices/lab_pin.sym} 600 -700 0 0 {name=l21 sig_type=std_logic lab=vss}
T {4 um fingers, two to a unit of the common-centroid array} -240 -760 0 0 0.25 0.25 {}
N 20 -670 20 -640 {lab=x_p}
N 20 -640 120 -640 {lab=x_p}
N 220 -670 220 -640 {lab=x_p}
N 220 -640 120 -640 {lab=x_p}
N 120 -640 120 -590 {lab=x_p}
C {devices/lab_pin.sym} 220 -640 0 1 {name=l22 sig_type=std_logic lab=x_p}
N 420 -670 420 -640 {lab=x_n}
N 420 -640 520 -640 {lab=x_n}
N 620 -670 620 -640 {lab=x_n}
N 620 -640 520 -640 {lab=x_n}
N 520 -640 520 -590 {lab=x_n}
C {devices/lab_pin.sym} 620 -640 0 1 {name=l23 sig_type=std_logic lab=x_n}
C {sky130_fd_pr/nfet_01v8.sym} 900 -700 0 0 {name=MQD[7:0] W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 -730 940 -730 {lab=vss}
C {devices/lab_pin.sym} 940 -730 0 1 {name=l24 sig_type=std_logic lab=vss}
N 880 -700 860 -700 {lab=vss}
C {devices/lab_pin.sym} 860 -700 0 0 {name=l25 sig_type=std_logic lab=vss}
N 920 -670 940 -670 {lab=vss}
C {devices/lab_pin.sym} 940 -670 0 1 {name=l26 sig_type=std_logic lab=vss}
N 920 -700 940 -700 {lab=vss}
C {devices/lab_pin.sym} 940 -700 0 1 {name=l27 sig_type=std_logic lab=vss}
T {dummies at the array ends, tied off} 960 -710 0 0 0.25 0.25 {}
T {0.15 um devices are single fingers as drawn, since the models scale the corner threshold shift by instance width} 960 -780 0 0 0.25 0.25 {}
T {rf pair} -260 -600 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -560 0 0 {name=MRFP[15:0] W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 -560 0 1 {name=MRFN[15:0] W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 -560 140 -560 {lab=vss}
C {devices/lab_pin.sym} 140 -560 0 1 {name=l28 sig_type=std_logic lab=vss}
N 520 -560 500 -560 {lab=vss}
C {devices/lab_pin.sym} 500 -560 0 0 {name=l29 sig_type=std_logic lab=vss}
T {sixteen 3 um fingers, light load on lna_out} 140 -600 0 0 0.25 0.25 {}
T {gate held at vb} 580 -600 0 0 0.25 0.25 {}
N 80 -560 -40 -560 {lab=g_p}
N -40 -560 -120 -560 {lab=g_p}
C {devices/lab_pin.sym} -120 -560 0 0 {name=l30 sig_type=std_logic lab=g_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -530 0 0 {name=CC model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
N -120 -500 -120 -480 {lab=rf}
C {devices/lab_pin.sym} -120 -480 0 1 {name=l31 sig_type=std_logic lab=rf}
T {0.65 pF, ten times the pair gate} -300 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -40 -610 0 0 {name=RGP L=9.42 model=res_high_po_0p35 spiceprefix=X mult=1}
N -40 -580 -40 -560 {lab=g_p}
N -40 -640 -40 -660 {lab=vb}
C {devices/lab_pin.sym} -40 -660 0 1 {name=l32 sig_type=std_logic lab=vb}
N -60 -610 -80 -610 {lab=vss}
C {devices/lab_pin.sym} -80 -610 0 0 {name=l33 sig_type=std_logic lab=vss}
T {10 kohm} -20 -650 0 0 0.25 0.25 {}
N 560 -560 680 -560 {lab=g_n}
N 680 -560 760 -560 {lab=g_n}
C {devices/lab_pin.sym} 760 -560 0 1 {name=l34 sig_type=std_logic lab=g_n}
C {sky130_fd_pr/res_high_po_0p35.sym} 680 -610 0 0 {name=RGN L=9.42 model=res_high_po_0p35 spiceprefix=X mult=1}
N 680 -580 680 -560 {lab=g_n}
N 680 -640 680 -660 {lab=vb}
C {devices/lab_pin.sym} 680 -660 0 1 {name=l35 sig_type=std_logic lab=vb}
N 660 -610 640 -610 {lab=vss}
C {devices/lab_pin.sym} 640 -610 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -530 0 0 {name=CGN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 760 -500 760 -480 {lab=vss}
C {devices/lab_pin.sym} 760 -480 0 1 {name=l37 sig_type=std_logic lab=vss}
T {1.8 pF, rf ground and 9 MHz bias filter} 800 -540 0 0 0.25 0.25 {}
N 120 -530 120 -480 {lab=tail}
N 120 -480 320 -480 {lab=tail}
N 520 -530 520 -480 {lab=tail}
N 520 -480 320 -480 {lab=tail}
N 320 -480 320 -430 {lab=tail}
C {devices/lab_pin.sym} 120 -480 0 0 {name=l38 sig_type=std_logic lab=tail}
N 520 -480 600 -480 {lab=tail}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -450 0 0 {name=CT model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 600 -420 600 -400 {lab=vss}
C {devices/lab_pin.sym} 600 -400 0 1 {name=l39 sig_type=std_logic lab=vss}
T {1.8 pF holds the tail at rf} 640 -460 0 0 0.25 0.25 {}
T {tail mirror and bias} -260 -340 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MTAIL[11:0] W=32 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -370 320 -350 {lab=vss}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l40 sig_type=std_logic lab=vss}
N 320 -400 340 -400 {lab=vss}
C {devices/lab_pin.sym} 340 -400 0 1 {name=l41 sig_type=std_logic lab=vss}
N 280 -400 260 -400 {lab=ib}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l42 sig_type=std_logic lab=ib}
T {twelve units of mref, 1.2 mA} 340 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -400 0 0 {name=MC[2:0] W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=MREF W=32 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 -430 -180 -460 {lab=ib}
N -180 -460 -100 -460 {lab=ib}
C {devices/lab_pin.sym} -100 -460 0 1 {name=l43 sig_type=std_logic lab=ib}
N -180 -370 -180 -330 {lab=ref_d}
N -180 -370 -140 -370 {lab=ref_d}
C {devices/lab_pin.sym} -140 -370 0 1 {name=l44 sig_type=std_logic lab=ref_d}
N -220 -300 -260 -300 {lab=ib}
N -260 -300 -260 -460 {lab=ib}
N -260 -460 -180 -460 {lab=ib}
N -180 -400 -160 -400 {lab=vss}
C {devices/lab_pin.sym} -160 -400 0 1 {name=l45 sig_type=std_logic lab=vss}
N -180 -300 -160 -300 {lab=vss}
C {devices/lab_pin.sym} -160 -300 0 1 {name=l46 sig_type=std_logic lab=vss}
N -180 -270 -180 -250 {lab=vss}
C {devices/lab_pin.sym} -180 -250 0 1 {name=l47 sig_type=std_logic lab=vss}
N -220 -400 -240 -400 {lab=vb}
C {devices/lab_pin.sym} -240 -400 0 0 {name=l48 sig_type=std_logic lab=vb}
T {rf pair replica, three of its fingers} -160 -410 0 0 0.25 0.25 {}
T {tail unit, its drain at the tail voltage} -160 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -300 0 0 {name=MD W=32 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -480 -270 -480 -250 {lab=vss}
C {devices/lab_pin.sym} -480 -250 0 1 {name=l49 sig_type=std_logic lab=vss}
N -480 -300 -460 -300 {lab=vss}
C {devices/lab_pin.sym} -460 -300 0 1 {name=l50 sig_type=std_logic lab=vss}
N -520 -300 -520 -340 {lab=vt}
N -520 -340 -480 -340 {lab=vt}
N -480 -330 -480 -340 {lab=vt}
C {devices/lab_pin.sym} -520 -340 0 0 {name=l51 sig_type=std_logic lab=vt}
C {sky130_fd_pr/res_high_po_0p35.sym} -480 -400 0 0 {name=RX L=26.52 model=res_high_po_0p35 spiceprefix=X mult=1}
N -480 -370 -480 -340 {lab=vt}
N -500 -400 -520 -400 {lab=vss}
C {devices/lab_pin.sym} -520 -400 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -480 -520 0 0 {name=RS L=6.78 model=res_high_po_0p35 spiceprefix=X mult=1}
N -480 -430 -480 -460 {lab=vb}
N -480 -460 -480 -490 {lab=vb}
N -480 -460 -400 -460 {lab=vb}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -430 0 0 {name=CVB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N -400 -400 -400 -380 {lab=vss}
C {devices/lab_pin.sym} -400 -380 0 1 {name=l53 sig_type=std_logic lab=vss}
N -400 -460 -360 -460 {lab=vb}
C {devices/lab_pin.sym} -360 -460 0 1 {name=l54 sig_type=std_logic lab=vb}
N -500 -520 -520 -520 {lab=vss}
C {devices/lab_pin.sym} -520 -520 0 0 {name=l55 sig_type=std_logic lab=vss}
T {vb sits four fifths of the way} -700 -410 0 0 0.25 0.25 {}
T {from vt to the lo common mode} -700 -390 0 0 0.25 0.25 {}
N -480 -550 -480 -580 {lab=locm}
C {sky130_fd_pr/res_high_po_0p35.sym} -560 -650 0 0 {name=RAVP L=8.98 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 -650 0 0 {name=RAVN L=8.98 model=res_high_po_0p35 spiceprefix=X mult=1}
N -560 -620 -560 -580 {lab=locm}
N -560 -580 -480 -580 {lab=locm}
N -400 -620 -400 -580 {lab=locm}
N -400 -580 -480 -580 {lab=locm}
N -400 -580 -320 -580 {lab=locm}
C {devices/lab_pin.sym} -560 -580 0 0 {name=l56 sig_type=std_logic lab=locm}
C {sky130_fd_pr/cap_mim_m3_1.sym} -320 -550 0 0 {name=CCM model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N -320 -520 -320 -500 {lab=vss}
C {devices/lab_pin.sym} -320 -500 0 1 {name=l57 sig_type=std_logic lab=vss}
N -560 -680 -560 -700 {lab=lo_p}
C {devices/lab_pin.sym} -560 -700 0 1 {name=l58 sig_type=std_logic lab=lo_p}
N -400 -680 -400 -700 {lab=lo_n}
C {devices/lab_pin.sym} -400 -700 0 1 {name=l59 sig_type=std_logic lab=lo_n}
N -580 -650 -600 -650 {lab=vss}
C {devices/lab_pin.sym} -600 -650 0 0 {name=l60 sig_type=std_logic lab=vss}
N -420 -650 -440 -650 {lab=vss}
C {devices/lab_pin.sym} -440 -650 0 0 {name=l61 sig_type=std_logic lab=vss}
T {lo common mode, the quad gates} -700 -720 0 0 0.25 0.25 {}
