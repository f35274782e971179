v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wc=@wc wsw=@wsw"
template="name=x1 wc=7.6u wsw=20.3u"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -20 {}
T {sca} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 -60 0 0 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=b0 dir=in}
L 4 -80 0 -60 0 {}
T {b0} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=b1 dir=in}
L 4 -80 20 -60 20 {}
T {b1} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=b2 dir=in}
L 4 -80 40 -60 40 {}
T {b2} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=b3 dir=in}
L 4 -80 60 -60 60 {}
T {b3} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
L 4 -80 80 -60 80 {}
T {vss} -55 74 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=tank dir=inout}
L 4 60 0 80 0 {}
T {tank} 55 -6 0 1 0.2 0.2 {}
