v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 200 {}
L 4 60 200 -60 200 {}
L 4 -60 200 -60 -20 {}
T {mux} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 -60 0 0 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=in0 dir=inout}
L 4 -80 40 -60 40 {}
T {in0} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=in1 dir=inout}
L 4 -80 60 -60 60 {}
T {in1} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=in2 dir=inout}
L 4 -80 80 -60 80 {}
T {in2} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=in3 dir=inout}
L 4 -80 100 -60 100 {}
T {in3} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=in4 dir=inout}
L 4 -80 120 -60 120 {}
T {in4} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=in5 dir=inout}
L 4 -80 140 -60 140 {}
T {in5} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=in6 dir=inout}
L 4 -80 160 -60 160 {}
T {in6} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=in7 dir=inout}
L 4 -80 180 -60 180 {}
T {in7} -55 174 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=com dir=inout}
L 4 60 0 80 0 {}
T {com} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=sel0 dir=in}
L 4 60 20 80 20 {}
T {sel0} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=sel1 dir=in}
L 4 60 40 80 40 {}
T {sel1} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=sel2 dir=in}
L 4 60 60 80 60 {}
T {sel2} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=en dir=in}
L 4 60 80 80 80 {}
T {en} 55 74 0 1 0.2 0.2 {}
