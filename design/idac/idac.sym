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
L 4 60 -20 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -20 {}
T {idac} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 -60 0 0 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=d0 dir=in}
L 4 -80 0 -60 0 {}
T {d0} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=d1 dir=in}
L 4 -80 20 -60 20 {}
T {d1} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=d2 dir=in}
L 4 -80 40 -60 40 {}
T {d2} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=d3 dir=in}
L 4 -80 60 -60 60 {}
T {d3} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=d4 dir=in}
L 4 -80 80 -60 80 {}
T {d4} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=d5 dir=in}
L 4 -80 100 -60 100 {}
T {d5} -55 94 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=iout dir=inout}
L 4 60 0 80 0 {}
T {iout} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
L 4 60 20 80 20 {}
T {vdd} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 4 60 40 80 40 {}
T {vss} 55 34 0 1 0.2 0.2 {}
