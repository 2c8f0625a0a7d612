v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=vdd dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vss dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=trim0 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=trim1 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=trim2 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=trim3 dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=casc dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=out dir=inout}
T {@symname} -40 -160 0 0 0.3 0.3 {}
T {@name} 60 -160 0 0 0.2 0.2 {}
T {vdd} -95 -106 0 0 0.2 0.2 {}
T {vss} -95 -66 0 0 0.2 0.2 {}
T {trim0} -95 -26 0 0 0.2 0.2 {}
T {trim1} -95 14 0 0 0.2 0.2 {}
T {trim2} -95 54 0 0 0.2 0.2 {}
T {trim3} -95 94 0 0 0.2 0.2 {}
T {casc} 95 -106 0 1 0.2 0.2 {}
T {out} 95 -66 0 1 0.2 0.2 {}
