v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5-bit switchable capacitor array (fine segment, notch tank): C{k} = 2^k unit cap_cmim (side wc) in series with an NMOS switch (width 2^k*wsw) to vss; bit k high = branch on} -200 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0 w=\{wc\} l=\{wc\} model=cap_cmim spiceprefix=X m=1}
N 0 -30 0 -50 {lab=tank}
C {lab_pin.sym} 0 -50 0 1 {name=l_C0_c0 lab=tank}
N 0 30 0 50 {lab=d0}
C {lab_pin.sym} 0 50 0 1 {name=l_C0_c1 lab=d0}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MS0 w=\{1*wsw\} l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 -30 280 -50 {lab=d0}
C {lab_pin.sym} 280 -50 0 1 {name=l_MS0_D lab=d0}
N 240 0 220 0 {lab=b0}
C {lab_pin.sym} 220 0 0 0 {name=l_MS0_G lab=b0}
N 280 30 280 50 {lab=vss}
C {lab_pin.sym} 280 50 0 1 {name=l_MS0_S lab=vss}
N 280 0 300 0 {lab=vss}
C {lab_pin.sym} 300 0 0 1 {name=l_MS0_B lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C1 w=\{wc\} l=\{wc\} model=cap_cmim spiceprefix=X m=2}
N 520 -30 520 -50 {lab=tank}
C {lab_pin.sym} 520 -50 0 1 {name=l_C1_c0 lab=tank}
N 520 30 520 50 {lab=d1}
C {lab_pin.sym} 520 50 0 1 {name=l_C1_c1 lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MS1 w=\{2*wsw\} l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800 -30 800 -50 {lab=d1}
C {lab_pin.sym} 800 -50 0 1 {name=l_MS1_D lab=d1}
N 760 0 740 0 {lab=b1}
C {lab_pin.sym} 740 0 0 0 {name=l_MS1_G lab=b1}
N 800 30 800 50 {lab=vss}
C {lab_pin.sym} 800 50 0 1 {name=l_MS1_S lab=vss}
N 800 0 820 0 {lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l_MS1_B lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C2 w=\{wc\} l=\{wc\} model=cap_cmim spiceprefix=X m=4}
N 1040 -30 1040 -50 {lab=tank}
C {lab_pin.sym} 1040 -50 0 1 {name=l_C2_c0 lab=tank}
N 1040 30 1040 50 {lab=d2}
C {lab_pin.sym} 1040 50 0 1 {name=l_C2_c1 lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MS2 w=\{4*wsw\} l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 190 20 170 {lab=d2}
C {lab_pin.sym} 20 170 0 1 {name=l_MS2_D lab=d2}
N -20 220 -40 220 {lab=b2}
C {lab_pin.sym} -40 220 0 0 {name=l_MS2_G lab=b2}
N 20 250 20 270 {lab=vss}
C {lab_pin.sym} 20 270 0 1 {name=l_MS2_S lab=vss}
N 20 220 40 220 {lab=vss}
C {lab_pin.sym} 40 220 0 1 {name=l_MS2_B lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 220 0 0 {name=C3 w=\{wc\} l=\{wc\} model=cap_cmim spiceprefix=X m=8}
N 260 190 260 170 {lab=tank}
C {lab_pin.sym} 260 170 0 1 {name=l_C3_c0 lab=tank}
N 260 250 260 270 {lab=d3}
C {lab_pin.sym} 260 270 0 1 {name=l_C3_c1 lab=d3}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MS3 w=\{8*wsw\} l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 190 540 170 {lab=d3}
C {lab_pin.sym} 540 170 0 1 {name=l_MS3_D lab=d3}
N 500 220 480 220 {lab=b3}
C {lab_pin.sym} 480 220 0 0 {name=l_MS3_G lab=b3}
N 540 250 540 270 {lab=vss}
C {lab_pin.sym} 540 270 0 1 {name=l_MS3_S lab=vss}
N 540 220 560 220 {lab=vss}
C {lab_pin.sym} 560 220 0 1 {name=l_MS3_B lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 220 0 0 {name=C4 w=\{wc\} l=\{wc\} model=cap_cmim spiceprefix=X m=16}
N 780 190 780 170 {lab=tank}
C {lab_pin.sym} 780 170 0 1 {name=l_C4_c0 lab=tank}
N 780 250 780 270 {lab=d4}
C {lab_pin.sym} 780 270 0 1 {name=l_C4_c1 lab=d4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MS4 w=\{16*wsw\} l=0.13u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 190 1060 170 {lab=d4}
C {lab_pin.sym} 1060 170 0 1 {name=l_MS4_D lab=d4}
N 1020 220 1000 220 {lab=b4}
C {lab_pin.sym} 1000 220 0 0 {name=l_MS4_G lab=b4}
N 1060 250 1060 270 {lab=vss}
C {lab_pin.sym} 1060 270 0 1 {name=l_MS4_S lab=vss}
N 1060 220 1080 220 {lab=vss}
C {lab_pin.sym} 1080 220 0 1 {name=l_MS4_B lab=vss}
C {iopin.sym} -300 0 0 0 {name=p0 lab=tank}
C {ipin.sym} -300 40 0 0 {name=p1 lab=b0}
C {ipin.sym} -300 80 0 0 {name=p2 lab=b1}
C {ipin.sym} -300 120 0 0 {name=p3 lab=b2}
C {ipin.sym} -300 160 0 0 {name=p4 lab=b3}
C {ipin.sym} -300 200 0 0 {name=p6 lab=b4}
C {iopin.sym} -300 240 0 0 {name=p5 lab=vss}

