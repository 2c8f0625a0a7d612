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
C {iopin.sym} -1500 -780 0 0 {name=p4 lab=rf}
C {lab_pin.sym} -1500 -780 0 1 {name=p5 sig_type=std_logic lab=rf}
C {iopin.sym} -1500 -720 0 0 {name=p6 lab=lo_p}
C {lab_pin.sym} -1500 -720 0 1 {name=p7 sig_type=std_logic lab=lo_p}
C {iopin.sym} -1500 -660 0 0 {name=p8 lab=lo_n}
C {lab_pin.sym} -1500 -660 0 1 {name=p9 sig_type=std_logic lab=lo_n}
C {iopin.sym} -1500 -600 0 0 {name=p10 lab=if_p}
C {lab_pin.sym} -1500 -600 0 1 {name=p11 sig_type=std_logic lab=if_p}
C {iopin.sym} -1500 -540 0 0 {name=p12 lab=if_n}
C {lab_pin.sym} -1500 -540 0 1 {name=p13 sig_type=std_logic lab=if_n}
C {iopin.sym} -1500 -480 0 0 {name=p14 lab=ib}
C {lab_pin.sym} -1500 -480 0 1 {name=p15 sig_type=std_logic lab=ib}
T {if loads} -760 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -760 -960 0 0 {name=R1 W=2.85 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -760 -990 0 1 {name=p16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -760 -930 0 1 {name=p17 sig_type=std_logic lab=if_p}
C {lab_pin.sym} -780 -960 0 0 {name=p18 sig_type=std_logic lab=vss}
T {two in parallel make 410 ohm, under 0.4 V drop at ss 85 C} -820 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -560 -960 0 0 {name=R2 W=2.85 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -560 -990 0 1 {name=p19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -560 -930 0 1 {name=p20 sig_type=std_logic lab=if_p}
C {lab_pin.sym} -580 -960 0 0 {name=p21 sig_type=std_logic lab=vss}
T {two in parallel make 410 ohm, under 0.4 V drop at ss 85 C} -620 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 -960 0 0 {name=R3 W=2.85 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 -990 0 1 {name=p22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -930 0 1 {name=p23 sig_type=std_logic lab=if_n}
C {lab_pin.sym} 540 -960 0 0 {name=p24 sig_type=std_logic lab=vss}
T {two in parallel make 410 ohm, under 0.4 V drop at ss 85 C} 500 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 -960 0 0 {name=R4 W=2.85 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 -990 0 1 {name=p25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -930 0 1 {name=p26 sig_type=std_logic lab=if_n}
C {lab_pin.sym} 740 -960 0 0 {name=p27 sig_type=std_logic lab=vss}
T {two in parallel make 410 ohm, under 0.4 V drop at ss 85 C} 700 -900 0 0 0.2 0.2 {}
T {switching quad} -1060 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -680 0 0 {name=M1 W=30 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -710 0 1 {name=p28 sig_type=std_logic lab=if_p}
C {lab_pin.sym} -620 -680 0 0 {name=p29 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} -580 -650 0 1 {name=p30 sig_type=std_logic lab=x_p}
C {lab_pin.sym} -580 -680 0 1 {name=p31 sig_type=std_logic lab=vss}
T {wide for low vgs at the lo crossing} -660 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -680 0 0 {name=M2 W=30 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -710 0 1 {name=p32 sig_type=std_logic lab=if_n}
C {lab_pin.sym} -320 -680 0 0 {name=p33 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} -280 -650 0 1 {name=p34 sig_type=std_logic lab=x_p}
C {lab_pin.sym} -280 -680 0 1 {name=p35 sig_type=std_logic lab=vss}
T {same unit as M1} -360 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -680 0 0 {name=M3 W=30 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -710 0 1 {name=p36 sig_type=std_logic lab=if_n}
C {lab_pin.sym} 280 -680 0 0 {name=p37 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 320 -650 0 1 {name=p38 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 320 -680 0 1 {name=p39 sig_type=std_logic lab=vss}
T {same unit as M1} 240 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -680 0 0 {name=M4 W=30 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -710 0 1 {name=p40 sig_type=std_logic lab=if_p}
C {lab_pin.sym} 580 -680 0 0 {name=p41 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 620 -650 0 1 {name=p42 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 620 -680 0 1 {name=p43 sig_type=std_logic lab=vss}
T {same unit as M1} 540 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -680 0 0 {name=M5 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -710 0 1 {name=p44 sig_type=std_logic lab=vss}
C {lab_pin.sym} -920 -680 0 0 {name=p45 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 -650 0 1 {name=p46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 -680 0 1 {name=p47 sig_type=std_logic lab=vss}
T {array end dummy, one quad finger} -960 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -680 0 0 {name=M6 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -710 0 1 {name=p48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -680 0 0 {name=p49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -650 0 1 {name=p50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -680 0 1 {name=p51 sig_type=std_logic lab=vss}
T {array end dummy, one quad finger} 840 -630 0 0 0.2 0.2 {}
T {rf pair} -560 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -450 -380 0 0 {name=M7 W=48 L=0.15 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -430 -410 0 1 {name=p52 sig_type=std_logic lab=x_p}
C {lab_pin.sym} -470 -380 0 0 {name=p53 sig_type=std_logic lab=g_p}
C {lab_pin.sym} -430 -350 0 1 {name=p54 sig_type=std_logic lab=tail}
C {lab_pin.sym} -430 -380 0 1 {name=p55 sig_type=std_logic lab=vss}
T {9.6 mS at 0.8 mA, 3 um fingers, small gate on the lna tank} -510 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -380 0 0 {name=M8 W=48 L=0.15 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -410 0 1 {name=p56 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 430 -380 0 0 {name=p57 sig_type=std_logic lab=ib}
C {lab_pin.sym} 470 -350 0 1 {name=p58 sig_type=std_logic lab=tail}
C {lab_pin.sym} 470 -380 0 1 {name=p59 sig_type=std_logic lab=vss}
T {same as M7, gate held at the bias} 390 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -380 0 0 {name=C1 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} -1000 -410 0 1 {name=p60 sig_type=std_logic lab=g_p}
C {lab_pin.sym} -1000 -350 0 1 {name=p61 sig_type=std_logic lab=rf}
T {0.65 pF, over ten times the pair's gate} -1060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -800 -380 0 0 {name=R5 W=0.35 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -800 -410 0 1 {name=p62 sig_type=std_logic lab=ib}
C {lab_pin.sym} -800 -350 0 1 {name=p63 sig_type=std_logic lab=g_p}
C {lab_pin.sym} -820 -380 0 0 {name=p64 sig_type=std_logic lab=vss}
T {10 kohm, light load on the lna tank} -860 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -380 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -410 0 1 {name=p65 sig_type=std_logic lab=ib}
C {lab_pin.sym} 800 -350 0 1 {name=p66 sig_type=std_logic lab=vss}
T {0.29 pF, charged by ib in 3 ns} 740 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 1 {name=p67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 -70 0 1 {name=p68 sig_type=std_logic lab=vss}
T {1.8 pF, 22 ohm at 4 GHz holds the tail still} 240 -40 0 0 0.2 0.2 {}
T {tail mirror and bias replica} -160 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M9 W=128 L=0.15 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p69 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -100 0 0 {name=p70 sig_type=std_logic lab=tail_g}
C {lab_pin.sym} 20 -70 0 1 {name=p71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=p72 sig_type=std_logic lab=vss}
T {sixteen units of M11, 1.6 mA} -60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -380 0 0 {name=M10 W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 -410 0 1 {name=p73 sig_type=std_logic lab=tail_g}
C {lab_pin.sym} 1130 -380 0 0 {name=p74 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1170 -350 0 1 {name=p75 sig_type=std_logic lab=rep_s}
C {lab_pin.sym} 1170 -380 0 1 {name=p76 sig_type=std_logic lab=vss}
T {M7 over 8 at 100 uA} 1090 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -100 0 0 {name=M11 W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 -130 0 1 {name=p77 sig_type=std_logic lab=rep_s}
C {lab_pin.sym} 1130 -100 0 0 {name=p78 sig_type=std_logic lab=tail_g}
C {lab_pin.sym} 1170 -70 0 1 {name=p79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 -100 0 1 {name=p80 sig_type=std_logic lab=vss}
T {tail unit, 4 um fingers} 1090 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -240 0 0 {name=R6 W=0.35 L=1.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -270 0 1 {name=p81 sig_type=std_logic lab=ib}
C {lab_pin.sym} 900 -210 0 1 {name=p82 sig_type=std_logic lab=tail_g}
C {lab_pin.sym} 880 -240 0 0 {name=p83 sig_type=std_logic lab=vss}
T {2.4 kohm sets the tail node near 0.22 V} 840 -160 0 0 0.2 0.2 {}
T {wire loads, estimated from the route} -1060 100 0 0 0.3 0.3 {}
C {capa.sym} -1000 220 0 0 {name=C3 m=1 value=20f}
C {lab_pin.sym} -1000 190 0 1 {name=p84 sig_type=std_logic lab=rf}
C {lab_pin.sym} -1000 250 0 1 {name=p85 sig_type=std_logic lab=vss}
T {lna output route} -1060 270 0 0 0.2 0.2 {}
C {capa.sym} -740 220 0 0 {name=C4 m=1 value=10f}
C {lab_pin.sym} -740 190 0 1 {name=p86 sig_type=std_logic lab=g_p}
C {lab_pin.sym} -740 250 0 1 {name=p87 sig_type=std_logic lab=vss}
T {gate stub} -800 270 0 0 0.2 0.2 {}
C {capa.sym} -480 220 0 0 {name=C5 m=1 value=10f}
C {lab_pin.sym} -480 190 0 1 {name=p88 sig_type=std_logic lab=x_p}
C {lab_pin.sym} -480 250 0 1 {name=p89 sig_type=std_logic lab=vss}
T {quad source strap} -540 270 0 0 0.2 0.2 {}
C {capa.sym} -220 220 0 0 {name=C6 m=1 value=10f}
C {lab_pin.sym} -220 190 0 1 {name=p90 sig_type=std_logic lab=x_n}
C {lab_pin.sym} -220 250 0 1 {name=p91 sig_type=std_logic lab=vss}
T {quad source strap} -280 270 0 0 0.2 0.2 {}
C {capa.sym} 40 220 0 0 {name=C7 m=1 value=10f}
C {lab_pin.sym} 40 190 0 1 {name=p92 sig_type=std_logic lab=tail}
C {lab_pin.sym} 40 250 0 1 {name=p93 sig_type=std_logic lab=vss}
T {tail strap} -20 270 0 0 0.2 0.2 {}
C {capa.sym} 300 220 0 0 {name=C8 m=1 value=10f}
C {lab_pin.sym} 300 190 0 1 {name=p94 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 300 250 0 1 {name=p95 sig_type=std_logic lab=vss}
T {gate strap, two quad gates} 240 270 0 0 0.2 0.2 {}
C {capa.sym} 560 220 0 0 {name=C9 m=1 value=10f}
C {lab_pin.sym} 560 190 0 1 {name=p96 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 560 250 0 1 {name=p97 sig_type=std_logic lab=vss}
T {gate strap, two quad gates} 500 270 0 0 0.2 0.2 {}
