v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6-bit tail current DAC (sinks from iout = the replica loop's iref pin): RREF+MREF (8 units) own reference; MF/MSF 44 units always on; MBk/MSk 2^k units switched by dk (k = 0..5)} -200 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RREF w=0.5e-6 l=380e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -30 0 -50 {lab=vdd}
C {lab_pin.sym} 0 -50 0 1 {name=l_RREF_P lab=vdd}
N 0 30 0 50 {lab=nref}
C {lab_pin.sym} 0 50 0 1 {name=l_RREF_M lab=nref}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MREF w=4u l=12u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 280 -30 280 -50 {lab=nref}
C {lab_pin.sym} 280 -50 0 1 {name=l_MREF_D lab=nref}
N 240 0 220 0 {lab=nref}
C {lab_pin.sym} 220 0 0 0 {name=l_MREF_G lab=nref}
N 280 30 280 50 {lab=vss}
C {lab_pin.sym} 280 50 0 1 {name=l_MREF_S lab=vss}
N 280 0 300 0 {lab=vss}
C {lab_pin.sym} 300 0 0 1 {name=l_MREF_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MF w=4u l=12u ng=1 m=44 model=sg13_lv_nmos spiceprefix=X}
N 540 -30 540 -50 {lab=sf}
C {lab_pin.sym} 540 -50 0 1 {name=l_MF_D lab=sf}
N 500 0 480 0 {lab=nref}
C {lab_pin.sym} 480 0 0 0 {name=l_MF_G lab=nref}
N 540 30 540 50 {lab=vss}
C {lab_pin.sym} 540 50 0 1 {name=l_MF_S lab=vss}
N 540 0 560 0 {lab=vss}
C {lab_pin.sym} 560 0 0 1 {name=l_MF_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MSF w=1u l=0.13u ng=1 m=44 model=sg13_lv_nmos spiceprefix=X}
N 800 -30 800 -50 {lab=iout}
C {lab_pin.sym} 800 -50 0 1 {name=l_MSF_D lab=iout}
N 760 0 740 0 {lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l_MSF_G lab=vdd}
N 800 30 800 50 {lab=sf}
C {lab_pin.sym} 800 50 0 1 {name=l_MSF_S lab=sf}
N 800 0 820 0 {lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l_MSF_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MB0 w=4u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 -30 1060 -50 {lab=s0}
C {lab_pin.sym} 1060 -50 0 1 {name=l_MB0_D lab=s0}
N 1020 0 1000 0 {lab=nref}
C {lab_pin.sym} 1000 0 0 0 {name=l_MB0_G lab=nref}
N 1060 30 1060 50 {lab=vss}
C {lab_pin.sym} 1060 50 0 1 {name=l_MB0_S lab=vss}
N 1060 0 1080 0 {lab=vss}
C {lab_pin.sym} 1080 0 0 1 {name=l_MB0_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MS0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 190 20 170 {lab=iout}
C {lab_pin.sym} 20 170 0 1 {name=l_MS0_D lab=iout}
N -20 220 -40 220 {lab=d0}
C {lab_pin.sym} -40 220 0 0 {name=l_MS0_G lab=d0}
N 20 250 20 270 {lab=s0}
C {lab_pin.sym} 20 270 0 1 {name=l_MS0_S lab=s0}
N 20 220 40 220 {lab=vss}
C {lab_pin.sym} 40 220 0 1 {name=l_MS0_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MB1 w=4u l=12u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 280 190 280 170 {lab=s1}
C {lab_pin.sym} 280 170 0 1 {name=l_MB1_D lab=s1}
N 240 220 220 220 {lab=nref}
C {lab_pin.sym} 220 220 0 0 {name=l_MB1_G lab=nref}
N 280 250 280 270 {lab=vss}
C {lab_pin.sym} 280 270 0 1 {name=l_MB1_S lab=vss}
N 280 220 300 220 {lab=vss}
C {lab_pin.sym} 300 220 0 1 {name=l_MB1_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MS1 w=1u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 540 190 540 170 {lab=iout}
C {lab_pin.sym} 540 170 0 1 {name=l_MS1_D lab=iout}
N 500 220 480 220 {lab=d1}
C {lab_pin.sym} 480 220 0 0 {name=l_MS1_G lab=d1}
N 540 250 540 270 {lab=s1}
C {lab_pin.sym} 540 270 0 1 {name=l_MS1_S lab=s1}
N 540 220 560 220 {lab=vss}
C {lab_pin.sym} 560 220 0 1 {name=l_MS1_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MB2 w=4u l=12u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 800 190 800 170 {lab=s2}
C {lab_pin.sym} 800 170 0 1 {name=l_MB2_D lab=s2}
N 760 220 740 220 {lab=nref}
C {lab_pin.sym} 740 220 0 0 {name=l_MB2_G lab=nref}
N 800 250 800 270 {lab=vss}
C {lab_pin.sym} 800 270 0 1 {name=l_MB2_S lab=vss}
N 800 220 820 220 {lab=vss}
C {lab_pin.sym} 820 220 0 1 {name=l_MB2_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MS2 w=1u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 1060 190 1060 170 {lab=iout}
C {lab_pin.sym} 1060 170 0 1 {name=l_MS2_D lab=iout}
N 1020 220 1000 220 {lab=d2}
C {lab_pin.sym} 1000 220 0 0 {name=l_MS2_G lab=d2}
N 1060 250 1060 270 {lab=s2}
C {lab_pin.sym} 1060 270 0 1 {name=l_MS2_S lab=s2}
N 1060 220 1080 220 {lab=vss}
C {lab_pin.sym} 1080 220 0 1 {name=l_MS2_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MB3 w=4u l=12u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 20 410 20 390 {lab=s3}
C {lab_pin.sym} 20 390 0 1 {name=l_MB3_D lab=s3}
N -20 440 -40 440 {lab=nref}
C {lab_pin.sym} -40 440 0 0 {name=l_MB3_G lab=nref}
N 20 470 20 490 {lab=vss}
C {lab_pin.sym} 20 490 0 1 {name=l_MB3_S lab=vss}
N 20 440 40 440 {lab=vss}
C {lab_pin.sym} 40 440 0 1 {name=l_MB3_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MS3 w=1u l=0.13u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
N 280 410 280 390 {lab=iout}
C {lab_pin.sym} 280 390 0 1 {name=l_MS3_D lab=iout}
N 240 440 220 440 {lab=d3}
C {lab_pin.sym} 220 440 0 0 {name=l_MS3_G lab=d3}
N 280 470 280 490 {lab=s3}
C {lab_pin.sym} 280 490 0 1 {name=l_MS3_S lab=s3}
N 280 440 300 440 {lab=vss}
C {lab_pin.sym} 300 440 0 1 {name=l_MS3_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MB4 w=4u l=12u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
N 540 410 540 390 {lab=s4}
C {lab_pin.sym} 540 390 0 1 {name=l_MB4_D lab=s4}
N 500 440 480 440 {lab=nref}
C {lab_pin.sym} 480 440 0 0 {name=l_MB4_G lab=nref}
N 540 470 540 490 {lab=vss}
C {lab_pin.sym} 540 490 0 1 {name=l_MB4_S lab=vss}
N 540 440 560 440 {lab=vss}
C {lab_pin.sym} 560 440 0 1 {name=l_MB4_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MS4 w=1u l=0.13u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
N 800 410 800 390 {lab=iout}
C {lab_pin.sym} 800 390 0 1 {name=l_MS4_D lab=iout}
N 760 440 740 440 {lab=d4}
C {lab_pin.sym} 740 440 0 0 {name=l_MS4_G lab=d4}
N 800 470 800 490 {lab=s4}
C {lab_pin.sym} 800 490 0 1 {name=l_MS4_S lab=s4}
N 800 440 820 440 {lab=vss}
C {lab_pin.sym} 820 440 0 1 {name=l_MS4_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=MB5 w=4u l=12u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
N 1060 410 1060 390 {lab=s5}
C {lab_pin.sym} 1060 390 0 1 {name=l_MB5_D lab=s5}
N 1020 440 1000 440 {lab=nref}
C {lab_pin.sym} 1000 440 0 0 {name=l_MB5_G lab=nref}
N 1060 470 1060 490 {lab=vss}
C {lab_pin.sym} 1060 490 0 1 {name=l_MB5_S lab=vss}
N 1060 440 1080 440 {lab=vss}
C {lab_pin.sym} 1080 440 0 1 {name=l_MB5_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MS5 w=1u l=0.13u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
N 20 630 20 610 {lab=iout}
C {lab_pin.sym} 20 610 0 1 {name=l_MS5_D lab=iout}
N -20 660 -40 660 {lab=d5}
C {lab_pin.sym} -40 660 0 0 {name=l_MS5_G lab=d5}
N 20 690 20 710 {lab=s5}
C {lab_pin.sym} 20 710 0 1 {name=l_MS5_S lab=s5}
N 20 660 40 660 {lab=vss}
C {lab_pin.sym} 40 660 0 1 {name=l_MS5_B lab=vss}
C {iopin.sym} -300 0 0 0 {name=p0 lab=iout}
C {ipin.sym} -300 40 0 0 {name=p1 lab=d0}
C {ipin.sym} -300 80 0 0 {name=p2 lab=d1}
C {ipin.sym} -300 120 0 0 {name=p3 lab=d2}
C {ipin.sym} -300 160 0 0 {name=p4 lab=d3}
C {ipin.sym} -300 200 0 0 {name=p5 lab=d4}
C {ipin.sym} -300 240 0 0 {name=p6 lab=d5}
C {iopin.sym} -300 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p8 lab=vss}
