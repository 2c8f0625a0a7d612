v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 -80 120 -80 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vdd dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=ib dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=gate dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=source dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=casc dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=vbias dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=load dir=inout}
T {@symname} -40 -140 0 0 0.3 0.3 {}
T {@name} 60 -140 0 0 0.2 0.2 {}
T {vdd} -95 -86 0 0 0.2 0.2 {}
T {vss} -95 -46 0 0 0.2 0.2 {}
T {ib} -95 -6 0 0 0.2 0.2 {}
T {gate} -95 34 0 0 0.2 0.2 {}
T {source} -95 74 0 0 0.2 0.2 {}
T {casc} 95 -86 0 1 0.2 0.2 {}
T {vbias} 95 -46 0 1 0.2 0.2 {}
T {load} 95 -6 0 1 0.2 0.2 {}
