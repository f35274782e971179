v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist trim_sr"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 420 {}
L 4 60 420 -60 420 {}
L 4 -60 420 -60 -20 {}
T {trim_sr (ORFS, rtl/trim_sr.v)} -55 -45 0 0 0.25 0.25 {}
T {@name} -40 -65 0 0 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
L 4 -80 0 -60 0 {}
T {clk} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=rst_n dir=in}
L 4 -80 20 -60 20 {}
T {rst_n} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=sdi dir=in}
L 4 -80 40 -60 40 {}
T {sdi} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ld dir=in}
L 4 -80 60 -60 60 {}
T {ld} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=rb dir=in}
L 4 -80 80 -60 80 {}
T {rb} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VDD dir=inout}
L 4 -80 100 -60 100 {}
T {VDD} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VSS dir=inout}
L 4 -80 120 -60 120 {}
T {VSS} -55 114 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=sdo dir=out}
L 4 60 0 80 0 {}
T {sdo} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=lna_en dir=out}
L 4 60 20 80 20 {}
T {lna_en} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=mux_en dir=out}
L 4 60 40 80 40 {}
T {mux_en} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=mux_sel0 dir=out}
L 4 60 60 80 60 {}
T {mux_sel0} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=mux_sel1 dir=out}
L 4 60 80 80 80 {}
T {mux_sel1} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=mux_sel2 dir=out}
L 4 60 100 80 100 {}
T {mux_sel2} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=idac0 dir=out}
L 4 60 120 80 120 {}
T {idac0} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=idac1 dir=out}
L 4 60 140 80 140 {}
T {idac1} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=idac2 dir=out}
L 4 60 160 80 160 {}
T {idac2} 55 154 0 1 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=idac3 dir=out}
L 4 60 180 80 180 {}
T {idac3} 55 174 0 1 0.2 0.2 {}
B 5 77.5 197.5 82.5 202.5 {name=idac4 dir=out}
L 4 60 200 80 200 {}
T {idac4} 55 194 0 1 0.2 0.2 {}
B 5 77.5 217.5 82.5 222.5 {name=idac5 dir=out}
L 4 60 220 80 220 {}
T {idac5} 55 214 0 1 0.2 0.2 {}
B 5 77.5 237.5 82.5 242.5 {name=sca0 dir=out}
L 4 60 240 80 240 {}
T {sca0} 55 234 0 1 0.2 0.2 {}
B 5 77.5 257.5 82.5 262.5 {name=sca1 dir=out}
L 4 60 260 80 260 {}
T {sca1} 55 254 0 1 0.2 0.2 {}
B 5 77.5 277.5 82.5 282.5 {name=sca2 dir=out}
L 4 60 280 80 280 {}
T {sca2} 55 274 0 1 0.2 0.2 {}
B 5 77.5 297.5 82.5 302.5 {name=sca3 dir=out}
L 4 60 300 80 300 {}
T {sca3} 55 294 0 1 0.2 0.2 {}
B 5 77.5 317.5 82.5 322.5 {name=sca4 dir=out}
L 4 60 320 80 320 {}
T {sca4} 55 314 0 1 0.2 0.2 {}
B 5 77.5 337.5 82.5 342.5 {name=sca5 dir=out}
L 4 60 340 80 340 {}
T {sca5} 55 334 0 1 0.2 0.2 {}
B 5 77.5 357.5 82.5 362.5 {name=sca6 dir=out}
L 4 60 360 80 360 {}
T {sca6} 55 354 0 1 0.2 0.2 {}
B 5 77.5 377.5 82.5 382.5 {name=sca7 dir=out}
L 4 60 380 80 380 {}
T {sca7} 55 374 0 1 0.2 0.2 {}
B 5 77.5 397.5 82.5 402.5 {name=sca8 dir=out}
L 4 60 400 80 400 {}
T {sca8} 55 394 0 1 0.2 0.2 {}
