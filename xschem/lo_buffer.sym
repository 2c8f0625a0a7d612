v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -60 130 -60 {}
L 4 -130 60 130 60 {}
L 4 -130 -60 -130 60 {}
L 4 130 -60 130 60 {}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} 135 -80 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=vdd dir=inout}
L 4 -150 -40 -130 -40 {}
T {vdd} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=vss dir=inout}
L 4 -150 -20 -130 -20 {}
T {vss} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=in_p dir=in}
L 4 -150 0 -130 0 {}
T {in_p} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=in_n dir=in}
L 4 -150 20 -130 20 {}
T {in_n} -125 16 0 0 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=out_p dir=out}
L 4 130 -40 150 -40 {}
T {out_p} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=out_n dir=out}
L 4 130 -20 150 -20 {}
T {out_n} 125 -24 0 1 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=ib dir=in}
L 4 -150 40 -130 40 {}
T {ib} -125 36 0 0 0.2 0.2 {}
