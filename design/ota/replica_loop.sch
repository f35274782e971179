v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica loop: OTA holds replica drain a at vref (input: the real tail's drain level, filtered, from lna_core vtn) so the replica carries iref; vtail drives the negative-Gm tail} -200 -260 0 0 0.4 0.4 {}
C {ota.sym} 0 0 0 0 {name=XOTA}
N -80 0 -100 0 {lab=vdd}
C {lab_pin.sym} -100 0 0 0 {name=l_XOTA_vdd lab=vdd}
N -80 20 -100 20 {lab=vss}
C {lab_pin.sym} -100 20 0 0 {name=l_XOTA_vss lab=vss}
N -80 40 -100 40 {lab=a}
C {lab_pin.sym} -100 40 0 0 {name=l_XOTA_inp lab=a}
N -80 60 -100 60 {lab=vref}
C {lab_pin.sym} -100 60 0 0 {name=l_XOTA_inn lab=vref}
N 80 0 100 0 {lab=vtail}
C {lab_pin.sym} 100 0 0 1 {name=l_XOTA_out lab=vtail}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MR1 w=40u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 -30 280 -50 {lab=vdd}
C {lab_pin.sym} 280 -50 0 1 {name=l_MR1_S lab=vdd}
N 240 0 220 0 {lab=g}
C {lab_pin.sym} 220 0 0 0 {name=l_MR1_G lab=g}
N 280 30 280 50 {lab=n1}
C {lab_pin.sym} 280 50 0 1 {name=l_MR1_D lab=n1}
N 280 0 300 0 {lab=vdd}
C {lab_pin.sym} 300 0 0 1 {name=l_MR1_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MR1C w=30u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 -30 540 -50 {lab=n1}
C {lab_pin.sym} 540 -50 0 1 {name=l_MR1C_S lab=n1}
N 500 0 480 0 {lab=iref}
C {lab_pin.sym} 480 0 0 0 {name=l_MR1C_G lab=iref}
N 540 30 540 50 {lab=g}
C {lab_pin.sym} 540 50 0 1 {name=l_MR1C_D lab=g}
N 540 0 560 0 {lab=vdd}
C {lab_pin.sym} 560 0 0 1 {name=l_MR1C_B lab=vdd}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RREF w=2.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 780 -30 780 -50 {lab=g}
C {lab_pin.sym} 780 -50 0 0 {name=l_RREF_P lab=g}
N 780 30 780 50 {lab=iref}
C {lab_pin.sym} 780 50 0 0 {name=l_RREF_M lab=iref}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MR2 w=80u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1060 -30 1060 -50 {lab=vdd}
C {lab_pin.sym} 1060 -50 0 1 {name=l_MR2_S lab=vdd}
N 1020 0 1000 0 {lab=g}
C {lab_pin.sym} 1000 0 0 0 {name=l_MR2_G lab=g}
N 1060 30 1060 50 {lab=n2}
C {lab_pin.sym} 1060 50 0 1 {name=l_MR2_D lab=n2}
N 1060 0 1080 0 {lab=vdd}
C {lab_pin.sym} 1080 0 0 1 {name=l_MR2_B lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MR2C w=60u l=0.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 -30 1320 -50 {lab=n2}
C {lab_pin.sym} 1320 -50 0 1 {name=l_MR2C_S lab=n2}
N 1280 0 1260 0 {lab=iref}
C {lab_pin.sym} 1260 0 0 0 {name=l_MR2C_G lab=iref}
N 1320 30 1320 50 {lab=a}
C {lab_pin.sym} 1320 50 0 1 {name=l_MR2C_D lab=a}
N 1320 0 1340 0 {lab=vdd}
C {lab_pin.sym} 1340 0 0 1 {name=l_MR2C_B lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MREP w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 190 20 170 {lab=a}
C {lab_pin.sym} 20 170 0 1 {name=l_MREP_D lab=a}
N -20 220 -40 220 {lab=vtail}
C {lab_pin.sym} -40 220 0 0 {name=l_MREP_G lab=vtail}
N 20 250 20 270 {lab=vss}
C {lab_pin.sym} 20 270 0 1 {name=l_MREP_S lab=vss}
N 20 220 40 220 {lab=vss}
C {lab_pin.sym} 40 220 0 1 {name=l_MREP_B lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 220 0 0 {name=CC w=50e-6 l=50e-6 model=cap_cmim spiceprefix=X m=1}
N 260 190 260 170 {lab=vtail}
C {lab_pin.sym} 260 170 0 0 {name=l_CC_c0 lab=vtail}
N 260 250 260 270 {lab=cz}
C {lab_pin.sym} 260 270 0 0 {name=l_CC_c1 lab=cz}
C {sg13g2_pr/rppd.sym} 520 220 0 0 {name=RZ w=5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 520 190 520 170 {lab=cz}
C {lab_pin.sym} 520 170 0 0 {name=l_RZ_P lab=cz}
N 520 250 520 270 {lab=a}
C {lab_pin.sym} 520 270 0 0 {name=l_RZ_M lab=a}
C {iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p2 lab=iref}
C {opin.sym} -200 120 0 0 {name=p3 lab=vtail}
C {ipin.sym} -200 160 0 0 {name=p4 lab=vref}
