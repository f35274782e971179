v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA (NMOS input, PMOS folding, NMOS wide-swing cascode mirror load), own rppd-set bias} -200 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RB w=0.5e-6 l=272e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 -30 0 -50 {lab=vdd}
C {lab_pin.sym} 0 -50 0 0 {name=l_RB_P lab=vdd}
N 0 30 0 50 {lab=nb}
C {lab_pin.sym} 0 50 0 0 {name=l_RB_M lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MB0 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 -30 280 -50 {lab=nb}
C {lab_pin.sym} 280 -50 0 1 {name=l_MB0_D lab=nb}
N 240 0 220 0 {lab=nb}
C {lab_pin.sym} 220 0 0 0 {name=l_MB0_G lab=nb}
N 280 30 280 50 {lab=vss}
C {lab_pin.sym} 280 50 0 1 {name=l_MB0_S lab=vss}
N 280 0 300 0 {lab=vss}
C {lab_pin.sym} 300 0 0 1 {name=l_MB0_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MT w=2u l=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 540 -30 540 -50 {lab=tail}
C {lab_pin.sym} 540 -50 0 1 {name=l_MT_D lab=tail}
N 500 0 480 0 {lab=nb}
C {lab_pin.sym} 480 0 0 0 {name=l_MT_G lab=nb}
N 540 30 540 50 {lab=vss}
C {lab_pin.sym} 540 50 0 1 {name=l_MT_S lab=vss}
N 540 0 560 0 {lab=vss}
C {lab_pin.sym} 560 0 0 1 {name=l_MT_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MB1 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800 -30 800 -50 {lab=pb}
C {lab_pin.sym} 800 -50 0 1 {name=l_MB1_D lab=pb}
N 760 0 740 0 {lab=nb}
C {lab_pin.sym} 740 0 0 0 {name=l_MB1_G lab=nb}
N 800 30 800 50 {lab=vss}
C {lab_pin.sym} 800 50 0 1 {name=l_MB1_S lab=vss}
N 800 0 820 0 {lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l_MB1_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPB w=12u l=2u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
N 1060 -30 1060 -50 {lab=vdd}
C {lab_pin.sym} 1060 -50 0 1 {name=l_MPB_S lab=vdd}
N 1020 0 1000 0 {lab=pb}
C {lab_pin.sym} 1000 0 0 0 {name=l_MPB_G lab=pb}
N 1060 30 1060 50 {lab=pb}
C {lab_pin.sym} 1060 50 0 1 {name=l_MPB_D lab=pb}
N 1060 0 1080 0 {lab=vdd}
C {lab_pin.sym} 1080 0 0 1 {name=l_MPB_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MB2 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 -30 1320 -50 {lab=pc}
C {lab_pin.sym} 1320 -50 0 1 {name=l_MB2_D lab=pc}
N 1280 0 1260 0 {lab=nb}
C {lab_pin.sym} 1260 0 0 0 {name=l_MB2_G lab=nb}
N 1320 30 1320 50 {lab=vss}
C {lab_pin.sym} 1320 50 0 1 {name=l_MB2_S lab=vss}
N 1320 0 1340 0 {lab=vss}
C {lab_pin.sym} 1340 0 0 1 {name=l_MB2_B lab=vss}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RPC w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 190 0 170 {lab=vdd}
C {lab_pin.sym} 0 170 0 0 {name=l_RPC_P lab=vdd}
N 0 250 0 270 {lab=xpc}
C {lab_pin.sym} 0 270 0 0 {name=l_RPC_M lab=xpc}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=MPCB w=20u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 190 280 170 {lab=xpc}
C {lab_pin.sym} 280 170 0 1 {name=l_MPCB_S lab=xpc}
N 240 220 220 220 {lab=pc}
C {lab_pin.sym} 220 220 0 0 {name=l_MPCB_G lab=pc}
N 280 250 280 270 {lab=pc}
C {lab_pin.sym} 280 270 0 1 {name=l_MPCB_D lab=pc}
N 280 220 300 220 {lab=vdd}
C {lab_pin.sym} 300 220 0 1 {name=l_MPCB_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MP3 w=12u l=2u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
N 540 190 540 170 {lab=vdd}
C {lab_pin.sym} 540 170 0 1 {name=l_MP3_S lab=vdd}
N 500 220 480 220 {lab=pb}
C {lab_pin.sym} 480 220 0 0 {name=l_MP3_G lab=pb}
N 540 250 540 270 {lab=nc}
C {lab_pin.sym} 540 270 0 1 {name=l_MP3_D lab=nc}
N 540 220 560 220 {lab=vdd}
C {lab_pin.sym} 560 220 0 1 {name=l_MP3_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MNCB w=12u l=2u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
N 800 190 800 170 {lab=nc}
C {lab_pin.sym} 800 170 0 1 {name=l_MNCB_D lab=nc}
N 760 220 740 220 {lab=nc}
C {lab_pin.sym} 740 220 0 0 {name=l_MNCB_G lab=nc}
N 800 250 800 270 {lab=xnc}
C {lab_pin.sym} 800 270 0 1 {name=l_MNCB_S lab=xnc}
N 800 220 820 220 {lab=vss}
C {lab_pin.sym} 820 220 0 1 {name=l_MNCB_B lab=vss}
C {sg13g2_pr/rppd.sym} 1040 220 0 0 {name=RNC w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1040 190 1040 170 {lab=xnc}
C {lab_pin.sym} 1040 170 0 0 {name=l_RNC_P lab=xnc}
N 1040 250 1040 270 {lab=vss}
C {lab_pin.sym} 1040 270 0 0 {name=l_RNC_M lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=M1 w=30u l=1.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 190 1320 170 {lab=f1}
C {lab_pin.sym} 1320 170 0 1 {name=l_M1_D lab=f1}
N 1280 220 1260 220 {lab=inp}
C {lab_pin.sym} 1260 220 0 0 {name=l_M1_G lab=inp}
N 1320 250 1320 270 {lab=tail}
C {lab_pin.sym} 1320 270 0 1 {name=l_M1_S lab=tail}
N 1320 220 1340 220 {lab=vss}
C {lab_pin.sym} 1340 220 0 1 {name=l_M1_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M2 w=30u l=1.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 410 20 390 {lab=f2}
C {lab_pin.sym} 20 390 0 1 {name=l_M2_D lab=f2}
N -20 440 -40 440 {lab=inn}
C {lab_pin.sym} -40 440 0 0 {name=l_M2_G lab=inn}
N 20 470 20 490 {lab=tail}
C {lab_pin.sym} 20 490 0 1 {name=l_M2_S lab=tail}
N 20 440 40 440 {lab=vss}
C {lab_pin.sym} 40 440 0 1 {name=l_M2_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=MP1 w=11u l=2u ng=2 m=3 model=sg13_lv_pmos spiceprefix=X}
N 280 410 280 390 {lab=vdd}
C {lab_pin.sym} 280 390 0 1 {name=l_MP1_S lab=vdd}
N 240 440 220 440 {lab=pb}
C {lab_pin.sym} 220 440 0 0 {name=l_MP1_G lab=pb}
N 280 470 280 490 {lab=f1}
C {lab_pin.sym} 280 490 0 1 {name=l_MP1_D lab=f1}
N 280 440 300 440 {lab=vdd}
C {lab_pin.sym} 300 440 0 1 {name=l_MP1_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MP2 w=11u l=2u ng=2 m=3 model=sg13_lv_pmos spiceprefix=X}
N 540 410 540 390 {lab=vdd}
C {lab_pin.sym} 540 390 0 1 {name=l_MP2_S lab=vdd}
N 500 440 480 440 {lab=pb}
C {lab_pin.sym} 480 440 0 0 {name=l_MP2_G lab=pb}
N 540 470 540 490 {lab=f2}
C {lab_pin.sym} 540 490 0 1 {name=l_MP2_D lab=f2}
N 540 440 560 440 {lab=vdd}
C {lab_pin.sym} 560 440 0 1 {name=l_MP2_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=MPC1 w=10u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 800 410 800 390 {lab=f1}
C {lab_pin.sym} 800 390 0 1 {name=l_MPC1_S lab=f1}
N 760 440 740 440 {lab=pc}
C {lab_pin.sym} 740 440 0 0 {name=l_MPC1_G lab=pc}
N 800 470 800 490 {lab=o1}
C {lab_pin.sym} 800 490 0 1 {name=l_MPC1_D lab=o1}
N 800 440 820 440 {lab=vdd}
C {lab_pin.sym} 820 440 0 1 {name=l_MPC1_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=MPC2 w=10u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1060 410 1060 390 {lab=f2}
C {lab_pin.sym} 1060 390 0 1 {name=l_MPC2_S lab=f2}
N 1020 440 1000 440 {lab=pc}
C {lab_pin.sym} 1000 440 0 0 {name=l_MPC2_G lab=pc}
N 1060 470 1060 490 {lab=out}
C {lab_pin.sym} 1060 490 0 1 {name=l_MPC2_D lab=out}
N 1060 440 1080 440 {lab=vdd}
C {lab_pin.sym} 1080 440 0 1 {name=l_MPC2_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MNC1 w=12u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 410 1320 390 {lab=o1}
C {lab_pin.sym} 1320 390 0 1 {name=l_MNC1_D lab=o1}
N 1280 440 1260 440 {lab=nc}
C {lab_pin.sym} 1260 440 0 0 {name=l_MNC1_G lab=nc}
N 1320 470 1320 490 {lab=s1}
C {lab_pin.sym} 1320 490 0 1 {name=l_MNC1_S lab=s1}
N 1320 440 1340 440 {lab=vss}
C {lab_pin.sym} 1340 440 0 1 {name=l_MNC1_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MNC2 w=12u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 630 20 610 {lab=out}
C {lab_pin.sym} 20 610 0 1 {name=l_MNC2_D lab=out}
N -20 660 -40 660 {lab=nc}
C {lab_pin.sym} -40 660 0 0 {name=l_MNC2_G lab=nc}
N 20 690 20 710 {lab=s2}
C {lab_pin.sym} 20 710 0 1 {name=l_MNC2_S lab=s2}
N 20 660 40 660 {lab=vss}
C {lab_pin.sym} 40 660 0 1 {name=l_MNC2_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=MN1 w=12u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 630 280 610 {lab=s1}
C {lab_pin.sym} 280 610 0 1 {name=l_MN1_D lab=s1}
N 240 660 220 660 {lab=o1}
C {lab_pin.sym} 220 660 0 0 {name=l_MN1_G lab=o1}
N 280 690 280 710 {lab=vss}
C {lab_pin.sym} 280 710 0 1 {name=l_MN1_S lab=vss}
N 280 660 300 660 {lab=vss}
C {lab_pin.sym} 300 660 0 1 {name=l_MN1_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=MN2 w=12u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 630 540 610 {lab=s2}
C {lab_pin.sym} 540 610 0 1 {name=l_MN2_D lab=s2}
N 500 660 480 660 {lab=o1}
C {lab_pin.sym} 480 660 0 0 {name=l_MN2_G lab=o1}
N 540 690 540 710 {lab=vss}
C {lab_pin.sym} 540 710 0 1 {name=l_MN2_S lab=vss}
N 540 660 560 660 {lab=vss}
C {lab_pin.sym} 560 660 0 1 {name=l_MN2_B lab=vss}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p2 lab=inp}
C {ipin.sym} -200 120 0 0 {name=p3 lab=inn}
C {opin.sym} -200 160 0 0 {name=p4 lab=out}
