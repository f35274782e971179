v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {twnotch tile (issue 10): the kit IO cells (by reference, design/tile/io/*.sym) and the tile core (tile_core.sch).
Layout: design/tile/layout/tile.py (pad order and positions: docs/measurement-plan.md section 1).
IOPadAnalog passes its pad straight to the core (pin pad on both edges); IOPadIn gives the core p2c, IOPadOut4mA takes c2p.
Corner and filler cells carry only the ring rails and are not drawn here.} -800 -700 0 0 0.3 0.3 {}
C {iopin.sym} -900 -400 0 0 {name=p1 lab=rf_in}
C {iopin.sym} -900 -370 0 0 {name=p2 lab=rf_out}
C {iopin.sym} -900 -340 0 0 {name=p3 lab=buf_out}
C {iopin.sym} -900 -310 0 0 {name=p4 lab=iref}
C {iopin.sym} -900 -280 0 0 {name=p5 lab=ibias}
C {ipin.sym} -900 -250 0 0 {name=p6 lab=sr_clk}
C {ipin.sym} -900 -220 0 0 {name=p7 lab=sr_rst_n}
C {ipin.sym} -900 -190 0 0 {name=p8 lab=sr_sdi}
C {ipin.sym} -900 -160 0 0 {name=p9 lab=sr_ld}
C {ipin.sym} -900 -130 0 0 {name=p10 lab=sr_rb}
C {opin.sym} -900 -100 0 0 {name=p11 lab=sr_sdo}
C {iopin.sym} -900 -70 0 0 {name=p12 lab=vdd}
C {iopin.sym} -900 -40 0 0 {name=p13 lab=vss}
C {iopin.sym} -900 -10 0 0 {name=p14 lab=iovdd}
C {iopin.sym} -900 20 0 0 {name=p15 lab=iovss}
C {tile_core.sym} 0 0 0 0 {name=xcore}
C {lab_pin.sym} -80 0 0 0 {name=l_xcore_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 20 0 0 {name=l_xcore_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 40 0 0 {name=l_xcore_rf_in_c sig_type=std_logic lab=rf_in}
C {lab_pin.sym} -80 60 0 0 {name=l_xcore_rf_out_c sig_type=std_logic lab=rf_out}
C {lab_pin.sym} -80 80 0 0 {name=l_xcore_buf_out_c sig_type=std_logic lab=buf_out}
C {lab_pin.sym} -80 100 0 0 {name=l_xcore_iref_c sig_type=std_logic lab=iref}
C {lab_pin.sym} -80 120 0 0 {name=l_xcore_ibias_c sig_type=std_logic lab=ibias}
C {lab_pin.sym} -80 140 0 0 {name=l_xcore_sr_clk_c sig_type=std_logic lab=sr_clk_c}
C {lab_pin.sym} -80 160 0 0 {name=l_xcore_sr_rst_n_c sig_type=std_logic lab=sr_rst_n_c}
C {lab_pin.sym} -80 180 0 0 {name=l_xcore_sr_sdi_c sig_type=std_logic lab=sr_sdi_c}
C {lab_pin.sym} -80 200 0 0 {name=l_xcore_sr_ld_c sig_type=std_logic lab=sr_ld_c}
C {lab_pin.sym} -80 220 0 0 {name=l_xcore_sr_rb_c sig_type=std_logic lab=sr_rb_c}
C {lab_pin.sym} 80 0 2 0 {name=l_xcore_sr_sdo_c sig_type=std_logic lab=sr_sdo_c}
C {io/sg13g2_IOPadVss.sym} 600 -300 0 0 {name=xpad_vss_1}
C {lab_pin.sym} 520 -300 0 0 {name=l_xpad_vss_1_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -280 0 0 {name=l_xpad_vss_1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -260 0 0 {name=l_xpad_vss_1_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 520 -240 0 0 {name=l_xpad_vss_1_iovdd sig_type=std_logic lab=iovdd}
C {io/sg13g2_IOPadIOVss.sym} 850 -300 0 0 {name=xpad_iovss}
C {lab_pin.sym} 770 -300 0 0 {name=l_xpad_iovss_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 -280 0 0 {name=l_xpad_iovss_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 -260 0 0 {name=l_xpad_iovss_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 770 -240 0 0 {name=l_xpad_iovss_iovdd sig_type=std_logic lab=iovdd}
C {io/sg13g2_IOPadVdd.sym} 1100 -300 0 0 {name=xpad_vdd_1}
C {lab_pin.sym} 1020 -300 0 0 {name=l_xpad_vdd_1_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -280 0 0 {name=l_xpad_vdd_1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -260 0 0 {name=l_xpad_vdd_1_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 1020 -240 0 0 {name=l_xpad_vdd_1_iovdd sig_type=std_logic lab=iovdd}
C {io/sg13g2_IOPadVdd.sym} 1350 -300 0 0 {name=xpad_vdd_2}
C {lab_pin.sym} 1270 -300 0 0 {name=l_xpad_vdd_2_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 -280 0 0 {name=l_xpad_vdd_2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 -260 0 0 {name=l_xpad_vdd_2_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 1270 -240 0 0 {name=l_xpad_vdd_2_iovdd sig_type=std_logic lab=iovdd}
C {io/sg13g2_IOPadVss.sym} 1600 -300 0 0 {name=xpad_vss_2}
C {lab_pin.sym} 1520 -300 0 0 {name=l_xpad_vss_2_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -280 0 0 {name=l_xpad_vss_2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -260 0 0 {name=l_xpad_vss_2_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 1520 -240 0 0 {name=l_xpad_vss_2_iovdd sig_type=std_logic lab=iovdd}
C {io/sg13g2_IOPadVss.sym} 1850 -300 0 0 {name=xpad_vss_3}
C {lab_pin.sym} 1770 -300 0 0 {name=l_xpad_vss_3_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 -280 0 0 {name=l_xpad_vss_3_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1770 -260 0 0 {name=l_xpad_vss_3_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 1770 -240 0 0 {name=l_xpad_vss_3_iovdd sig_type=std_logic lab=iovdd}
C {io/sg13g2_IOPadAnalog.sym} 600 -80 0 0 {name=xpad_rf_out}
C {lab_pin.sym} 520 -80 0 0 {name=l_xpad_rf_out_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -60 0 0 {name=l_xpad_rf_out_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -40 0 0 {name=l_xpad_rf_out_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 520 -20 0 0 {name=l_xpad_rf_out_iovdd sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 520 0 0 0 {name=l_xpad_rf_out_pad sig_type=std_logic lab=rf_out}
C {lab_pin.sym} 520 20 0 0 {name=l_xpad_rf_out_padres sig_type=std_logic lab=rf_out_padres}
C {io/sg13g2_IOPadVss.sym} 850 -80 0 0 {name=xpad_vss_4}
C {lab_pin.sym} 770 -80 0 0 {name=l_xpad_vss_4_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 -60 0 0 {name=l_xpad_vss_4_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 -40 0 0 {name=l_xpad_vss_4_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 770 -20 0 0 {name=l_xpad_vss_4_iovdd sig_type=std_logic lab=iovdd}
C {io/sg13g2_IOPadAnalog.sym} 1100 -80 0 0 {name=xpad_rf_in}
C {lab_pin.sym} 1020 -80 0 0 {name=l_xpad_rf_in_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -60 0 0 {name=l_xpad_rf_in_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -40 0 0 {name=l_xpad_rf_in_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 1020 -20 0 0 {name=l_xpad_rf_in_iovdd sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 1020 0 0 0 {name=l_xpad_rf_in_pad sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 1020 20 0 0 {name=l_xpad_rf_in_padres sig_type=std_logic lab=rf_in_padres}
C {io/sg13g2_IOPadVss.sym} 1350 -80 0 0 {name=xpad_vss_5}
C {lab_pin.sym} 1270 -80 0 0 {name=l_xpad_vss_5_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 -60 0 0 {name=l_xpad_vss_5_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 -40 0 0 {name=l_xpad_vss_5_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 1270 -20 0 0 {name=l_xpad_vss_5_iovdd sig_type=std_logic lab=iovdd}
C {io/sg13g2_IOPadVss.sym} 1600 -80 0 0 {name=xpad_vss_6}
C {lab_pin.sym} 1520 -80 0 0 {name=l_xpad_vss_6_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -60 0 0 {name=l_xpad_vss_6_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -40 0 0 {name=l_xpad_vss_6_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 1520 -20 0 0 {name=l_xpad_vss_6_iovdd sig_type=std_logic lab=iovdd}
C {io/sg13g2_IOPadAnalog.sym} 1850 -80 0 0 {name=xpad_ibias}
C {lab_pin.sym} 1770 -80 0 0 {name=l_xpad_ibias_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 -60 0 0 {name=l_xpad_ibias_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1770 -40 0 0 {name=l_xpad_ibias_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 1770 -20 0 0 {name=l_xpad_ibias_iovdd sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 1770 0 0 0 {name=l_xpad_ibias_pad sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1770 20 0 0 {name=l_xpad_ibias_padres sig_type=std_logic lab=ibias_padres}
C {io/sg13g2_IOPadAnalog.sym} 600 140 0 0 {name=xpad_iref}
C {lab_pin.sym} 520 140 0 0 {name=l_xpad_iref_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 160 0 0 {name=l_xpad_iref_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 180 0 0 {name=l_xpad_iref_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 520 200 0 0 {name=l_xpad_iref_iovdd sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 520 220 0 0 {name=l_xpad_iref_pad sig_type=std_logic lab=iref}
C {lab_pin.sym} 520 240 0 0 {name=l_xpad_iref_padres sig_type=std_logic lab=iref_padres}
C {io/sg13g2_IOPadIOVdd.sym} 850 140 0 0 {name=xpad_iovdd}
C {lab_pin.sym} 770 140 0 0 {name=l_xpad_iovdd_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 160 0 0 {name=l_xpad_iovdd_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 180 0 0 {name=l_xpad_iovdd_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 770 200 0 0 {name=l_xpad_iovdd_iovdd sig_type=std_logic lab=iovdd}
C {io/sg13g2_IOPadAnalog.sym} 1100 140 0 0 {name=xpad_buf_out}
C {lab_pin.sym} 1020 140 0 0 {name=l_xpad_buf_out_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 160 0 0 {name=l_xpad_buf_out_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 180 0 0 {name=l_xpad_buf_out_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 1020 200 0 0 {name=l_xpad_buf_out_iovdd sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 1020 220 0 0 {name=l_xpad_buf_out_pad sig_type=std_logic lab=buf_out}
C {lab_pin.sym} 1020 240 0 0 {name=l_xpad_buf_out_padres sig_type=std_logic lab=buf_out_padres}
C {io/sg13g2_IOPadVss.sym} 1350 140 0 0 {name=xpad_vss_7}
C {lab_pin.sym} 1270 140 0 0 {name=l_xpad_vss_7_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 160 0 0 {name=l_xpad_vss_7_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 180 0 0 {name=l_xpad_vss_7_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 1270 200 0 0 {name=l_xpad_vss_7_iovdd sig_type=std_logic lab=iovdd}
C {io/sg13g2_IOPadOut4mA.sym} 1600 140 0 0 {name=xpad_sr_sdo}
C {lab_pin.sym} 1520 140 0 0 {name=l_xpad_sr_sdo_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 160 0 0 {name=l_xpad_sr_sdo_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 180 0 0 {name=l_xpad_sr_sdo_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 1520 200 0 0 {name=l_xpad_sr_sdo_iovdd sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 1520 220 0 0 {name=l_xpad_sr_sdo_c2p sig_type=std_logic lab=sr_sdo_c}
C {lab_pin.sym} 1520 240 0 0 {name=l_xpad_sr_sdo_pad sig_type=std_logic lab=sr_sdo}
C {io/sg13g2_IOPadIn.sym} 1850 140 0 0 {name=xpad_sr_rb}
C {lab_pin.sym} 1770 140 0 0 {name=l_xpad_sr_rb_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 160 0 0 {name=l_xpad_sr_rb_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1770 180 0 0 {name=l_xpad_sr_rb_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 1770 200 0 0 {name=l_xpad_sr_rb_iovdd sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 1770 220 0 0 {name=l_xpad_sr_rb_p2c sig_type=std_logic lab=sr_rb_c}
C {lab_pin.sym} 1770 240 0 0 {name=l_xpad_sr_rb_pad sig_type=std_logic lab=sr_rb}
C {io/sg13g2_IOPadIn.sym} 600 360 0 0 {name=xpad_sr_ld}
C {lab_pin.sym} 520 360 0 0 {name=l_xpad_sr_ld_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 380 0 0 {name=l_xpad_sr_ld_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 400 0 0 {name=l_xpad_sr_ld_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 520 420 0 0 {name=l_xpad_sr_ld_iovdd sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 520 440 0 0 {name=l_xpad_sr_ld_p2c sig_type=std_logic lab=sr_ld_c}
C {lab_pin.sym} 520 460 0 0 {name=l_xpad_sr_ld_pad sig_type=std_logic lab=sr_ld}
C {io/sg13g2_IOPadIn.sym} 850 360 0 0 {name=xpad_sr_sdi}
C {lab_pin.sym} 770 360 0 0 {name=l_xpad_sr_sdi_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 380 0 0 {name=l_xpad_sr_sdi_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 400 0 0 {name=l_xpad_sr_sdi_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 770 420 0 0 {name=l_xpad_sr_sdi_iovdd sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 770 440 0 0 {name=l_xpad_sr_sdi_p2c sig_type=std_logic lab=sr_sdi_c}
C {lab_pin.sym} 770 460 0 0 {name=l_xpad_sr_sdi_pad sig_type=std_logic lab=sr_sdi}
C {io/sg13g2_IOPadIn.sym} 1100 360 0 0 {name=xpad_sr_rst_n}
C {lab_pin.sym} 1020 360 0 0 {name=l_xpad_sr_rst_n_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 380 0 0 {name=l_xpad_sr_rst_n_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l_xpad_sr_rst_n_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 1020 420 0 0 {name=l_xpad_sr_rst_n_iovdd sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 1020 440 0 0 {name=l_xpad_sr_rst_n_p2c sig_type=std_logic lab=sr_rst_n_c}
C {lab_pin.sym} 1020 460 0 0 {name=l_xpad_sr_rst_n_pad sig_type=std_logic lab=sr_rst_n}
C {io/sg13g2_IOPadIn.sym} 1350 360 0 0 {name=xpad_sr_clk}
C {lab_pin.sym} 1270 360 0 0 {name=l_xpad_sr_clk_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 380 0 0 {name=l_xpad_sr_clk_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 400 0 0 {name=l_xpad_sr_clk_iovss sig_type=std_logic lab=iovss}
C {lab_pin.sym} 1270 420 0 0 {name=l_xpad_sr_clk_iovdd sig_type=std_logic lab=iovdd}
C {lab_pin.sym} 1270 440 0 0 {name=l_xpad_sr_clk_p2c sig_type=std_logic lab=sr_clk_c}
C {lab_pin.sym} 1270 460 0 0 {name=l_xpad_sr_clk_pad sig_type=std_logic lab=sr_clk}
