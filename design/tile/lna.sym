v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist lna"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 380 {}
L 4 60 380 -60 380 {}
L 4 -60 380 -60 -20 {}
T {lna (laid-out LNA: lna_core + fine/coarse SCA on the dummy tank + 6-bit tail DAC)} -55 -45 0 0 0.25 0.25 {}
T {@name} -40 -65 0 0 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=gnd dir=inout}
L 4 -80 20 -60 20 {}
T {gnd} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=in dir=in}
L 4 -80 40 -60 40 {}
T {in} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=b0 dir=in}
L 4 -80 60 -60 60 {}
T {b0} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=b1 dir=in}
L 4 -80 80 -60 80 {}
T {b1} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=b2 dir=in}
L 4 -80 100 -60 100 {}
T {b2} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=b3 dir=in}
L 4 -80 120 -60 120 {}
T {b3} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=bd0 dir=in}
L 4 -80 140 -60 140 {}
T {bd0} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=bd1 dir=in}
L 4 -80 160 -60 160 {}
T {bd1} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=bd2 dir=in}
L 4 -80 180 -60 180 {}
T {bd2} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=bd3 dir=in}
L 4 -80 200 -60 200 {}
T {bd3} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=d0 dir=in}
L 4 -80 220 -60 220 {}
T {d0} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=d1 dir=in}
L 4 -80 240 -60 240 {}
T {d1} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=d2 dir=in}
L 4 -80 260 -60 260 {}
T {d2} -55 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=d3 dir=in}
L 4 -80 280 -60 280 {}
T {d3} -55 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=d4 dir=in}
L 4 -80 300 -60 300 {}
T {d4} -55 294 0 0 0.2 0.2 {}
B 5 -82.5 317.5 -77.5 322.5 {name=d5 dir=in}
L 4 -80 320 -60 320 {}
T {d5} -55 314 0 0 0.2 0.2 {}
B 5 -82.5 337.5 -77.5 342.5 {name=vtail dir=in}
L 4 -80 340 -60 340 {}
T {vtail} -55 334 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 60 0 80 0 {}
T {out} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vtn dir=out}
L 4 60 20 80 20 {}
T {vtn} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=iref dir=inout}
L 4 60 40 80 40 {}
T {iref} 55 34 0 1 0.2 0.2 {}
B 5 -82.5 357.5 -77.5 362.5 {name=b4 dir=in}
L 4 -80 360 -60 360 {}
T {b4} -55 354 0 0 0.2 0.2 {}
