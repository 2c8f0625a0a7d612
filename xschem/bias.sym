v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vdd dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=vss dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=ib_lna dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=ib_mix dir=out}
B 5 117.5 37.5 122.5 42.5 {name=ib_lo dir=out}
T {@symname} -40 -100 0 0 0.3 0.3 {}
T {@name} 60 -100 0 0 0.2 0.2 {}
T {vdd} -95 -46 0 0 0.2 0.2 {}
T {vss} -95 34 0 0 0.2 0.2 {}
T {ib_lna} 95 -46 0 1 0.2 0.2 {}
T {ib_mix} 95 -6 0 1 0.2 0.2 {}
T {ib_lo} 95 34 0 1 0.2 0.2 {}
