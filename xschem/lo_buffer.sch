v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1500 -900 0 0 {name=p0 lab=vdd}
C {lab_pin.sym} -1500 -900 0 1 {name=p1 sig_type=std_logic lab=vdd}
C {iopin.sym} -1500 -840 0 0 {name=p2 lab=vss}
C {lab_pin.sym} -1500 -840 0 1 {name=p3 sig_type=std_logic lab=vss}
C {iopin.sym} -1500 -780 0 0 {name=p4 lab=in_p}
C {lab_pin.sym} -1500 -780 0 1 {name=p5 sig_type=std_logic lab=in_p}
C {iopin.sym} -1500 -720 0 0 {name=p6 lab=in_n}
C {lab_pin.sym} -1500 -720 0 1 {name=p7 sig_type=std_logic lab=in_n}
C {iopin.sym} -1500 -660 0 0 {name=p8 lab=out_p}
C {lab_pin.sym} -1500 -660 0 1 {name=p9 sig_type=std_logic lab=out_p}
C {iopin.sym} -1500 -600 0 0 {name=p10 lab=out_n}
C {lab_pin.sym} -1500 -600 0 1 {name=p11 sig_type=std_logic lab=out_n}
C {iopin.sym} -1500 -540 0 0 {name=p12 lab=ib}
C {lab_pin.sym} -1500 -540 0 1 {name=p13 sig_type=std_logic lab=ib}
T {loads} -360 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -300 -960 0 0 {name=R1 W=5.73 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -990 0 1 {name=p14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 -930 0 1 {name=p15 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -320 -960 0 0 {name=p16 sig_type=std_logic lab=vss}
T {214 ohm, 0.28 V drop, sized for ss 85 C headroom} -360 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -960 0 0 {name=R2 W=5.73 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -990 0 1 {name=p17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -930 0 1 {name=p18 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 280 -960 0 0 {name=p19 sig_type=std_logic lab=vss}
T {same as R1} 240 -900 0 0 0.2 0.2 {}
T {pair} -560 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -450 -680 0 0 {name=M1 W=24 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -430 -710 0 1 {name=p20 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -470 -680 0 0 {name=p21 sig_type=std_logic lab=g_p}
C {lab_pin.sym} -430 -650 0 1 {name=p22 sig_type=std_logic lab=tail}
C {lab_pin.sym} -430 -680 0 1 {name=p23 sig_type=std_logic lab=vss}
T {switches 2.5 mA on 0.3 V a side, small drain} -510 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -680 0 0 {name=M2 W=24 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -710 0 1 {name=p24 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 430 -680 0 0 {name=p25 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 470 -650 0 1 {name=p26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 470 -680 0 1 {name=p27 sig_type=std_logic lab=vss}
T {same as M1} 390 -630 0 0 0.2 0.2 {}
T {tail mirror} -160 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M3 W=150 L=0.25 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=p28 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -400 0 0 {name=p29 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -370 0 1 {name=p30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=p31 sig_type=std_logic lab=vss}
T {25 units of M4, 2.5 mA} -60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=M4 W=6 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=p32 sig_type=std_logic lab=ref_d}
C {lab_pin.sym} 680 -400 0 0 {name=p33 sig_type=std_logic lab=ib}
C {lab_pin.sym} 720 -370 0 1 {name=p34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -400 0 1 {name=p35 sig_type=std_logic lab=vss}
T {mirror unit at 100 uA} 640 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -680 0 0 {name=R3 W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -710 0 1 {name=p36 sig_type=std_logic lab=ib}
C {lab_pin.sym} 700 -650 0 1 {name=p37 sig_type=std_logic lab=ref_d}
C {lab_pin.sym} 680 -680 0 0 {name=p38 sig_type=std_logic lab=vss}
T {5 kohm, drain of M4 near the tail node} 640 -600 0 0 0.2 0.2 {}
T {ac coupling and 50 ohm termination} -1100 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1050 -200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -1050 -230 0 1 {name=p39 sig_type=std_logic lab=g_p}
C {lab_pin.sym} -1050 -170 0 1 {name=p40 sig_type=std_logic lab=in_p}
T {1.8 pF, two make 15 ohm at 2.9 GHz} -1110 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -200 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -900 -230 0 1 {name=p41 sig_type=std_logic lab=g_p}
C {lab_pin.sym} -900 -170 0 1 {name=p42 sig_type=std_logic lab=in_p}
T {1.8 pF, two make 15 ohm at 2.9 GHz} -960 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -200 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -500 -230 0 1 {name=p43 sig_type=std_logic lab=g_n}
C {lab_pin.sym} -500 -170 0 1 {name=p44 sig_type=std_logic lab=in_n}
T {1.8 pF, two make 15 ohm at 2.9 GHz} -560 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -350 -200 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -350 -230 0 1 {name=p45 sig_type=std_logic lab=g_n}
C {lab_pin.sym} -350 -170 0 1 {name=p46 sig_type=std_logic lab=in_n}
T {1.8 pF, two make 15 ohm at 2.9 GHz} -410 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1050 100 0 0 {name=R4 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1050 70 0 1 {name=p47 sig_type=std_logic lab=g_p}
C {lab_pin.sym} -1050 130 0 1 {name=p48 sig_type=std_logic lab=vb}
C {lab_pin.sym} -1070 100 0 0 {name=p49 sig_type=std_logic lab=vss}
T {200 ohm, four make 50 ohm} -1110 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -900 100 0 0 {name=R5 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -900 70 0 1 {name=p50 sig_type=std_logic lab=g_p}
C {lab_pin.sym} -900 130 0 1 {name=p51 sig_type=std_logic lab=vb}
C {lab_pin.sym} -920 100 0 0 {name=p52 sig_type=std_logic lab=vss}
T {200 ohm, four make 50 ohm} -960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -750 100 0 0 {name=R6 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -750 70 0 1 {name=p53 sig_type=std_logic lab=g_p}
C {lab_pin.sym} -750 130 0 1 {name=p54 sig_type=std_logic lab=vb}
C {lab_pin.sym} -770 100 0 0 {name=p55 sig_type=std_logic lab=vss}
T {200 ohm, four make 50 ohm} -810 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 100 0 0 {name=R7 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -600 70 0 1 {name=p56 sig_type=std_logic lab=g_p}
C {lab_pin.sym} -600 130 0 1 {name=p57 sig_type=std_logic lab=vb}
C {lab_pin.sym} -620 100 0 0 {name=p58 sig_type=std_logic lab=vss}
T {200 ohm, four make 50 ohm} -660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -350 100 0 0 {name=R8 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -350 70 0 1 {name=p59 sig_type=std_logic lab=g_n}
C {lab_pin.sym} -350 130 0 1 {name=p60 sig_type=std_logic lab=vb}
C {lab_pin.sym} -370 100 0 0 {name=p61 sig_type=std_logic lab=vss}
T {200 ohm, four make 50 ohm} -410 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 100 0 0 {name=R9 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 70 0 1 {name=p62 sig_type=std_logic lab=g_n}
C {lab_pin.sym} -200 130 0 1 {name=p63 sig_type=std_logic lab=vb}
C {lab_pin.sym} -220 100 0 0 {name=p64 sig_type=std_logic lab=vss}
T {200 ohm, four make 50 ohm} -260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -50 100 0 0 {name=R10 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -50 70 0 1 {name=p65 sig_type=std_logic lab=g_n}
C {lab_pin.sym} -50 130 0 1 {name=p66 sig_type=std_logic lab=vb}
C {lab_pin.sym} -70 100 0 0 {name=p67 sig_type=std_logic lab=vss}
T {200 ohm, four make 50 ohm} -110 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 100 0 0 {name=R11 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 70 0 1 {name=p68 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 100 130 0 1 {name=p69 sig_type=std_logic lab=vb}
C {lab_pin.sym} 80 100 0 0 {name=p70 sig_type=std_logic lab=vss}
T {200 ohm, four make 50 ohm} 40 180 0 0 0.2 0.2 {}
T {input bias} 300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=R12 W=0.69 L=5.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -230 0 1 {name=p71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -170 0 1 {name=p72 sig_type=std_logic lab=vb}
C {lab_pin.sym} 380 -200 0 0 {name=p73 sig_type=std_logic lab=vss}
T {2.6 kohm, 0.15 mA in the divider} 340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=R13 W=0.69 L=19.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 70 0 1 {name=p74 sig_type=std_logic lab=vb}
C {lab_pin.sym} 400 130 0 1 {name=p75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=p76 sig_type=std_logic lab=vss}
T {9.2 kohm, vb near vdd - 0.4 V} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=C5 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 1 {name=p77 sig_type=std_logic lab=vb}
C {lab_pin.sym} 700 -170 0 1 {name=p78 sig_type=std_logic lab=vss}
T {0.5 pF, common mode only} 640 -140 0 0 0.2 0.2 {}
T {wire loads, estimated from the route} -1060 400 0 0 0.3 0.3 {}
C {capa.sym} -1000 520 0 0 {name=C6 m=1 value=20f}
C {lab_pin.sym} -1000 490 0 1 {name=p79 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -1000 550 0 1 {name=p80 sig_type=std_logic lab=vss}
T {pad route} -1060 570 0 0 0.2 0.2 {}
C {capa.sym} -740 520 0 0 {name=C7 m=1 value=20f}
C {lab_pin.sym} -740 490 0 1 {name=p81 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -740 550 0 1 {name=p82 sig_type=std_logic lab=vss}
T {pad route} -800 570 0 0 0.2 0.2 {}
C {capa.sym} -480 520 0 0 {name=C8 m=1 value=10f}
C {lab_pin.sym} -480 490 0 1 {name=p83 sig_type=std_logic lab=g_p}
C {lab_pin.sym} -480 550 0 1 {name=p84 sig_type=std_logic lab=vss}
T {gate stub} -540 570 0 0 0.2 0.2 {}
C {capa.sym} -220 520 0 0 {name=C9 m=1 value=10f}
C {lab_pin.sym} -220 490 0 1 {name=p85 sig_type=std_logic lab=g_n}
C {lab_pin.sym} -220 550 0 1 {name=p86 sig_type=std_logic lab=vss}
T {gate stub} -280 570 0 0 0.2 0.2 {}
C {capa.sym} 40 520 0 0 {name=C10 m=1 value=10f}
C {lab_pin.sym} 40 490 0 1 {name=p87 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 40 550 0 1 {name=p88 sig_type=std_logic lab=vss}
T {route to the quad} -20 570 0 0 0.2 0.2 {}
C {capa.sym} 300 520 0 0 {name=C11 m=1 value=10f}
C {lab_pin.sym} 300 490 0 1 {name=p89 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 300 550 0 1 {name=p90 sig_type=std_logic lab=vss}
T {route to the quad} 240 570 0 0 0.2 0.2 {}
C {capa.sym} 560 520 0 0 {name=C12 m=1 value=10f}
C {lab_pin.sym} 560 490 0 1 {name=p91 sig_type=std_logic lab=tail}
C {lab_pin.sym} 560 550 0 1 {name=p92 sig_type=std_logic lab=vss}
T {tail strap} 500 570 0 0 0.2 0.2 {}
