v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {twnotch two-stage Miller op-amp (complementary input: PMOS pair M1/M2 + NMOS pair M9/M10 folded into the NMOS mirror through PMOS mirrors Mpa-Mpd; NMOS CS output, rppd nulling R, cmim Cc); en=1 on, en=0 output high-Z} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
N -300 -400 -260 -400 {lab=vdd}
C {iopin.sym} -300 -440 0 0 {name=p2 lab=vss}
N -300 -440 -260 -440 {lab=vss}
C {ipin.sym} -300 -480 0 0 {name=p3 lab=inp}
N -300 -480 -260 -480 {lab=inp}
C {ipin.sym} -300 -520 0 0 {name=p4 lab=inn}
N -300 -520 -260 -520 {lab=inn}
C {iopin.sym} -300 -560 0 0 {name=p5 lab=ibias}
N -300 -560 -260 -560 {lab=ibias}
C {ipin.sym} -300 -600 0 0 {name=p6 lab=en}
N -300 -600 -260 -600 {lab=en}
C {opin.sym} -300 -640 0 0 {name=p7 lab=out}
N -300 -640 -260 -640 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M8
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 30 40 30 {lab=ibias}
C {lab_pin.sym} 40 30 2 0 {name=l1 sig_type=std_logic lab=ibias}
N -20 0 -40 0 {lab=ibias}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
N 20 -30 40 -30 {lab=vdd}
C {lab_pin.sym} 40 -30 2 0 {name=l3 sig_type=std_logic lab=vdd}
N 20 0 60 0 {lab=vdd}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M5
l=2u
w=8u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
N 220 30 240 30 {lab=tail}
C {lab_pin.sym} 240 30 2 0 {name=l5 sig_type=std_logic lab=tail}
N 180 0 160 0 {lab=ibias}
C {lab_pin.sym} 160 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
N 220 -30 240 -30 {lab=vdd}
C {lab_pin.sym} 240 -30 2 0 {name=l7 sig_type=std_logic lab=vdd}
N 220 0 260 0 {lab=vdd}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1
l=2u
w=20u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
N 420 30 440 30 {lab=d1}
C {lab_pin.sym} 440 30 2 0 {name=l9 sig_type=std_logic lab=d1}
N 380 0 360 0 {lab=inn}
C {lab_pin.sym} 360 0 0 0 {name=l10 sig_type=std_logic lab=inn}
N 420 -30 440 -30 {lab=tail}
C {lab_pin.sym} 440 -30 2 0 {name=l11 sig_type=std_logic lab=tail}
N 420 0 460 0 {lab=tail}
C {lab_pin.sym} 460 0 2 0 {name=l12 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2
l=2u
w=20u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
N 620 30 640 30 {lab=n1}
C {lab_pin.sym} 640 30 2 0 {name=l13 sig_type=std_logic lab=n1}
N 580 0 560 0 {lab=inp}
C {lab_pin.sym} 560 0 0 0 {name=l14 sig_type=std_logic lab=inp}
N 620 -30 640 -30 {lab=tail}
C {lab_pin.sym} 640 -30 2 0 {name=l15 sig_type=std_logic lab=tail}
N 620 0 660 0 {lab=tail}
C {lab_pin.sym} 660 0 2 0 {name=l16 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3
l=4u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 -30 840 -30 {lab=d1}
C {lab_pin.sym} 840 -30 2 0 {name=l17 sig_type=std_logic lab=d1}
N 780 0 760 0 {lab=d1}
C {lab_pin.sym} 760 0 0 0 {name=l18 sig_type=std_logic lab=d1}
N 820 30 840 30 {lab=vss}
C {lab_pin.sym} 840 30 2 0 {name=l19 sig_type=std_logic lab=vss}
N 820 0 860 0 {lab=vss}
C {lab_pin.sym} 860 0 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M4
l=4u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 -30 1040 -30 {lab=n1}
C {lab_pin.sym} 1040 -30 2 0 {name=l21 sig_type=std_logic lab=n1}
N 980 0 960 0 {lab=d1}
C {lab_pin.sym} 960 0 0 0 {name=l22 sig_type=std_logic lab=d1}
N 1020 30 1040 30 {lab=vss}
C {lab_pin.sym} 1040 30 2 0 {name=l23 sig_type=std_logic lab=vss}
N 1020 0 1060 0 {lab=vss}
C {lab_pin.sym} 1060 0 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M6
l=2u
w=4u
ng=1
m=20
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 -30 1240 -30 {lab=out}
C {lab_pin.sym} 1240 -30 2 0 {name=l25 sig_type=std_logic lab=out}
N 1180 0 1160 0 {lab=n1}
C {lab_pin.sym} 1160 0 0 0 {name=l26 sig_type=std_logic lab=n1}
N 1220 30 1240 30 {lab=vss}
C {lab_pin.sym} 1240 30 2 0 {name=l27 sig_type=std_logic lab=vss}
N 1220 0 1260 0 {lab=vss}
C {lab_pin.sym} 1260 0 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M7
l=2u
w=8u
ng=1
m=20
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 30 1440 30 {lab=out}
C {lab_pin.sym} 1440 30 2 0 {name=l29 sig_type=std_logic lab=out}
N 1380 0 1360 0 {lab=ibias}
C {lab_pin.sym} 1360 0 0 0 {name=l30 sig_type=std_logic lab=ibias}
N 1420 -30 1440 -30 {lab=vdd}
C {lab_pin.sym} 1440 -30 2 0 {name=l31 sig_type=std_logic lab=vdd}
N 1420 0 1460 0 {lab=vdd}
C {lab_pin.sym} 1460 0 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=Rz
w=1e-6
l=16e-6
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N 1600 -30 1580 -30 {lab=n1}
C {lab_pin.sym} 1580 -30 0 0 {name=l33 sig_type=std_logic lab=n1}
N 1600 30 1580 30 {lab=nz}
C {lab_pin.sym} 1580 30 0 0 {name=l34 sig_type=std_logic lab=nz}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=Cc
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X
}
N 1800 -30 1780 -30 {lab=nz}
C {lab_pin.sym} 1780 -30 0 0 {name=l35 sig_type=std_logic lab=nz}
N 1800 30 1780 30 {lab=out}
C {lab_pin.sym} 1780 30 0 0 {name=l36 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Mpd1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2020 30 2040 30 {lab=ibias}
C {lab_pin.sym} 2040 30 2 0 {name=l37 sig_type=std_logic lab=ibias}
N 1980 0 1960 0 {lab=en}
C {lab_pin.sym} 1960 0 0 0 {name=l38 sig_type=std_logic lab=en}
N 2020 -30 2040 -30 {lab=vdd}
C {lab_pin.sym} 2040 -30 2 0 {name=l39 sig_type=std_logic lab=vdd}
N 2020 0 2060 0 {lab=vdd}
C {lab_pin.sym} 2060 0 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=Mpd2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2220 -30 2240 -30 {lab=n1}
C {lab_pin.sym} 2240 -30 2 0 {name=l41 sig_type=std_logic lab=n1}
N 2180 0 2160 0 {lab=en_n}
C {lab_pin.sym} 2160 0 0 0 {name=l42 sig_type=std_logic lab=en_n}
N 2220 30 2240 30 {lab=vss}
C {lab_pin.sym} 2240 30 2 0 {name=l43 sig_type=std_logic lab=vss}
N 2220 0 2260 0 {lab=vss}
C {lab_pin.sym} 2260 0 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mi1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 230 40 230 {lab=en_n}
C {lab_pin.sym} 40 230 2 0 {name=l45 sig_type=std_logic lab=en_n}
N -20 200 -40 200 {lab=en}
C {lab_pin.sym} -40 200 0 0 {name=l46 sig_type=std_logic lab=en}
N 20 170 40 170 {lab=vdd}
C {lab_pin.sym} 40 170 2 0 {name=l47 sig_type=std_logic lab=vdd}
N 20 200 60 200 {lab=vdd}
C {lab_pin.sym} 60 200 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Mi2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 170 240 170 {lab=en_n}
C {lab_pin.sym} 240 170 2 0 {name=l49 sig_type=std_logic lab=en_n}
N 180 200 160 200 {lab=en}
C {lab_pin.sym} 160 200 0 0 {name=l50 sig_type=std_logic lab=en}
N 220 230 240 230 {lab=vss}
C {lab_pin.sym} 240 230 2 0 {name=l51 sig_type=std_logic lab=vss}
N 220 200 260 200 {lab=vss}
C {lab_pin.sym} 260 200 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M12
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 430 40 430 {lab=nb}
C {lab_pin.sym} 40 430 2 0 {name=l53 sig_type=std_logic lab=nb}
N -20 400 -40 400 {lab=ibias}
C {lab_pin.sym} -40 400 0 0 {name=l54 sig_type=std_logic lab=ibias}
N 20 370 40 370 {lab=vdd}
C {lab_pin.sym} 40 370 2 0 {name=l55 sig_type=std_logic lab=vdd}
N 20 400 60 400 {lab=vdd}
C {lab_pin.sym} 60 400 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mnb
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 370 240 370 {lab=nb}
C {lab_pin.sym} 240 370 2 0 {name=l57 sig_type=std_logic lab=nb}
N 180 400 160 400 {lab=nb}
C {lab_pin.sym} 160 400 0 0 {name=l58 sig_type=std_logic lab=nb}
N 220 430 240 430 {lab=vss}
C {lab_pin.sym} 240 430 2 0 {name=l59 sig_type=std_logic lab=vss}
N 220 400 260 400 {lab=vss}
C {lab_pin.sym} 260 400 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M11
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 370 440 370 {lab=tailn}
C {lab_pin.sym} 440 370 2 0 {name=l61 sig_type=std_logic lab=tailn}
N 380 400 360 400 {lab=nb}
C {lab_pin.sym} 360 400 0 0 {name=l62 sig_type=std_logic lab=nb}
N 420 430 440 430 {lab=vss}
C {lab_pin.sym} 440 430 2 0 {name=l63 sig_type=std_logic lab=vss}
N 420 400 460 400 {lab=vss}
C {lab_pin.sym} 460 400 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M9
l=2u
w=10u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
N 620 370 640 370 {lab=pc}
C {lab_pin.sym} 640 370 2 0 {name=l65 sig_type=std_logic lab=pc}
N 580 400 560 400 {lab=inn}
C {lab_pin.sym} 560 400 0 0 {name=l66 sig_type=std_logic lab=inn}
N 620 430 640 430 {lab=tailn}
C {lab_pin.sym} 640 430 2 0 {name=l67 sig_type=std_logic lab=tailn}
N 620 400 660 400 {lab=vss}
C {lab_pin.sym} 660 400 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M10
l=2u
w=10u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
N 820 370 840 370 {lab=pa}
C {lab_pin.sym} 840 370 2 0 {name=l69 sig_type=std_logic lab=pa}
N 780 400 760 400 {lab=inp}
C {lab_pin.sym} 760 400 0 0 {name=l70 sig_type=std_logic lab=inp}
N 820 430 840 430 {lab=tailn}
C {lab_pin.sym} 840 430 2 0 {name=l71 sig_type=std_logic lab=tailn}
N 820 400 860 400 {lab=vss}
C {lab_pin.sym} 860 400 2 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=Mpa
l=4u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 430 1040 430 {lab=pa}
C {lab_pin.sym} 1040 430 2 0 {name=l73 sig_type=std_logic lab=pa}
N 980 400 960 400 {lab=pa}
C {lab_pin.sym} 960 400 0 0 {name=l74 sig_type=std_logic lab=pa}
N 1020 370 1040 370 {lab=vdd}
C {lab_pin.sym} 1040 370 2 0 {name=l75 sig_type=std_logic lab=vdd}
N 1020 400 1060 400 {lab=vdd}
C {lab_pin.sym} 1060 400 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=Mpb
l=4u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 430 1240 430 {lab=d1}
C {lab_pin.sym} 1240 430 2 0 {name=l77 sig_type=std_logic lab=d1}
N 1180 400 1160 400 {lab=pa}
C {lab_pin.sym} 1160 400 0 0 {name=l78 sig_type=std_logic lab=pa}
N 1220 370 1240 370 {lab=vdd}
C {lab_pin.sym} 1240 370 2 0 {name=l79 sig_type=std_logic lab=vdd}
N 1220 400 1260 400 {lab=vdd}
C {lab_pin.sym} 1260 400 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=Mpc
l=4u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 430 1440 430 {lab=pc}
C {lab_pin.sym} 1440 430 2 0 {name=l81 sig_type=std_logic lab=pc}
N 1380 400 1360 400 {lab=pc}
C {lab_pin.sym} 1360 400 0 0 {name=l82 sig_type=std_logic lab=pc}
N 1420 370 1440 370 {lab=vdd}
C {lab_pin.sym} 1440 370 2 0 {name=l83 sig_type=std_logic lab=vdd}
N 1420 400 1460 400 {lab=vdd}
C {lab_pin.sym} 1460 400 2 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=Mpd
l=4u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 430 1640 430 {lab=n1}
C {lab_pin.sym} 1640 430 2 0 {name=l85 sig_type=std_logic lab=n1}
N 1580 400 1560 400 {lab=pc}
C {lab_pin.sym} 1560 400 0 0 {name=l86 sig_type=std_logic lab=pc}
N 1620 370 1640 370 {lab=vdd}
C {lab_pin.sym} 1640 370 2 0 {name=l87 sig_type=std_logic lab=vdd}
N 1620 400 1660 400 {lab=vdd}
C {lab_pin.sym} 1660 400 2 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=Mpd3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 370 1840 370 {lab=nb}
C {lab_pin.sym} 1840 370 2 0 {name=l89 sig_type=std_logic lab=nb}
N 1780 400 1760 400 {lab=en_n}
C {lab_pin.sym} 1760 400 0 0 {name=l90 sig_type=std_logic lab=en_n}
N 1820 430 1840 430 {lab=vss}
C {lab_pin.sym} 1840 430 2 0 {name=l91 sig_type=std_logic lab=vss}
N 1820 400 1860 400 {lab=vss}
C {lab_pin.sym} 1860 400 2 0 {name=l92 sig_type=std_logic lab=vss}
