v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist tile_core"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 240 {}
L 4 60 240 -60 240 {}
L 4 -60 240 -60 -20 {}
T {tile_core} -55 -45 0 0 0.25 0.25 {}
T {@name} -40 -65 0 0 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=rf_in_c dir=inout}
L 4 -80 40 -60 40 {}
T {rf_in_c} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=rf_out_c dir=inout}
L 4 -80 60 -60 60 {}
T {rf_out_c} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=buf_out_c dir=inout}
L 4 -80 80 -60 80 {}
T {buf_out_c} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=iref_c dir=inout}
L 4 -80 100 -60 100 {}
T {iref_c} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=ibias_c dir=inout}
L 4 -80 120 -60 120 {}
T {ibias_c} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=sr_clk_c dir=in}
L 4 -80 140 -60 140 {}
T {sr_clk_c} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=sr_rst_n_c dir=in}
L 4 -80 160 -60 160 {}
T {sr_rst_n_c} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=sr_sdi_c dir=in}
L 4 -80 180 -60 180 {}
T {sr_sdi_c} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=sr_ld_c dir=in}
L 4 -80 200 -60 200 {}
T {sr_ld_c} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=sr_rb_c dir=in}
L 4 -80 220 -60 220 {}
T {sr_rb_c} -55 214 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=sr_sdo_c dir=out}
L 4 60 0 80 0 {}
T {sr_sdo_c} 55 -6 0 1 0.2 0.2 {}
