v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -90 100 90 {}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} 60 95 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=in dir=in}
T {in} -82.0 -24.0 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vtail dir=in}
T {vtail} -82.0 24.0 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
T {vdd} -10.0 -66.0 0 0 0.2 0.2 {}
L 4 0 -110 0 -90 {}
B 5 -2.5 107.5 2.5 112.5 {name=gnd dir=inout}
T {gnd} -10.0 66.0 0 0 0.2 0.2 {}
L 4 0 110 0 90 {}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
T {out} 62.0 0.0 0 0 0.2 0.2 {}
L 4 120 0 100 0 {}
B 5 117.5 -62.5 122.5 -57.5 {name=ntank dir=inout}
T {ntank} 62.0 -36.0 0 0 0.2 0.2 {}
L 4 120 -60 100 -60 {}
B 5 117.5 57.5 122.5 62.5 {name=ntankd dir=inout}
T {ntankd} 62.0 36.0 0 0 0.2 0.2 {}
L 4 120 60 100 60 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vtn dir=out}
T {vtn} -82.0 64.0 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
