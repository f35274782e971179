# twnotch datasheet

Written 2026-12-16 10:48 UTC from the stored full-form results of several invocations (task C, issue 9: opamp/mux/ota benches run 07:41-10:47 UTC on cores 2-7 of a shared, loaded machine; OTA offset MC figure by python -m twnotch.datasheet); blocks not run here show their stored state. Every figure is a simulation at the named corners, full forms only (a short-form result, a failed or a missing bench is a FAIL row). Columns: min/max over the corners of the spec, the corner with the least margin, and how many corners pass; schematic = pre-layout netlist, layout = extracted (RC) netlist.

- ngspice: ngspice-45 : Circuit level simulation program
- xschem: XSCHEM V3.4.7
- magic: 8.3.629
- klayout: KLayout 0.30.8
- kit: /opt/pdk/ihp-sg13g2 (CHANGELOG head: [Unreleased] - 2024-10-14)

## idac

Results of 2026-12-16 10:05 UTC to 2026-12-16 10:41 UTC.

Design notes: [idac.md](idac.md).

| figure | unit | brief | milestone-1 | sch min | sch max | sch worst | schematic | lay min | lay max | lay worst | layout |
|---|---|---|---|---|---|---|---|---|---|---|---|
| idac_full_scale_ua | uA | - | >= 50 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| idac_zero_scale_ua | uA | - | <= 36 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| idac_lsb_ua | uA | - | <= 0.75 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| idac_dnl_lsb | LSB | - | <= 0.33 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| idac_inl_lsb | LSB | - | <= 2 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| idac_supply_ua | uA | - | <= 20 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| idac_compliance_v | V | - | <= 0.25 | - | - | - | **FAIL** 31/31 | - | - | - | not run |

![img/idac_code.png](img/idac_code.png)

## lna

Results of 2026-12-16 09:17 UTC to 2026-12-16 10:17 UTC.

Design notes: [lna.md](lna.md).

| figure | unit | brief | milestone-1 | sch min | sch max | sch worst | schematic | lay min | lay max | lay worst | layout |
|---|---|---|---|---|---|---|---|---|---|---|---|
| voltage_gain_db | dB | >= 15 | >= 15 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| nf_db | dB | <= 4 | <= 4 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| image_rejection_db | dB | >= 35 | >= 35 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| iip3_dbm | dBm | >= -16 | >= -16 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| lna_current_ma | mA | <= 4 | <= 4 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| s11_db | dB | - | <= -10 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| s12_db | dB | - | <= -30 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| mu_min | - | - | >= 1 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| osc_decay_ratio | - | - | <= 1 | - | - | - | **FAIL** 31/31 | - | - | - | not run |

![img/lna_gain.png](img/lna_gain.png)

![img/lna_layout.png](img/lna_layout.png)

![img/lna_nf.png](img/lna_nf.png)

![img/lna_s11_smith.png](img/lna_s11_smith.png)

![inductor-L_load.png](inductor-L_load.png)

![inductor-L_notch.png](inductor-L_notch.png)

![inductor-L_notch_dummy.png](inductor-L_notch_dummy.png)

![inductor-L_s.png](inductor-L_s.png)

![inductor-seed.png](inductor-seed.png)

## mux

Results of 2026-12-16 08:52 UTC to 2026-12-16 10:40 UTC.

| figure | unit | brief | milestone-1 | sch min | sch max | sch worst | schematic | lay min | lay max | lay worst | layout |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mux_ron_ohm | ohm | - | <= 3000 | 145.4 | 2438 | ss_m40_lo | pass 31/31 | 308.5 | 747.4 | ss_85_lo | **FAIL** 28/31 |
| mux_leakage_na | nA | - | <= 60 | 0.001202 | 49.63 | sf_85_hi | pass 31/31 | 0.1635 | 0.4969 | ss_85_lo | **FAIL** 28/31 |
| mux_crosstalk_db | dB | - | <= -40 | -110.8 | -105.5 | ss_m40_lo | pass 31/31 | -109.7 | -109.1 | ss_85_lo | **FAIL** 28/31 |
| mux_off_isolation_db | dB | - | >= 40 | 126.2 | 138.3 | ss_85_lo | pass 31/31 | 125.4 | 131.9 | ss_85_lo | **FAIL** 28/31 |
| mux_path_bw_mhz | MHz | - | >= 1 | 10.07 | 26.63 | ss_85_lo | pass 31/31 | 9.724 | 23.64 | ss_85_lo | **FAIL** 28/31 |
| mux_bbm_gap_ns | ns | - | >= 1 | 5.343 | 11.48 | ff_m40_hi | pass 31/31 | 7.334 | 16.02 | ff_m40_hi | **FAIL** 28/31 |
| mux_glitch_v | V | - | <= 0.3 | 0.002883 | 0.004444 | ff_85_hi | pass 31/31 | 0.002075 | 0.004653 | ff_m40_hi | **FAIL** 28/31 |

![img/mux_layout.png](img/mux_layout.png)

## opamp

Results of 2026-12-16 07:43 UTC to 2026-12-16 10:20 UTC.

Design notes: [opamp.md](opamp.md).

| figure | unit | brief | milestone-1 | sch min | sch max | sch worst | schematic | lay min | lay max | lay worst | layout |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dc_gain_db | dB | >= 60 | >= 60 | 63.85 | 67.78 | ff_85_lo | pass 31/31 | 65.03 | 67.26 | ss_85_lo | **FAIL** 24/31 |
| phase_margin_deg | deg | >= 60 | >= 60 | 65.62 | 81.1 | ff_85_hi | pass 31/31 | 65.59 | 78.88 | ff_m40_hi | **FAIL** 24/31 |
| ugf_mhz | MHz | - | >= 3 | 6.931 | 15.98 | ss_85_lo | pass 31/31 | 7.213 | 16.27 | ss_85_lo | **FAIL** 24/31 |
| psrr_db | dB | - | >= 30 | 45.77 | 73.32 | ss_85_lo | pass 31/31 | 45.7 | 72.78 | ss_85_lo | **FAIL** 24/31 |
| opamp_swing_v | V | - | >= 0.5 | 0.755 | 1.085 | ss_85_lo | pass 31/31 | 0.755 | 1 | ss_85_lo | **FAIL** 24/31 |
| opamp_current_ua | uA | - | <= 350 | 237.8 | 252.4 | ff_85_hi | pass 31/31 | 242.4 | 251.6 | ff_m40_hi | **FAIL** 24/31 |
| opamp_offset_sigma_mv | mV | - | <= 3 | 0.7511 | 0.7659 | ss_85_lo | pass 3/3 | 0.6484 | 0.6602 | ss_85_lo | pass 3/3 |
| slew_v_per_us | V/us | - | >= 2 | 3.204 | 7.388 | fs_85_lo | pass 31/31 | 3.197 | 7.624 | ss_85_lo | **FAIL** 24/31 |
| settling_ns | ns | - | <= 1000 | 84.48 | 678 | fs_27_lo | pass 31/31 | 91.88 | 610.8 | ss_85_lo | **FAIL** 24/31 |

![img/opamp_bode.png](img/opamp_bode.png)

![img/opamp_layout.png](img/opamp_layout.png)

![img/opamp_offset_hist.png](img/opamp_offset_hist.png)

## ota

Results of 2026-12-16 10:10 UTC to 2026-12-16 10:41 UTC.

Design notes: [ota.md](ota.md).

| figure | unit | brief | milestone-1 | sch min | sch max | sch worst | schematic | lay min | lay max | lay worst | layout |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dc_gain_db | dB | >= 60 | >= 60 | - | - | - | **FAIL** 31/31 | 62.78 | 64.65 | ss_85_lo | **FAIL** 28/31 |
| phase_margin_deg | deg | >= 60 | >= 60 | - | - | - | **FAIL** 31/31 | 80.74 | 81.09 | tt | **FAIL** 28/31 |
| ugf_mhz | MHz | - | >= 2 | - | - | - | **FAIL** 31/31 | 3.426 | 8.941 | ss_85_lo | **FAIL** 28/31 |
| tail_error_pct | % | - | <= 2 | - | - | - | **FAIL** 31/31 | 0.6192 | 1.055 | ff_m40_hi | **FAIL** 28/31 |
| psrr_db | dB | - | >= 12 | - | - | - | **FAIL** 31/31 | 17.2 | 18.33 | ff_m40_hi | **FAIL** 28/31 |
| settling_us | us | - | <= 1 | - | - | - | **FAIL** 31/31 | 0.063 | 0.127 | ss_85_lo | **FAIL** 28/31 |
| ota_offset_sigma_mv | mV | - | <= 3 | - | - | - | **FAIL** 31/31 | 1.079 | 1.103 | ss_85_lo | **FAIL** 28/31 |
| ota_offset_worst_mv | mV | - | <= 10 | - | - | - | **FAIL** 31/31 | 2.865 | 2.932 | ss_85_lo | **FAIL** 28/31 |
| ota_current_ua | uA | - | <= 150 | - | - | - | **FAIL** 31/31 | 36.04 | 55.86 | ff_m40_hi | **FAIL** 28/31 |
| lna_loop_pm_deg | deg | - | >= 60 | - | - | - | **FAIL** 31/31 | 77.76 | 79.06 | ss_85_lo | **FAIL** 28/31 |
| lna_tail_error_pct | % | - | <= 2 | - | - | - | **FAIL** 31/31 | 0.773 | 1.432 | ff_m40_hi | **FAIL** 28/31 |

Offset Monte Carlo, layout netlist, tt: 40 runs, seed 20240611: sigma 1.092 mV, worst |2.873| mV, mean 0.662 mV (2026-12-16 10:22 UTC; `python -m twnotch.datasheet --view layout`, histogram docs/img/ota_offset_mc_layout.png).

![img/ota_layout.png](img/ota_layout.png)

![img/ota_offset_mc_layout.png](img/ota_offset_mc_layout.png)

![ota_bode.png](ota_bode.png)

![ota_offset_hist.png](ota_offset_hist.png)

![ota_psrr.png](ota_psrr.png)

## sca

Design notes: [sca.md](sca.md).

| figure | unit | brief | milestone-1 | sch min | sch max | sch worst | schematic | lay min | lay max | lay worst | layout |
|---|---|---|---|---|---|---|---|---|---|---|---|
| notch_tuning_range_mhz | MHz | - | >= 20 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| notch_step_mhz | MHz | - | <= 1.4 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| sca_c_range_pf | pF | - | >= 0.6 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| sca_cmin_pf | pF | - | <= 0.2 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| sca_step_max_ff | fF | - | <= 95 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| sca_step_min_ff | fF | - | >= 30 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| sca_q_min | - | - | >= 15 | - | - | - | **FAIL** 31/31 | - | - | - | not run |
| sca_fine_q_min | - | - | >= 15 | - | - | - | **FAIL** 31/31 | - | - | - | not run |

![img/sca_trade.png](img/sca_trade.png)
