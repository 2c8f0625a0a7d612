v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {constant-gm core, K = 4} 120 -140 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 -30 260 -30 {lab=vn1}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l1 sig_type=std_logic lab=vn1}
N 180 0 140 0 {lab=vgn}
C {devices/lab_pin.sym} 140 0 0 0 {name=l2 sig_type=std_logic lab=vgn}
N 220 30 260 30 {lab=vss}
C {devices/lab_pin.sym} 260 30 0 1 {name=l3 sig_type=std_logic lab=vss}
N 220 0 260 0 {lab=vss}
C {devices/lab_pin.sym} 260 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {unit device, four 10/1 fingers, 40 um2 for threshold matching} 340 -8 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MK1
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 640 -30 680 -30 {lab=vgn}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l5 sig_type=std_logic lab=vgn}
N 600 0 560 0 {lab=vgn}
C {devices/lab_pin.sym} 560 0 0 0 {name=l6 sig_type=std_logic lab=vgn}
N 640 30 680 30 {lab=vn1}
C {devices/lab_pin.sym} 680 30 0 1 {name=l7 sig_type=std_logic lab=vn1}
N 640 0 680 0 {lab=vss}
C {devices/lab_pin.sym} 680 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {self-cascode, 16/1 holds m1 in triode and sets the current's corner spread} 760 -8 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=M2A
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 110 260 110 {lab=vn2a}
C {devices/lab_pin.sym} 260 110 0 1 {name=l9 sig_type=std_logic lab=vn2a}
N 180 140 140 140 {lab=vgn}
C {devices/lab_pin.sym} 140 140 0 0 {name=l10 sig_type=std_logic lab=vgn}
N 220 170 260 170 {lab=vrs}
C {devices/lab_pin.sym} 260 170 0 1 {name=l11 sig_type=std_logic lab=vrs}
N 220 140 260 140 {lab=vss}
C {devices/lab_pin.sym} 260 140 0 1 {name=l12 sig_type=std_logic lab=vss}
T {k = 4 side, four units of the 40/1 device} 340 132 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 140 0 0 {name=MK2A
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 640 110 680 110 {lab=vpg}
C {devices/lab_pin.sym} 680 110 0 1 {name=l13 sig_type=std_logic lab=vpg}
N 600 140 560 140 {lab=vgn}
C {devices/lab_pin.sym} 560 140 0 0 {name=l14 sig_type=std_logic lab=vgn}
N 640 170 680 170 {lab=vn2a}
C {devices/lab_pin.sym} 680 170 0 1 {name=l15 sig_type=std_logic lab=vn2a}
N 640 140 680 140 {lab=vss}
C {devices/lab_pin.sym} 680 140 0 1 {name=l16 sig_type=std_logic lab=vss}
T {self-cascode of m2, 16/1 as mk1} 760 132 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 280 0 0 {name=M2B
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 250 260 250 {lab=vn2b}
C {devices/lab_pin.sym} 260 250 0 1 {name=l17 sig_type=std_logic lab=vn2b}
N 180 280 140 280 {lab=vgn}
C {devices/lab_pin.sym} 140 280 0 0 {name=l18 sig_type=std_logic lab=vgn}
N 220 310 260 310 {lab=vrs}
C {devices/lab_pin.sym} 260 310 0 1 {name=l19 sig_type=std_logic lab=vrs}
N 220 280 260 280 {lab=vss}
C {devices/lab_pin.sym} 260 280 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 280 0 0 {name=MK2B
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 640 250 680 250 {lab=vpg}
C {devices/lab_pin.sym} 680 250 0 1 {name=l21 sig_type=std_logic lab=vpg}
N 600 280 560 280 {lab=vgn}
C {devices/lab_pin.sym} 560 280 0 0 {name=l22 sig_type=std_logic lab=vgn}
N 640 310 680 310 {lab=vn2b}
C {devices/lab_pin.sym} 680 310 0 1 {name=l23 sig_type=std_logic lab=vn2b}
N 640 280 680 280 {lab=vss}
C {devices/lab_pin.sym} 680 280 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=M2C
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 390 260 390 {lab=vn2c}
C {devices/lab_pin.sym} 260 390 0 1 {name=l25 sig_type=std_logic lab=vn2c}
N 180 420 140 420 {lab=vgn}
C {devices/lab_pin.sym} 140 420 0 0 {name=l26 sig_type=std_logic lab=vgn}
N 220 450 260 450 {lab=vrs}
C {devices/lab_pin.sym} 260 450 0 1 {name=l27 sig_type=std_logic lab=vrs}
N 220 420 260 420 {lab=vss}
C {devices/lab_pin.sym} 260 420 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 420 0 0 {name=MK2C
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 640 390 680 390 {lab=vpg}
C {devices/lab_pin.sym} 680 390 0 1 {name=l29 sig_type=std_logic lab=vpg}
N 600 420 560 420 {lab=vgn}
C {devices/lab_pin.sym} 560 420 0 0 {name=l30 sig_type=std_logic lab=vgn}
N 640 450 680 450 {lab=vn2c}
C {devices/lab_pin.sym} 680 450 0 1 {name=l31 sig_type=std_logic lab=vn2c}
N 640 420 680 420 {lab=vss}
C {devices/lab_pin.sym} 680 420 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 560 0 0 {name=M2D
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 530 260 530 {lab=vn2d}
C {devices/lab_pin.sym} 260 530 0 1 {name=l33 sig_type=std_logic lab=vn2d}
N 180 560 140 560 {lab=vgn}
C {devices/lab_pin.sym} 140 560 0 0 {name=l34 sig_type=std_logic lab=vgn}
N 220 590 260 590 {lab=vrs}
C {devices/lab_pin.sym} 260 590 0 1 {name=l35 sig_type=std_logic lab=vrs}
N 220 560 260 560 {lab=vss}
C {devices/lab_pin.sym} 260 560 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 560 0 0 {name=MK2D
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 640 530 680 530 {lab=vpg}
C {devices/lab_pin.sym} 680 530 0 1 {name=l37 sig_type=std_logic lab=vpg}
N 600 560 560 560 {lab=vgn}
C {devices/lab_pin.sym} 560 560 0 0 {name=l38 sig_type=std_logic lab=vgn}
N 640 590 680 590 {lab=vn2d}
C {devices/lab_pin.sym} 680 590 0 1 {name=l39 sig_type=std_logic lab=vn2d}
N 640 560 680 560 {lab=vss}
C {devices/lab_pin.sym} 680 560 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 700 0 0 {name=R1A
W=1.41
L=36.75
model=res_high_po
spiceprefix=X
mult=1}
N 200 670 240 670 {lab=vrs}
C {devices/lab_pin.sym} 240 670 0 1 {name=l41 sig_type=std_logic lab=vrs}
N 200 730 240 730 {lab=vss}
C {devices/lab_pin.sym} 240 730 0 1 {name=l42 sig_type=std_logic lab=vss}
N 180 700 140 700 {lab=vss}
C {devices/lab_pin.sym} 140 700 0 0 {name=l43 sig_type=std_logic lab=vss}
T {r1, eight units of the r2 size in parallel, so its mismatch stays under 0.2%} 340 692 0 0 0.25 0.25 {}
T {pmos mirrors} 960 -140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M3
W=128
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1060 30 1100 30 {lab=vp3}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l44 sig_type=std_logic lab=vp3}
N 1020 0 980 0 {lab=vpg}
C {devices/lab_pin.sym} 980 0 0 0 {name=l45 sig_type=std_logic lab=vpg}
N 1060 -30 1100 -30 {lab=vdd}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l46 sig_type=std_logic lab=vdd}
N 1060 0 1100 0 {lab=vdd}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {feeds m1, sixteen 8/1 units} 1180 -8 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=M3C
W=128
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1480 30 1520 30 {lab=vgn}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l48 sig_type=std_logic lab=vgn}
N 1440 0 1400 0 {lab=vpg}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l49 sig_type=std_logic lab=vpg}
N 1480 -30 1520 -30 {lab=vp3}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l50 sig_type=std_logic lab=vp3}
N 1480 0 1520 0 {lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {self-cascode of m3} 1600 -8 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 140 0 0 {name=M4
W=128
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1060 170 1100 170 {lab=vp4}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l52 sig_type=std_logic lab=vp4}
N 1020 140 980 140 {lab=vpg}
C {devices/lab_pin.sym} 980 140 0 0 {name=l53 sig_type=std_logic lab=vpg}
N 1060 110 1100 110 {lab=vdd}
C {devices/lab_pin.sym} 1100 110 0 1 {name=l54 sig_type=std_logic lab=vdd}
N 1060 140 1100 140 {lab=vdd}
C {devices/lab_pin.sym} 1100 140 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {mirror diode, sixteen 8/1 units under a self-cascode of sixteen: at this density vdd - vpg leaves mk2 in saturation at 1.62 V, 85 C and the low resistor corner} 1180 132 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 140 0 0 {name=M4C
W=128
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1480 170 1520 170 {lab=vpg}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l56 sig_type=std_logic lab=vpg}
N 1440 140 1400 140 {lab=vpg}
C {devices/lab_pin.sym} 1400 140 0 0 {name=l57 sig_type=std_logic lab=vpg}
N 1480 110 1520 110 {lab=vp4}
C {devices/lab_pin.sym} 1520 110 0 1 {name=l58 sig_type=std_logic lab=vp4}
N 1480 140 1520 140 {lab=vdd}
C {devices/lab_pin.sym} 1520 140 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {self-cascode of m4} 1600 132 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 280 0 0 {name=M5
W=128
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1060 310 1100 310 {lab=vp5}
C {devices/lab_pin.sym} 1100 310 0 1 {name=l60 sig_type=std_logic lab=vp5}
N 1020 280 980 280 {lab=vpg}
C {devices/lab_pin.sym} 980 280 0 0 {name=l61 sig_type=std_logic lab=vpg}
N 1060 250 1100 250 {lab=vdd}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l62 sig_type=std_logic lab=vdd}
N 1060 280 1100 280 {lab=vdd}
C {devices/lab_pin.sym} 1100 280 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {ib_lna source, all constant-gm, 1:1 with m4: a quarter ir-constant share made every corner's drift worse} 1180 272 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 280 0 0 {name=M5C
W=128
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1480 310 1520 310 {lab=ib_lna}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l64 sig_type=std_logic lab=ib_lna}
N 1440 280 1400 280 {lab=vpg}
C {devices/lab_pin.sym} 1400 280 0 0 {name=l65 sig_type=std_logic lab=vpg}
N 1480 250 1520 250 {lab=vp5}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l66 sig_type=std_logic lab=vp5}
N 1480 280 1520 280 {lab=vdd}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {self-cascode of m5} 1600 272 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 420 0 0 {name=M6
W=48
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1060 450 1100 450 {lab=vp6}
C {devices/lab_pin.sym} 1100 450 0 1 {name=l68 sig_type=std_logic lab=vp6}
N 1020 420 980 420 {lab=vpg}
C {devices/lab_pin.sym} 980 420 0 0 {name=l69 sig_type=std_logic lab=vpg}
N 1060 390 1100 390 {lab=vdd}
C {devices/lab_pin.sym} 1100 390 0 1 {name=l70 sig_type=std_logic lab=vdd}
N 1060 420 1100 420 {lab=vdd}
C {devices/lab_pin.sym} 1100 420 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {ib_mix constant-gm share, 6/16 of m4: the temperature slope that the rf pair's gm needs at its fixed length} 1180 412 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 420 0 0 {name=M6C
W=48
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1480 450 1520 450 {lab=ib_mix}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l72 sig_type=std_logic lab=ib_mix}
N 1440 420 1400 420 {lab=vpg}
C {devices/lab_pin.sym} 1400 420 0 0 {name=l73 sig_type=std_logic lab=vpg}
N 1480 390 1520 390 {lab=vp6}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l74 sig_type=std_logic lab=vp6}
N 1480 420 1520 420 {lab=vdd}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {self-cascode of m6} 1600 412 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 560 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1040 530 1080 530 {lab=vpg}
C {devices/lab_pin.sym} 1080 530 0 1 {name=l76 sig_type=std_logic lab=vpg}
N 1040 590 1080 590 {lab=vdd}
C {devices/lab_pin.sym} 1080 590 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {holds vpg to vdd} 1180 552 0 0 0.25 0.25 {}
T {ir-constant reference} 1800 -140 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=M7
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1900 30 1940 30 {lab=vp7}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l78 sig_type=std_logic lab=vp7}
N 1860 0 1820 0 {lab=vpg}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l79 sig_type=std_logic lab=vpg}
N 1900 -30 1940 -30 {lab=vdd}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l80 sig_type=std_logic lab=vdd}
N 1900 0 1940 0 {lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {bias of ma, 1/32 of m4} 2020 -8 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M7C
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2320 30 2360 30 {lab=vx}
C {devices/lab_pin.sym} 2360 30 0 1 {name=l82 sig_type=std_logic lab=vx}
N 2280 0 2240 0 {lab=vpg}
C {devices/lab_pin.sym} 2240 0 0 0 {name=l83 sig_type=std_logic lab=vpg}
N 2320 -30 2360 -30 {lab=vp7}
C {devices/lab_pin.sym} 2360 -30 0 1 {name=l84 sig_type=std_logic lab=vp7}
N 2320 0 2360 0 {lab=vdd}
C {devices/lab_pin.sym} 2360 0 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {self-cascode of m7} 2440 -8 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 140 0 0 {name=MA
W=0.84
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1900 110 1940 110 {lab=vx}
C {devices/lab_pin.sym} 1940 110 0 1 {name=l86 sig_type=std_logic lab=vx}
N 1860 140 1820 140 {lab=vr}
C {devices/lab_pin.sym} 1820 140 0 0 {name=l87 sig_type=std_logic lab=vr}
N 1900 170 1940 170 {lab=vss}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l88 sig_type=std_logic lab=vss}
N 1900 140 1940 140 {lab=vss}
C {devices/lab_pin.sym} 1940 140 0 1 {name=l89 sig_type=std_logic lab=vss}
T {vgs near its zero-tc point, four times the area of a 0.42/1.5 device at its density} 2020 132 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 140 0 0 {name=CX model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 2300 110 2340 110 {lab=vx}
C {devices/lab_pin.sym} 2340 110 0 1 {name=l90 sig_type=std_logic lab=vx}
N 2300 170 2340 170 {lab=vss}
C {devices/lab_pin.sym} 2340 170 0 1 {name=l91 sig_type=std_logic lab=vss}
T {dominant pole of the loop} 2440 132 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 280 0 0 {name=MC
W=8
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1900 250 1940 250 {lab=vpl}
C {devices/lab_pin.sym} 1940 250 0 1 {name=l92 sig_type=std_logic lab=vpl}
N 1860 280 1820 280 {lab=vx}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l93 sig_type=std_logic lab=vx}
N 1900 310 1940 310 {lab=vcs}
C {devices/lab_pin.sym} 1940 310 0 1 {name=l94 sig_type=std_logic lab=vcs}
N 1900 280 1940 280 {lab=vss}
C {devices/lab_pin.sym} 1940 280 0 1 {name=l95 sig_type=std_logic lab=vss}
T {loop driver} 2020 272 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2300 280 0 0 {name=RS
W=1.41
L=36.75
model=res_high_po
spiceprefix=X
mult=1}
N 2300 250 2340 250 {lab=vcs}
C {devices/lab_pin.sym} 2340 250 0 1 {name=l96 sig_type=std_logic lab=vcs}
N 2300 310 2340 310 {lab=vss}
C {devices/lab_pin.sym} 2340 310 0 1 {name=l97 sig_type=std_logic lab=vss}
N 2280 280 2240 280 {lab=vss}
C {devices/lab_pin.sym} 2240 280 0 0 {name=l98 sig_type=std_logic lab=vss}
T {degeneration, loop gain} 2440 272 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 420 0 0 {name=M8
W=16
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1900 450 1940 450 {lab=vpl}
C {devices/lab_pin.sym} 1940 450 0 1 {name=l99 sig_type=std_logic lab=vpl}
N 1860 420 1820 420 {lab=vpl}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l100 sig_type=std_logic lab=vpl}
N 1900 390 1940 390 {lab=vdd}
C {devices/lab_pin.sym} 1940 390 0 1 {name=l101 sig_type=std_logic lab=vdd}
N 1900 420 1940 420 {lab=vdd}
C {devices/lab_pin.sym} 1940 420 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {mirror diode, 16/2: half the current mismatch of 8/1 at the same vsg} 2020 412 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 420 0 0 {name=M9
W=16
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2320 450 2360 450 {lab=vr}
C {devices/lab_pin.sym} 2360 450 0 1 {name=l103 sig_type=std_logic lab=vr}
N 2280 420 2240 420 {lab=vpl}
C {devices/lab_pin.sym} 2240 420 0 0 {name=l104 sig_type=std_logic lab=vpl}
N 2320 390 2360 390 {lab=vdd}
C {devices/lab_pin.sym} 2360 390 0 1 {name=l105 sig_type=std_logic lab=vdd}
N 2320 420 2360 420 {lab=vdd}
C {devices/lab_pin.sym} 2360 420 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {forces vgs(ma) on r2} 2440 412 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1880 560 0 0 {name=R2A
W=1.41
L=36.75
model=res_high_po
spiceprefix=X
mult=1}
N 1880 530 1920 530 {lab=vr}
C {devices/lab_pin.sym} 1920 530 0 1 {name=l107 sig_type=std_logic lab=vr}
N 1880 590 1920 590 {lab=vr1}
C {devices/lab_pin.sym} 1920 590 0 1 {name=l108 sig_type=std_logic lab=vr1}
N 1860 560 1820 560 {lab=vss}
C {devices/lab_pin.sym} 1820 560 0 0 {name=l109 sig_type=std_logic lab=vss}
T {r2, four units in series} 2020 552 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2300 560 0 0 {name=R2B
W=1.41
L=36.75
model=res_high_po
spiceprefix=X
mult=1}
N 2300 530 2340 530 {lab=vr1}
C {devices/lab_pin.sym} 2340 530 0 1 {name=l110 sig_type=std_logic lab=vr1}
N 2300 590 2340 590 {lab=vr2}
C {devices/lab_pin.sym} 2340 590 0 1 {name=l111 sig_type=std_logic lab=vr2}
N 2280 560 2240 560 {lab=vss}
C {devices/lab_pin.sym} 2240 560 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 700 0 0 {name=R2C
W=1.41
L=36.75
model=res_high_po
spiceprefix=X
mult=1}
N 1880 670 1920 670 {lab=vr2}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l113 sig_type=std_logic lab=vr2}
N 1880 730 1920 730 {lab=vr3}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l114 sig_type=std_logic lab=vr3}
N 1860 700 1820 700 {lab=vss}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 700 0 0 {name=R2D
W=1.41
L=36.75
model=res_high_po
spiceprefix=X
mult=1}
N 2300 670 2340 670 {lab=vr3}
C {devices/lab_pin.sym} 2340 670 0 1 {name=l116 sig_type=std_logic lab=vr3}
N 2300 730 2340 730 {lab=vss}
C {devices/lab_pin.sym} 2340 730 0 1 {name=l117 sig_type=std_logic lab=vss}
N 2280 700 2240 700 {lab=vss}
C {devices/lab_pin.sym} 2240 700 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 840 0 0 {name=M10
W=64
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1900 870 1940 870 {lab=ib_lo}
C {devices/lab_pin.sym} 1940 870 0 1 {name=l119 sig_type=std_logic lab=ib_lo}
N 1860 840 1820 840 {lab=vpl}
C {devices/lab_pin.sym} 1820 840 0 0 {name=l120 sig_type=std_logic lab=vpl}
N 1900 810 1940 810 {lab=vdd}
C {devices/lab_pin.sym} 1940 810 0 1 {name=l121 sig_type=std_logic lab=vdd}
N 1900 840 1940 840 {lab=vdd}
C {devices/lab_pin.sym} 1940 840 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {ib_lo source, 4:1, eight 8/2 units} 2020 832 0 0 0.25 0.25 {}
T {start-up} 2640 -140 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 0 0 0 {name=MS1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2740 -30 2780 -30 {lab=vpg}
C {devices/lab_pin.sym} 2780 -30 0 1 {name=l123 sig_type=std_logic lab=vpg}
N 2700 0 2660 0 {lab=st}
C {devices/lab_pin.sym} 2660 0 0 0 {name=l124 sig_type=std_logic lab=st}
N 2740 30 2780 30 {lab=vss}
C {devices/lab_pin.sym} 2780 30 0 1 {name=l125 sig_type=std_logic lab=vss}
N 2740 0 2780 0 {lab=vss}
C {devices/lab_pin.sym} 2780 0 0 1 {name=l126 sig_type=std_logic lab=vss}
T {pulls vpg down while st is high} 2860 -8 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 0 0 0 {name=MS2
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3160 -30 3200 -30 {lab=st}
C {devices/lab_pin.sym} 3200 -30 0 1 {name=l127 sig_type=std_logic lab=st}
N 3120 0 3080 0 {lab=vgn}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l128 sig_type=std_logic lab=vgn}
N 3160 30 3200 30 {lab=vss}
C {devices/lab_pin.sym} 3200 30 0 1 {name=l129 sig_type=std_logic lab=vss}
N 3160 0 3200 0 {lab=vss}
C {devices/lab_pin.sym} 3200 0 0 1 {name=l130 sig_type=std_logic lab=vss}
T {clears st once the core conducts} 3280 -8 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 140 0 0 {name=MS3
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2740 110 2780 110 {lab=vdd}
C {devices/lab_pin.sym} 2780 110 0 1 {name=l131 sig_type=std_logic lab=vdd}
N 2700 140 2660 140 {lab=vss}
C {devices/lab_pin.sym} 2660 140 0 0 {name=l132 sig_type=std_logic lab=vss}
N 2740 170 2780 170 {lab=st}
C {devices/lab_pin.sym} 2780 170 0 1 {name=l133 sig_type=std_logic lab=st}
N 2740 140 2780 140 {lab=vdd}
C {devices/lab_pin.sym} 2780 140 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {weak pull-up of st} 2860 132 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=ib_lna}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=ib_mix}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=ib_lo}
C {sky130_fd_pr/res_high_po.sym} 200 840 0 0 {name=R1B
W=1.41
L=36.75
model=res_high_po
spiceprefix=X
mult=1}
N 200 810 240 810 {lab=vrs}
C {devices/lab_pin.sym} 240 810 0 1 {name=l200 sig_type=std_logic lab=vrs}
N 200 870 240 870 {lab=vss}
C {devices/lab_pin.sym} 240 870 0 1 {name=l201 sig_type=std_logic lab=vss}
N 180 840 140 840 {lab=vss}
C {devices/lab_pin.sym} 140 840 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 980 0 0 {name=R1C
W=1.41
L=36.75
model=res_high_po
spiceprefix=X
mult=1}
N 200 950 240 950 {lab=vrs}
C {devices/lab_pin.sym} 240 950 0 1 {name=l203 sig_type=std_logic lab=vrs}
N 200 1010 240 1010 {lab=vss}
C {devices/lab_pin.sym} 240 1010 0 1 {name=l204 sig_type=std_logic lab=vss}
N 180 980 140 980 {lab=vss}
C {devices/lab_pin.sym} 140 980 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1120 0 0 {name=R1D
W=1.41
L=36.75
model=res_high_po
spiceprefix=X
mult=1}
N 200 1090 240 1090 {lab=vrs}
C {devices/lab_pin.sym} 240 1090 0 1 {name=l206 sig_type=std_logic lab=vrs}
N 200 1150 240 1150 {lab=vss}
C {devices/lab_pin.sym} 240 1150 0 1 {name=l207 sig_type=std_logic lab=vss}
N 180 1120 140 1120 {lab=vss}
C {devices/lab_pin.sym} 140 1120 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1260 0 0 {name=R1E
W=1.41
L=36.75
model=res_high_po
spiceprefix=X
mult=1}
N 200 1230 240 1230 {lab=vrs}
C {devices/lab_pin.sym} 240 1230 0 1 {name=l209 sig_type=std_logic lab=vrs}
N 200 1290 240 1290 {lab=vss}
C {devices/lab_pin.sym} 240 1290 0 1 {name=l210 sig_type=std_logic lab=vss}
N 180 1260 140 1260 {lab=vss}
C {devices/lab_pin.sym} 140 1260 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1400 0 0 {name=R1F
W=1.41
L=36.75
model=res_high_po
spiceprefix=X
mult=1}
N 200 1370 240 1370 {lab=vrs}
C {devices/lab_pin.sym} 240 1370 0 1 {name=l212 sig_type=std_logic lab=vrs}
N 200 1430 240 1430 {lab=vss}
C {devices/lab_pin.sym} 240 1430 0 1 {name=l213 sig_type=std_logic lab=vss}
N 180 1400 140 1400 {lab=vss}
C {devices/lab_pin.sym} 140 1400 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1540 0 0 {name=R1G
W=1.41
L=36.75
model=res_high_po
spiceprefix=X
mult=1}
N 200 1510 240 1510 {lab=vrs}
C {devices/lab_pin.sym} 240 1510 0 1 {name=l215 sig_type=std_logic lab=vrs}
N 200 1570 240 1570 {lab=vss}
C {devices/lab_pin.sym} 240 1570 0 1 {name=l216 sig_type=std_logic lab=vss}
N 180 1540 140 1540 {lab=vss}
C {devices/lab_pin.sym} 140 1540 0 0 {name=l217 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 1680 0 0 {name=R1H
W=1.41
L=36.75
model=res_high_po
spiceprefix=X
mult=1}
N 200 1650 240 1650 {lab=vrs}
C {devices/lab_pin.sym} 240 1650 0 1 {name=l218 sig_type=std_logic lab=vrs}
N 200 1710 240 1710 {lab=vss}
C {devices/lab_pin.sym} 240 1710 0 1 {name=l219 sig_type=std_logic lab=vss}
N 180 1680 140 1680 {lab=vss}
C {devices/lab_pin.sym} 140 1680 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 980 0 0 {name=M11
W=80
L=2
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1900 950 1940 950 {lab=vdd}
C {devices/lab_pin.sym} 1940 950 0 1 {name=l221 sig_type=std_logic lab=vdd}
N 1860 980 1820 980 {lab=vpl}
C {devices/lab_pin.sym} 1820 980 0 0 {name=l222 sig_type=std_logic lab=vpl}
N 1900 1010 1940 1010 {lab=ib_mix}
C {devices/lab_pin.sym} 1940 1010 0 1 {name=l223 sig_type=std_logic lab=ib_mix}
N 1900 980 1940 980 {lab=vdd}
C {devices/lab_pin.sym} 1940 980 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {ib_mix ir-constant share, ten 8/2 units, 5/4 of ib_lo: flat in temperature and 1/r, so it holds the slow cold current and leaves the mixer tail 0.2 V at 85 C, 1.62 V and the low resistor corner} 2020 972 0 0 0.25 0.25 {}
T {supply sense} 2640 340 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 2720 480 0 0 {name=RVA
W=1.41
L=36.75
model=res_high_po
spiceprefix=X
mult=1}
N 2720 450 2760 450 {lab=vdd}
C {devices/lab_pin.sym} 2760 450 0 1 {name=l225 sig_type=std_logic lab=vdd}
N 2720 510 2760 510 {lab=vv1}
C {devices/lab_pin.sym} 2760 510 0 1 {name=l226 sig_type=std_logic lab=vv1}
N 2700 480 2660 480 {lab=vss}
C {devices/lab_pin.sym} 2660 480 0 0 {name=l227 sig_type=std_logic lab=vss}
T {three r2 units in series from vdd} 2860 472 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 3140 480 0 0 {name=RVB
W=1.41
L=36.75
model=res_high_po
spiceprefix=X
mult=1}
N 3140 450 3180 450 {lab=vv1}
C {devices/lab_pin.sym} 3180 450 0 1 {name=l228 sig_type=std_logic lab=vv1}
N 3140 510 3180 510 {lab=vv2}
C {devices/lab_pin.sym} 3180 510 0 1 {name=l229 sig_type=std_logic lab=vv2}
N 3120 480 3080 480 {lab=vss}
C {devices/lab_pin.sym} 3080 480 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2720 620 0 0 {name=RVC
W=1.41
L=36.75
model=res_high_po
spiceprefix=X
mult=1}
N 2720 590 2760 590 {lab=vv2}
C {devices/lab_pin.sym} 2760 590 0 1 {name=l231 sig_type=std_logic lab=vv2}
N 2720 650 2760 650 {lab=vq}
C {devices/lab_pin.sym} 2760 650 0 1 {name=l232 sig_type=std_logic lab=vq}
N 2700 620 2660 620 {lab=vss}
C {devices/lab_pin.sym} 2660 620 0 0 {name=l233 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2720 760 0 0 {name=MV1
W=4.4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2740 730 2780 730 {lab=vq}
C {devices/lab_pin.sym} 2780 730 0 1 {name=l234 sig_type=std_logic lab=vq}
N 2700 760 2660 760 {lab=vq}
C {devices/lab_pin.sym} 2660 760 0 0 {name=l235 sig_type=std_logic lab=vq}
N 2740 790 2780 790 {lab=vss}
C {devices/lab_pin.sym} 2780 790 0 1 {name=l236 sig_type=std_logic lab=vss}
N 2740 760 2780 760 {lab=vss}
C {devices/lab_pin.sym} 2780 760 0 1 {name=l237 sig_type=std_logic lab=vss}
T {diode, (vdd - vgs)/3 r2 = 34 uA at tt} 2860 752 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 760 0 0 {name=MV2
W=8.8
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3160 730 3200 730 {lab=ib_mix}
C {devices/lab_pin.sym} 3200 730 0 1 {name=l238 sig_type=std_logic lab=ib_mix}
N 3120 760 3080 760 {lab=vq}
C {devices/lab_pin.sym} 3080 760 0 0 {name=l239 sig_type=std_logic lab=vq}
N 3160 790 3200 790 {lab=vss}
C {devices/lab_pin.sym} 3200 790 0 1 {name=l240 sig_type=std_logic lab=vss}
N 3160 760 3200 760 {lab=vss}
C {devices/lab_pin.sym} 3200 760 0 1 {name=l241 sig_type=std_logic lab=vss}
T {takes two units off ib_mix, so ib_mix falls with supply against the chain, whose gain rises with supply at a fixed bias} 3280 752 0 0 0.25 0.25 {}
