v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist sg13g2_IOPadAnalog"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -20 {}
T {sg13g2_IOPadAnalog (kit IO cell, by reference)} -55 -45 0 0 0.25 0.25 {}
T {@name} -40 -65 0 0 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vss dir=inout}
L 4 -80 0 -60 0 {}
T {vss} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
L 4 -80 20 -60 20 {}
T {vdd} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=iovss dir=inout}
L 4 -80 40 -60 40 {}
T {iovss} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=iovdd dir=inout}
L 4 -80 60 -60 60 {}
T {iovdd} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=pad dir=inout}
L 4 -80 80 -60 80 {}
T {pad} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=padres dir=inout}
L 4 -80 100 -60 100 {}
T {padres} -55 94 0 0 0.2 0.2 {}
