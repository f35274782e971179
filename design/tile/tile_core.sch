v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {twnotch tile core (issue 10): the blocks as laid out in design/tile/layout/tile.py, wired as on the tile.
The LVS netlist of cell tile_core is this schematic (design/tile/layout/tile.py --steps lvs).
mux channels: 0 vss, 1 vref, 2 vss, 3 vtail, 4 iref (DAC/replica input), 5-7 vss (g1, g2, replica node a and the IF detector are not brought out by the block layouts).
lna: the laid-out LNA (core, fine SCA segment b0-b4 and coarse segment bd0-bd3, both on the dummy tank ntankd, 6-bit tail DAC d0-d5 whose output iref is the replica loop's reference).
replica loop: vtail drives the LNA tail, vref = the LNA tail node vtn.
trim_sr: sca[4:0] (fine) -> b0-b4, sca[8:5] (coarse) -> bd0-bd3, idac[5:0] -> d5-d0; lna_en left open (the LNA has no enable input).} -600 -500 0 0 0.3 0.3 {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -700 -240 0 0 {name=p3 lab=rf_in_c}
C {iopin.sym} -700 -210 0 0 {name=p4 lab=rf_out_c}
C {iopin.sym} -700 -180 0 0 {name=p5 lab=buf_out_c}
C {iopin.sym} -700 -150 0 0 {name=p6 lab=iref_c}
C {iopin.sym} -700 -120 0 0 {name=p7 lab=ibias_c}
C {ipin.sym} -700 -90 0 0 {name=p8 lab=sr_clk_c}
C {ipin.sym} -700 -60 0 0 {name=p9 lab=sr_rst_n_c}
C {ipin.sym} -700 -30 0 0 {name=p10 lab=sr_sdi_c}
C {ipin.sym} -700 0 0 0 {name=p11 lab=sr_ld_c}
C {ipin.sym} -700 30 0 0 {name=p12 lab=sr_rb_c}
C {opin.sym} -700 60 0 0 {name=p13 lab=sr_sdo_c}
C {lna.sym} 400 0 0 0 {name=xlna}
C {lab_pin.sym} 320.0 0.0 0 0 {name=l_xlna_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320.0 20.0 0 0 {name=l_xlna_gnd sig_type=std_logic lab=vss}
C {lab_pin.sym} 320.0 40.0 0 0 {name=l_xlna_in sig_type=std_logic lab=rf_in_c}
C {lab_pin.sym} 320.0 60.0 0 0 {name=l_xlna_b0 sig_type=std_logic lab=sca0}
C {lab_pin.sym} 320.0 80.0 0 0 {name=l_xlna_b1 sig_type=std_logic lab=sca1}
C {lab_pin.sym} 320.0 100.0 0 0 {name=l_xlna_b2 sig_type=std_logic lab=sca2}
C {lab_pin.sym} 320.0 120.0 0 0 {name=l_xlna_b3 sig_type=std_logic lab=sca3}
C {lab_pin.sym} 320.0 360.0 0 0 {name=l_xlna_b4 sig_type=std_logic lab=sca4}
C {lab_pin.sym} 320.0 140.0 0 0 {name=l_xlna_bd0 sig_type=std_logic lab=sca5}
C {lab_pin.sym} 320.0 160.0 0 0 {name=l_xlna_bd1 sig_type=std_logic lab=sca6}
C {lab_pin.sym} 320.0 180.0 0 0 {name=l_xlna_bd2 sig_type=std_logic lab=sca7}
C {lab_pin.sym} 320.0 200.0 0 0 {name=l_xlna_bd3 sig_type=std_logic lab=sca8}
C {lab_pin.sym} 320.0 220.0 0 0 {name=l_xlna_d0 sig_type=std_logic lab=idac0}
C {lab_pin.sym} 320.0 240.0 0 0 {name=l_xlna_d1 sig_type=std_logic lab=idac1}
C {lab_pin.sym} 320.0 260.0 0 0 {name=l_xlna_d2 sig_type=std_logic lab=idac2}
C {lab_pin.sym} 320.0 280.0 0 0 {name=l_xlna_d3 sig_type=std_logic lab=idac3}
C {lab_pin.sym} 320.0 300.0 0 0 {name=l_xlna_d4 sig_type=std_logic lab=idac4}
C {lab_pin.sym} 320.0 320.0 0 0 {name=l_xlna_d5 sig_type=std_logic lab=idac5}
C {lab_pin.sym} 320.0 340.0 0 0 {name=l_xlna_vtail sig_type=std_logic lab=vtail}
C {lab_pin.sym} 480.0 0.0 2 0 {name=l_xlna_out sig_type=std_logic lab=rf_out_c}
C {lab_pin.sym} 480.0 20.0 2 0 {name=l_xlna_vtn sig_type=std_logic lab=vref}
C {lab_pin.sym} 480.0 40.0 2 0 {name=l_xlna_iref sig_type=std_logic lab=iref_c}
C {../ota/replica_loop.sym} 0 0 0 0 {name=xrep}
C {lab_pin.sym} -80.0 0.0 0 0 {name=l_xrep_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80.0 20.0 0 0 {name=l_xrep_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} -80.0 40.0 0 0 {name=l_xrep_iref sig_type=std_logic lab=iref_c}
C {lab_pin.sym} 80.0 0.0 2 0 {name=l_xrep_vtail sig_type=std_logic lab=vtail}
C {lab_pin.sym} 80.0 20.0 2 0 {name=l_xrep_vref sig_type=std_logic lab=vref}
C {../opamp/opamp.sym} 0 300 0 0 {name=xbuf}
C {lab_pin.sym} -80.0 300.0 0 0 {name=l_xbuf_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80.0 320.0 0 0 {name=l_xbuf_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} -80.0 340.0 0 0 {name=l_xbuf_inp sig_type=std_logic lab=mux_com}
C {lab_pin.sym} -80.0 360.0 0 0 {name=l_xbuf_inn sig_type=std_logic lab=buf_out_c}
C {lab_pin.sym} -80.0 380.0 0 0 {name=l_xbuf_ibias sig_type=std_logic lab=ibias_c}
C {lab_pin.sym} -80.0 400.0 0 0 {name=l_xbuf_en sig_type=std_logic lab=mux_en}
C {lab_pin.sym} 80.0 300.0 2 0 {name=l_xbuf_out sig_type=std_logic lab=buf_out_c}
C {../mux/mux.sym} -300 300 0 0 {name=xmux}
C {lab_pin.sym} -380.0 300.0 0 0 {name=l_xmux_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380.0 320.0 0 0 {name=l_xmux_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} -380.0 340.0 0 0 {name=l_xmux_in0 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380.0 360.0 0 0 {name=l_xmux_in1 sig_type=std_logic lab=vref}
C {lab_pin.sym} -380.0 380.0 0 0 {name=l_xmux_in2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380.0 400.0 0 0 {name=l_xmux_in3 sig_type=std_logic lab=vtail}
C {lab_pin.sym} -380.0 420.0 0 0 {name=l_xmux_in4 sig_type=std_logic lab=iref_c}
C {lab_pin.sym} -380.0 440.0 0 0 {name=l_xmux_in5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380.0 460.0 0 0 {name=l_xmux_in6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380.0 480.0 0 0 {name=l_xmux_in7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220.0 300.0 2 0 {name=l_xmux_com sig_type=std_logic lab=mux_com}
C {lab_pin.sym} -220.0 320.0 2 0 {name=l_xmux_sel0 sig_type=std_logic lab=mux_sel0}
C {lab_pin.sym} -220.0 340.0 2 0 {name=l_xmux_sel1 sig_type=std_logic lab=mux_sel1}
C {lab_pin.sym} -220.0 360.0 2 0 {name=l_xmux_sel2 sig_type=std_logic lab=mux_sel2}
C {lab_pin.sym} -220.0 380.0 2 0 {name=l_xmux_en sig_type=std_logic lab=mux_en}
C {trim_sr.sym} -1200 0 0 0 {name=xsr}
C {lab_pin.sym} -1280 0.0 0 0 {name=l_xsr_clk sig_type=std_logic lab=sr_clk_c}
C {lab_pin.sym} -1280 20.0 0 0 {name=l_xsr_rst_n sig_type=std_logic lab=sr_rst_n_c}
C {lab_pin.sym} -1280 40.0 0 0 {name=l_xsr_sdi sig_type=std_logic lab=sr_sdi_c}
C {lab_pin.sym} -1280 60.0 0 0 {name=l_xsr_ld sig_type=std_logic lab=sr_ld_c}
C {lab_pin.sym} -1280 80.0 0 0 {name=l_xsr_rb sig_type=std_logic lab=sr_rb_c}
C {lab_pin.sym} -1280 100.0 0 0 {name=l_xsr_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1280 120.0 0 0 {name=l_xsr_VSS sig_type=std_logic lab=vss}
C {lab_pin.sym} -1120 0.0 2 0 {name=l_xsr_sdo sig_type=std_logic lab=sr_sdo_c}
C {lab_pin.sym} -1120 20.0 2 0 {name=l_xsr_lna_en sig_type=std_logic lab=lna_en}
C {lab_pin.sym} -1120 40.0 2 0 {name=l_xsr_mux_en sig_type=std_logic lab=mux_en}
C {lab_pin.sym} -1120 60.0 2 0 {name=l_xsr_mux_sel_0_ sig_type=std_logic lab=mux_sel0}
C {lab_pin.sym} -1120 80.0 2 0 {name=l_xsr_mux_sel_1_ sig_type=std_logic lab=mux_sel1}
C {lab_pin.sym} -1120 100.0 2 0 {name=l_xsr_mux_sel_2_ sig_type=std_logic lab=mux_sel2}
C {lab_pin.sym} -1120 120.0 2 0 {name=l_xsr_idac_0_ sig_type=std_logic lab=idac0}
C {lab_pin.sym} -1120 140.0 2 0 {name=l_xsr_idac_1_ sig_type=std_logic lab=idac1}
C {lab_pin.sym} -1120 160.0 2 0 {name=l_xsr_idac_2_ sig_type=std_logic lab=idac2}
C {lab_pin.sym} -1120 180.0 2 0 {name=l_xsr_idac_3_ sig_type=std_logic lab=idac3}
C {lab_pin.sym} -1120 200.0 2 0 {name=l_xsr_idac_4_ sig_type=std_logic lab=idac4}
C {lab_pin.sym} -1120 220.0 2 0 {name=l_xsr_idac_5_ sig_type=std_logic lab=idac5}
C {lab_pin.sym} -1120 240.0 2 0 {name=l_xsr_sca_0_ sig_type=std_logic lab=sca0}
C {lab_pin.sym} -1120 260.0 2 0 {name=l_xsr_sca_1_ sig_type=std_logic lab=sca1}
C {lab_pin.sym} -1120 280.0 2 0 {name=l_xsr_sca_2_ sig_type=std_logic lab=sca2}
C {lab_pin.sym} -1120 300.0 2 0 {name=l_xsr_sca_3_ sig_type=std_logic lab=sca3}
C {lab_pin.sym} -1120 320.0 2 0 {name=l_xsr_sca_4_ sig_type=std_logic lab=sca4}
C {lab_pin.sym} -1120 340.0 2 0 {name=l_xsr_sca_5_ sig_type=std_logic lab=sca5}
C {lab_pin.sym} -1120 360.0 2 0 {name=l_xsr_sca_6_ sig_type=std_logic lab=sca6}
C {lab_pin.sym} -1120 380.0 2 0 {name=l_xsr_sca_7_ sig_type=std_logic lab=sca7}
C {lab_pin.sym} -1120 400.0 2 0 {name=l_xsr_sca_8_ sig_type=std_logic lab=sca8}
