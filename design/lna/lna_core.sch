v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core: inductively degenerated CS LNA (M1, Ls, Ld; off-chip Lg in bench) -> PMOS notch stage M2 whose source
tank Ln||Cn (+SCA at port ntank) resonates at the image; NMOS cross-coupled negative-Gm pair M3/M4 with dummy tank
Lnd||Cnd (+SCA at ntankd), tail Mt (10 fingers of 4 um = 5x the replica MREP, 2 such fingers, of design/ota/replica_loop.sch: tail = 10 x DAC) driven at its gate
vtail by the replica loop; the loop holds its replica's drain at vtn = the tail node nt through Rtf/Ctf (RF filter). Bias: Rref/Mb1 mirror, Mbn/Mbp for M2.} -600 -300 0 0 0.3 0.3 {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 40 0 0 {name=p2 lab=gnd}
C {ipin.sym} -500 80 0 0 {name=p3 lab=in}
C {opin.sym} -500 120 0 0 {name=p4 lab=out}
C {iopin.sym} -500 160 0 0 {name=p5 lab=ntank}
C {iopin.sym} -500 200 0 0 {name=p6 lab=ntankd}
C {ipin.sym} -500 240 0 0 {name=p7 lab=vtail}
C {opin.sym} -500 280 0 0 {name=p8 lab=vtn}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cin w=40e-6 l=40e-6 m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_Cin_c0 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l_Cin_c1 sig_type=std_logic lab=g1}
C {sg13g2_pr/rppd.sym} 250 0 0 0 {name=Rbg1 w=0.5e-6 l=20e-6 m=1 b=0 body=gnd model=rppd spiceprefix=X}
C {lab_pin.sym} 250 -30 0 0 {name=l_Rbg1_P sig_type=std_logic lab=g1}
C {lab_pin.sym} 250 30 0 0 {name=l_Rbg1_M sig_type=std_logic lab=vb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M1 w=100u l=0.26u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l_M1_D sig_type=std_logic lab=d1}
C {lab_pin.sym} 480 0 0 1 {name=l_M1_G sig_type=std_logic lab=g1}
C {lab_pin.sym} 520 30 0 0 {name=l_M1_S sig_type=std_logic lab=s1}
C {lab_pin.sym} 520 0 0 0 {name=l_M1_B sig_type=std_logic lab=gnd}
C {spiral.sym} 750 0 0 0 {name=Ls model=sp_ls spiceprefix=X}
C {lab_pin.sym} 750 -30 0 0 {name=l_Ls_p1 sig_type=std_logic lab=s1}
C {lab_pin.sym} 750 30 0 0 {name=l_Ls_p2 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 770 0 0 0 {name=l_Ls_sub sig_type=std_logic lab=gnd}
C {spiral.sym} 1000 0 0 0 {name=Ld model=sp_ld spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l_Ld_p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 30 0 0 {name=l_Ld_p2 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1020 0 0 0 {name=l_Ld_sub sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1250 0 0 0 {name=Cd w=21e-6 l=21e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1250 -30 0 0 {name=l_Cd_c0 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1250 30 0 0 {name=l_Cd_c1 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=Rref w=0.5e-6 l=20e-6 m=1 b=0 body=gnd model=rppd spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l_Rref_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 280 0 0 {name=l_Rref_M sig_type=std_logic lab=vb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 250 0 0 {name=Mb1 w=6.6u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 220 0 0 {name=l_Mb1_D sig_type=std_logic lab=vb1}
C {lab_pin.sym} 230 250 0 1 {name=l_Mb1_G sig_type=std_logic lab=vb1}
C {lab_pin.sym} 270 280 0 0 {name=l_Mb1_S sig_type=std_logic lab=gnd}
C {lab_pin.sym} 270 250 0 0 {name=l_Mb1_B sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 500 250 0 0 {name=Cc w=35e-6 l=35e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l_Cc_c0 sig_type=std_logic lab=d1}
C {lab_pin.sym} 500 280 0 0 {name=l_Cc_c1 sig_type=std_logic lab=g2}
C {sg13g2_pr/rppd.sym} 750 250 0 0 {name=Rbg2 w=0.5e-6 l=20e-6 m=1 b=0 body=gnd model=rppd spiceprefix=X}
C {lab_pin.sym} 750 220 0 0 {name=l_Rbg2_P sig_type=std_logic lab=g2}
C {lab_pin.sym} 750 280 0 0 {name=l_Rbg2_M sig_type=std_logic lab=vb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=M2 w=80u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 280 0 0 {name=l_M2_D sig_type=std_logic lab=out}
C {lab_pin.sym} 980 250 0 1 {name=l_M2_G sig_type=std_logic lab=g2}
C {lab_pin.sym} 1020 220 0 0 {name=l_M2_S sig_type=std_logic lab=ntank}
C {lab_pin.sym} 1020 250 0 0 {name=l_M2_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1250 250 0 0 {name=RL w=2e-6 l=2.3e-6 m=1 b=0 body=gnd model=rppd spiceprefix=X}
C {lab_pin.sym} 1250 220 0 0 {name=l_RL_P sig_type=std_logic lab=out}
C {lab_pin.sym} 1250 280 0 0 {name=l_RL_M sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Mbp w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l_Mbp_D sig_type=std_logic lab=vb2}
C {lab_pin.sym} -20 500 0 1 {name=l_Mbp_G sig_type=std_logic lab=vb2}
C {lab_pin.sym} 20 470 0 0 {name=l_Mbp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l_Mbp_B sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=Mbn w=6.6u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 470 0 0 {name=l_Mbn_D sig_type=std_logic lab=vb2}
C {lab_pin.sym} 230 500 0 1 {name=l_Mbn_G sig_type=std_logic lab=vb1}
C {lab_pin.sym} 270 530 0 0 {name=l_Mbn_S sig_type=std_logic lab=gnd}
C {lab_pin.sym} 270 500 0 0 {name=l_Mbn_B sig_type=std_logic lab=gnd}
C {spiral.sym} 500 500 0 0 {name=Ln model=sp_ln spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l_Ln_p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 530 0 0 {name=l_Ln_p2 sig_type=std_logic lab=ntank}
C {lab_pin.sym} 520 500 0 0 {name=l_Ln_sub sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 750 500 0 0 {name=Cn w=34.4e-6 l=34.4e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 750 470 0 0 {name=l_Cn_c0 sig_type=std_logic lab=ntank}
C {lab_pin.sym} 750 530 0 0 {name=l_Cn_c1 sig_type=std_logic lab=gnd}
C {spiral.sym} 1000 500 0 0 {name=Lnd model=sp_lnd spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l_Lnd_p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 530 0 0 {name=l_Lnd_p2 sig_type=std_logic lab=ntankd}
C {lab_pin.sym} 1020 500 0 0 {name=l_Lnd_sub sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1250 500 0 0 {name=Cnd w=34.4e-6 l=34.4e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1250 470 0 0 {name=l_Cnd_c0 sig_type=std_logic lab=ntankd}
C {lab_pin.sym} 1250 530 0 0 {name=l_Cnd_c1 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M3 w=80u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l_M3_D sig_type=std_logic lab=ntank}
C {lab_pin.sym} -20 750 0 1 {name=l_M3_G sig_type=std_logic lab=ntankd}
C {lab_pin.sym} 20 780 0 0 {name=l_M3_S sig_type=std_logic lab=nt}
C {lab_pin.sym} 20 750 0 0 {name=l_M3_B sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 750 0 0 {name=M4 w=80u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 720 0 0 {name=l_M4_D sig_type=std_logic lab=ntankd}
C {lab_pin.sym} 230 750 0 1 {name=l_M4_G sig_type=std_logic lab=ntank}
C {lab_pin.sym} 270 780 0 0 {name=l_M4_S sig_type=std_logic lab=nt}
C {lab_pin.sym} 270 750 0 0 {name=l_M4_B sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=Mt w=40u l=0.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 720 0 0 {name=l_Mt_D sig_type=std_logic lab=nt}
C {lab_pin.sym} 480 750 0 1 {name=l_Mt_G sig_type=std_logic lab=vtail}
C {lab_pin.sym} 520 780 0 0 {name=l_Mt_S sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 750 0 0 {name=l_Mt_B sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 750 750 0 0 {name=Rtf w=0.5e-6 l=300e-6 m=1 b=0 body=gnd model=rppd spiceprefix=X}
C {lab_pin.sym} 750 720 0 0 {name=l_Rtf_P sig_type=std_logic lab=nt}
C {lab_pin.sym} 750 780 0 0 {name=l_Rtf_M sig_type=std_logic lab=vtn}
C {sg13g2_pr/cap_cmim.sym} 1250 750 0 0 {name=Ctf w=36e-6 l=36e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1250 720 0 0 {name=l_Ctf_c0 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 1250 780 0 0 {name=l_Ctf_c1 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1000 750 0 0 {name=Cdec w=60e-6 l=60e-6 m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1000 720 0 0 {name=l_Cdec_c0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 780 0 0 {name=l_Cdec_c1 sig_type=std_logic lab=gnd}
