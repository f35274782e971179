# twnotch datasheet

Written 2026-12-16 21:31 UTC from the full-form records of one `make datasheet` run (`twnotch datasheet`, all blocks, 31 corners, started 19:51 UTC on 4f3a866, stopped at 21:31 UTC for the session's time with 262 of 279 benches finished, the LNA's first: its 31 corners came first in the queue); every bench that had not finished is a 'not run' FAIL row. Every figure is a simulation at the named corners, full forms only (a short-form result, a failed or a missing bench is a FAIL row). Columns: min/max over the corners of the spec, the corner with the least margin, and how many corners pass; schematic = pre-layout netlist, layout = extracted (RC) netlist.

- ngspice: ngspice-45 : Circuit level simulation program
- xschem: XSCHEM V3.4.7
- magic: 8.3.629
- klayout: KLayout 0.30.8
- kit: /opt/pdk/ihp-sg13g2 (CHANGELOG head: [Unreleased] - 2024-10-14)

## idac

Results of 2026-12-16 21:19 UTC.

Design notes: [idac.md](idac.md).

| figure | unit | brief | milestone-1 | sch min | sch max | sch worst | schematic | lay min | lay max | lay worst | layout |
|---|---|---|---|---|---|---|---|---|---|---|---|
| idac_full_scale_ua | uA | - | >= 50 | 52.16 | 82.68 | ss_m40_lo | pass 31/31 | - | - | - | not run |
| idac_zero_scale_ua | uA | - | <= 36 | 22.72 | 35.68 | ff_85_hi | pass 31/31 | - | - | - | not run |
| idac_lsb_ua | uA | - | <= 0.75 | 0.4674 | 0.7461 | ff_85_hi | pass 31/31 | - | - | - | not run |
| idac_dnl_lsb | LSB | - | <= 0.33 | 0.1908 | 0.3081 | ss_m40_lo | pass 31/31 | - | - | - | not run |
| idac_inl_lsb | LSB | - | <= 2 | 0.8812 | 1.149 | fs_m40_lo | pass 31/31 | - | - | - | not run |
| idac_supply_ua | uA | - | <= 20 | 3.893 | 5.857 | ff_85_hi | pass 31/31 | - | - | - | not run |
| idac_compliance_v | V | - | <= 0.25 | 0.085 | 0.1325 | tt_85_hi | pass 31/31 | - | - | - | not run |

![img/idac_code.png](img/idac_code.png)

## lna

Results of 2026-12-16 20:05 UTC to 2026-12-16 20:50 UTC.

Design notes: [lna.md](lna.md).

| figure | unit | brief | milestone-1 | sch min | sch max | sch worst | schematic | lay min | lay max | lay worst | layout |
|---|---|---|---|---|---|---|---|---|---|---|---|
| voltage_gain_db | dB | >= 15 | >= 15 | 19.85 | 24.05 | ss_85_lo | **FAIL** 29/31 pass | - | - | - | not run |
| nf_db | dB | <= 4 | <= 4 | 2.1 | 3.968 | ss_85_lo | **FAIL** 29/31 pass | - | - | - | not run |
| image_rejection_db | dB | >= 35 | >= 35 | 36.66 | 49.02 | ss_27_lo | **FAIL** 29/31 pass | - | - | - | not run |
| iip3_dbm | dBm | >= -16 | >= -16 | -8.102 | -4.724 | ff_m40_hi | **FAIL** 29/31 pass | - | - | - | not run |
| lna_current_ma | mA | <= 4 | <= 4 | 2.516 | 4.245 | ff_85_hi | **FAIL** 26/31 pass | - | - | - | not run |
| s11_db | dB | - | <= -10 | -11.53 | -9.465 | ss_85_hi | **FAIL** 19/31 pass | - | - | - | not run |
| s12_db | dB | - | <= -30 | -37.51 | -36.03 | ss_85_hi | **FAIL** 29/31 pass | - | - | - | not run |
| mu_min | - | - | >= 1 | 0.4986 | 1.071 | ss_27_hi | **FAIL** 17/31 pass | - | - | - | not run |
| osc_decay_ratio | - | - | <= 1 | 2.632e-09 | 1.789e-08 | ff_85_lo | **FAIL** 29/31 pass | - | - | - | not run |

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

Results of 2026-12-16 20:40 UTC to 2026-12-16 21:27 UTC.

| figure | unit | brief | milestone-1 | sch min | sch max | sch worst | schematic | lay min | lay max | lay worst | layout |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mux_ron_ohm | ohm | - | <= 3000 | 145.4 | 2438 | ss_m40_lo | pass 31/31 | 278.6 | 2513 | ss_m40_lo | pass 31/31 |
| mux_leakage_na | nA | - | <= 60 | 0.001202 | 49.63 | sf_85_hi | pass 31/31 | 0.001423 | 49.61 | sf_85_hi | pass 31/31 |
| mux_crosstalk_db | dB | - | <= -40 | -110.8 | -105.5 | ss_m40_lo | pass 31/31 | -111.4 | -106.7 | ss_m40_lo | pass 31/31 |
| mux_off_isolation_db | dB | - | >= 40 | 126.2 | 138.3 | ss_85_lo | pass 31/31 | 125.4 | 133.8 | ss_85_lo | pass 31/31 |
| mux_path_bw_mhz | MHz | - | >= 1 | 10.07 | 26.63 | ss_85_lo | pass 31/31 | 9.724 | 26.71 | ss_85_lo | pass 31/31 |
| mux_bbm_gap_ns | ns | - | >= 1 | 5.343 | 11.48 | ff_m40_hi | pass 31/31 | 7.334 | 16.02 | ff_m40_hi | pass 31/31 |
| mux_glitch_v | V | - | <= 0.3 | 0.002883 | 0.004444 | ff_85_hi | pass 31/31 | 0.002075 | 0.004651 | ff_m40_hi | pass 31/31 |

![img/mux_layout.png](img/mux_layout.png)

## opamp

Results of 2026-12-16 21:20 UTC to 2026-12-16 21:29 UTC.

Design notes: [opamp.md](opamp.md).

| figure | unit | brief | milestone-1 | sch min | sch max | sch worst | schematic | lay min | lay max | lay worst | layout |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dc_gain_db | dB | >= 60 | >= 60 | 63.85 | 67.78 | ff_85_lo | pass 31/31 | 63.81 | 67.72 | ff_85_lo | pass 31/31 |
| phase_margin_deg | deg | >= 60 | >= 60 | 65.62 | 81.1 | ff_85_hi | pass 31/31 | 65.59 | 80.13 | ff_m40_hi | pass 31/31 |
| ugf_mhz | MHz | - | >= 3 | 6.931 | 15.98 | ss_85_lo | pass 31/31 | 7.213 | 17.93 | ss_85_lo | pass 31/31 |
| psrr_db | dB | - | >= 30 | 45.77 | 73.32 | ss_85_lo | pass 31/31 | 45.7 | 72.78 | ss_85_lo | pass 31/31 |
| opamp_swing_v | V | - | >= 0.5 | 0.755 | 1.085 | ss_85_lo | pass 31/31 | 0.755 | 1.07 | ss_85_lo | pass 31/31 |
| opamp_current_ua | uA | - | <= 350 | 237.8 | 252.4 | ff_85_hi | pass 31/31 | 237.8 | 252.5 | ff_85_hi | pass 31/31 |
| opamp_offset_sigma_mv | mV | - | <= 3 | 0.7511 | 0.7659 | ss_85_lo | pass 3/3 | 0.6484 | 0.6602 | ss_85_lo | pass 3/3 |
| slew_v_per_us | V/us | - | >= 2 | 3.204 | 7.388 | fs_85_lo | pass 31/31 | 3.102 | 7.624 | fs_85_lo | pass 31/31 |
| settling_ns | ns | - | <= 1000 | 84.48 | 678 | fs_27_lo | pass 31/31 | 91.09 | 714.2 | fs_27_lo | pass 31/31 |

![img/opamp_bode.png](img/opamp_bode.png)

![img/opamp_layout.png](img/opamp_layout.png)

![img/opamp_offset_hist.png](img/opamp_offset_hist.png)

## ota

Results of 2026-12-16 21:09 UTC to 2026-12-16 21:19 UTC.

Design notes: [ota.md](ota.md).

| figure | unit | brief | milestone-1 | sch min | sch max | sch worst | schematic | lay min | lay max | lay worst | layout |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dc_gain_db | dB | >= 60 | >= 60 | 62.08 | 66.69 | sf_85_lo | pass 31/31 | 62.11 | 66.69 | sf_85_lo | pass 31/31 |
| phase_margin_deg | deg | >= 60 | >= 60 | 74.59 | 86.9 | ff_85_hi | pass 31/31 | 75.3 | 88.76 | fs_85_hi | pass 31/31 |
| ugf_mhz | MHz | - | >= 2 | 3.525 | 9.321 | ss_85_lo | pass 31/31 | 3.5 | 9.361 | ss_85_lo | pass 31/31 |
| tail_error_pct | % | - | <= 2 | 0.01858 | 0.3054 | ff_85_hi | pass 31/31 | 0.6311 | 1.074 | ff_m40_hi | pass 31/31 |
| psrr_db | dB | - | >= 12 | 16.51 | 17.79 | ff_m40_lo | pass 31/31 | 17.04 | 18.42 | ff_m40_lo | pass 31/31 |
| settling_us | us | - | <= 1 | 0.057 | 0.119 | ss_85_lo | pass 31/31 | 0.061 | 0.125 | ss_85_lo | pass 31/31 |
| ota_offset_sigma_mv | mV | - | <= 3 | 0.8375 | 0.8618 | sf_85_lo | pass 31/31 | 1.077 | 1.115 | sf_85_lo | pass 31/31 |
| ota_offset_worst_mv | mV | - | <= 10 | 1.993 | 2.625 | ff_85_lo | pass 31/31 | 2.281 | 3.047 | ff_85_lo | pass 31/31 |
| ota_current_ua | uA | - | <= 150 | 33.84 | 57.3 | ff_85_hi | pass 31/31 | 33.7 | 57.03 | ff_85_hi | pass 31/31 |
| lna_loop_pm_deg | deg | - | >= 60 | 72.78 | 83.24 | ff_85_hi | pass 31/31 | 73.26 | 84.8 | fs_85_hi | pass 31/31 |
| lna_tail_error_pct | % | - | <= 2 | 0.02205 | 0.2508 | fs_85_hi | pass 31/31 | 0.6645 | 1.425 | ff_m40_hi | pass 31/31 |

Offset Monte Carlo on the extracted netlist (full form, 40 runs): **NOT RUN** (`python -m twnotch.datasheet --view layout`).

![img/ota_layout.png](img/ota_layout.png)

![img/ota_offset_mc_layout.png](img/ota_offset_mc_layout.png)

![ota_bode.png](ota_bode.png)

![ota_offset_hist.png](ota_offset_hist.png)

![ota_psrr.png](ota_psrr.png)

## sca

Results of 2026-12-16 21:28 UTC to 2026-12-16 21:31 UTC.

Design notes: [sca.md](sca.md).

| figure | unit | brief | milestone-1 | sch min | sch max | sch worst | schematic | lay min | lay max | lay worst | layout |
|---|---|---|---|---|---|---|---|---|---|---|---|
| notch_tuning_range_mhz | MHz | - | >= 20 | 21.48 | 93.12 | ff_m40_hi | **FAIL** 16/31 pass | - | - | - | not run |
| notch_step_mhz | MHz | - | <= 1.4 | 0.8474 | 1.34 | ss_27_lo | **FAIL** 16/31 pass | - | - | - | not run |
| sca_c_range_pf | pF | - | >= 0.6 | 1.014 | 1.271 | ss_85_hi | **FAIL** 16/31 pass | - | - | - | not run |
| sca_cmin_pf | pF | - | <= 0.2 | 0.1695 | 0.177 | ss_85_lo | **FAIL** 16/31 pass | - | - | - | not run |
| sca_step_max_ff | fF | - | <= 95 | 70.94 | 88.29 | ff_m40_lo | **FAIL** 16/31 pass | - | - | - | not run |
| sca_step_min_ff | fF | - | >= 30 | 66.52 | 83.6 | ss_85_hi | **FAIL** 16/31 pass | - | - | - | not run |
| sca_q_min | - | - | >= 15 | 20.13 | 36.67 | ss_85_lo | **FAIL** 16/31 pass | - | - | - | not run |
| sca_fine_q_min | - | - | >= 15 | 17.94 | 34.91 | ss_85_lo | **FAIL** 16/31 pass | - | - | - | not run |

![img/sca_trade.png](img/sca_trade.png)
