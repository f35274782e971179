# Test buffer (two-stage op-amp) and analog test mux

Issue 7. Schematics: `design/opamp/opamp.sch`, `design/mux/mux.sch`; benches `design/*/tb/`;
measurement code `src/twnotch/benches/{opamp,mux}.py`; limits `spec/{opamp,mux}.toml`.

## Measurement plan

`mux_en`, `mux_sel[2:0]` from `trim_sr` select one of 8 nodes onto `com`, the unity-gain buffer
drives the kit's `sg13g2_IOPadAnalog` pad (instantiated by reference). `en = 0` opens every gate,
clamps `com` to vss and disables the buffer (bias mirror and second stage off, output high-Z).

| ch | node | note |
|---|---|---|
| 0 | vss | calibration: reads the buffer offset (subtract from every reading) |
| 1 | LNA input bias | |
| 2 | LNA cascode bias | |
| 3 | negative-Gm tail | |
| 4 | IDAC output | |
| 5 | replica node | |
| 6 | IF test channel | after the notch stage, see below |
| 7 | spare | tie to vss |

**IF test path.** The point after the notch is brought down to IF (110 MHz) by the test path, and
at the mux input the IF channel carries the *detected* IF level (DC to 1 MHz), not the 110 MHz
carrier: a 10 pF probe at 110 MHz would need about 15 mS of output-stage gm (several mA) from a
1.2 V buffer. The buffer therefore measures that channel at DC / low frequency (path bandwidth
>= 1 MHz, `mux_path_bw_mhz`). The 110 MHz carrier matters as an aggressor only: crosstalk into
a selected DC channel and off-state isolation are both specified at 110 MHz. The down-conversion
and detector belong to the tile and are not part of this issue.

**Load** (every op-amp/mux bench, `design/opamp/tb/common_load.inc`): kit IO pad (ESD clamps,
diodes, secondary protection; iovdd 3.3 V), pad metal 0.25 pF (80x80 um pad taken as
Metal1-to-substrate, 35.0 aF/um^2 + 39.6 aF/um from the kit's magic extraction rules
`ihp-sg13g2-extract.tech`, "metal1->subs"; worst case since the real pad is TopMetal2, 3.2 aF/um^2),
off-chip probe/scope input 10 pF || 1 Mohm. Bias: 10 uA drawn from `ibias` by a bench source
into the drawn PMOS mirror.

## Op-amp sizing (hand analysis)

Complementary input stage: a PMOS pair (reads the low nodes, down to ~0.05-0.2 V) and an NMOS pair
(reads the high ones) in parallel, the NMOS pair's drain currents folded into the NMOS mirror load
through two PMOS mirrors; NMOS common-source second stage, Miller Cc with an rppd nulling resistor.

| device | W/L (um) x m | Id |
|---|---|---|
| M8 bias diode (PMOS) | 8/2 | 10 uA (bench) |
| M5 tail (PMOS) | 8/2 x2 | 20 uA |
| M1, M2 input (PMOS, body = tail) | 20/2 x2 | 10 uA |
| M12 NMOS-bias source (PMOS) -> Mnb diode (NMOS) | 8/2, 8/2 | 10 uA |
| M11 NMOS tail | 8/2 | 10 uA |
| M9, M10 input (NMOS, body = vss) | 10/2 x2 | 5 uA |
| Mpa/Mpb, Mpc/Mpd folding mirrors (PMOS) | 8/4 | 5 uA |
| M3, M4 mirror (NMOS) | 8/4 | 10-15 uA |
| M6 second stage (NMOS) | 4/2 x20 | 200 uA |
| M7 output source (PMOS) | 8/2 x20 | 200 uA |
| Rz (rppd) | w 1 um, l 16 um | ~4.2 kohm |
| Cc (cap_cmim) | 50 x 50 um | ~3.7 pF |
| enable: Mpd1 (P), Mpd2, Mpd3 (N), inverter Mi1/Mi2 | 1/0.13, 1/0.13, 1/0.13, 1/0.13, 0.5/0.13 | |

Why it changed (issue 7 follow-up):
- **DC gain at hot corners.** With M3/M4 1.5/4 the mirror's VGS (10 uA at W/L 0.375) was far above
  M6's (200 uA at W/L 40), and M4's drain sits at VGS6 (~0.33 V at ff, 85 C): M4 left saturation and
  the gain fell to 51.6 dB (ff_85_hi). M3/M4 8/4 (W/L 2) give the mirror the current density of M6
  (10 uA / 2 = 5 uA per square vs 200 uA / 40), so VDS4 = VGS6 ~ VGS4 > VDSsat4 at every corner.
- **Input range at the top.** With the PMOS pair alone, the tail sits at vin + VSG1 and M5 needs
  VSDsat: at ss, -40 C, 1.14 V, VSG1 ~ 0.48 V at 10 uA, so at vin = 0.6 V M5 already carried only
  9.8 of its 20 uA and at 0.8 V 0.07 uA: the 0.4 V step (to vcm + 0.2 V) crept to its final value
  with a ~0.5 us time constant (settling 1858 ns at ss_m40_lo). No PMOS sizing fixes this (VSG1 +
  VSDsat5 must be < 0.34 V there). The NMOS pair (tail at vin - VGS, ~0.3 V) takes over the top:
  settling 309 ns at ss_m40_lo, swing 0.05-0.87 V there.
- **Compensation.** Both pairs conduct around mid-supply (gm about 1.5x), and the folding mirrors add
  a pole at gm(Mpa)/C(pa) (~50 MHz); Cc 36x36 -> 50x50 um keeps the UGF at 7-16 MHz and the PM
  >= 65 deg. The internal slew is 20 uA / 3.7 pF ~ 5 V/us (measured 3.2-7.4 V/us).
- DC gain = (gm2 + gm10) / (gds2 + gds4 + gdsMpd) x gm6 / (gds6 + gds7): 63.9 dB at ff_85_hi
  (worst), 65.9 dB at tt.
- Systematic offset is now small (the mirror and M6 are scaled); the grounded calibration channel
  in0 still removes the rest.
- en = 0: Mpd1 lifts ibias to vdd (all PMOS mirrors off, so no current for Mnb), Mpd3 pulls the
  NMOS bias nb to vss, Mpd2 pulls n1 to vss (M6 off): output high-Z.

## Source impedance of the muxed nodes (mux leakage limit)

The leakage row used to be 1 nA "into the highest-impedance test node (about 1 Mohm, the replica
bias)". No muxed node is near 1 Mohm. DC source impedance of each node, simulated with 1 A AC
injected at 1 Hz into the drawn circuits (replica loop of design/ota with a 100 uA bench iref and
the 8x tail copy as in its bench; the LNA bias network of design/lna/lna_core.sch), worst of tt,
ss_m40_lo, ss_85_lo, ff_85_hi:

| ch | node | source impedance | why |
|---|---|---|---|
| 0 | vss | 0 | |
| 1 | LNA input bias (M1 gate g1) | 12.7 kohm | Rbg1 (rppd 0.5/20, ~10 kohm) + Mb1 diode / Rref |
| 2 | LNA cascode / notch-stage bias (M2 gate g2) | 12.8 kohm | Rbg2 + Mbp/Mbn |
| 3 | negative-Gm tail gate vtail | 0.31 kohm | OTA output inside the replica loop (Mtd diode not counted) |
| 4 | IDAC output (replica loop iref pin) | 3.2 kohm | diode side of the PMOS cascode mirror + RREF |
| 5 | replica node a | 1.5 ohm | held by the replica loop |
| 6 | IF test channel (detected level) | must be <= 13 kohm | requirement on the tile's detector (not designed here) |
| 7 | spare (vss) | 0 | |

(The replica loop's vref divider, 14.8 kohm, is not a channel.) The IF channel: the 110 MHz IF
reaches the mux only as the detector's DC output; that detector belongs to the tile and is not
drawn yet, so its output impedance is stated here as a requirement: <= 13 kohm at DC (a detector
with an RC output of, say, 100 kohm would read 6 mV low at 60 nA and needs a follower).
The mux leakage flows through the source and the on-resistance, so 1 mV / (13 kohm + 3 kohm)
= 62 nA; the limit is **60 nA** (`spec/mux.toml`, mux_leakage_na). The bench keeps the other
inputs alternately at vss and vdd; NMOS and PMOS off-leakage then partly cancel, so a pattern with
every other input at vdd leaks more (PMOS leakage dominates at 85 C); the row is defined on the
alternating pattern.

## Mux

Per channel: NAND4 decode (3 select bits/complements + en), a slow copy of the decode (0.3/1 um
inverter into an 8x8 um MIM), NOR2 of the decode and its slow copy, an inverter for the PMOS gate,
and a transmission gate NMOS 16/0.13 (4 fingers of 4 um) + PMOS 24/0.13 (3 fingers of 8 um).
At ss, -40 C, 1.14 V the NMOS (VGS = vdd - v) and the PMOS (VSG = v, body effect from the vdd well)
are both barely on around 0.6-0.7 V: the old 4/8 um gates had 7.3 kohm there. Widening a single
finger does not help in this kit (the wide-finger devices have a higher threshold: 40/80 um single
fingers measured 14 kohm), narrow fingers do: 4 um NMOS and 8 um PMOS fingers. More width raises
the 85 C off-leakage; the PMOS leakage dominates, so the extra width goes to the NMOS. Turn-off follows the decode at once, turn-on
waits for the slow copy: break-before-make gap 5-11 ns, and decode glitches shorter than the delay
(skewed select bits) never reach a gate. `com` clamp NMOS 1/0.13 when en = 0.

## Layout (issue 9)

Magic Tcl, `design/opamp/layout/opamp.tcl` and `design/mux/layout/mux.tcl` on the row/channel generator
`design/ota/layout/twlib.tcl` (`twnotch layout opamp|mux`, `twnotch pex opamp|mux`); pictures
`docs/img/opamp_layout.png`, `docs/img/mux_layout.png`. Both cells: 0 violations on the kit's full
KLayout deck (density excluded: a chip-level rule), LVS "netlists match" with pins and W/L/fingers
compared (a changed width fails: tests/test_layout_flow.py).

Op-amp placement, every device that sets the offset drawn common-centroid with poly dummies at the
stack ends, read back from the GDS by tests/test_layout_cc.py (finger order, centroids, dummies,
and the order the script recorded):
- PMOS input pair M1/M2 (2 fingers each) ABBA in its own n-well (bulk = tail); NMOS pair M9/M10 ABBA.
- First-stage mirror load M3/M4: 8/4 as two 4 um fingers each (`ng=2` in opamp.sch, same W/L:
  the layout change needs the finger split; one finger each could only sit side by side), ABBA.
- Folding mirrors Mpa->Mpb (into d1) and Mpc->Mpd (into n1), two fingers each, nested
  A C B D D B C A: each mirror and each side (pa/pc, pb/pd) shares one centroid.
- Bias: M8 (diode) centred between the two halves of the tail source M5 and of the output source
  M7 (diffusion breaks symmetric); Mnb/M11 and M12 plain.
- Planted fault: the same script with the mirror drawn AABB still passes LVS and fails the
  common-centroid test (test_planted_fault_aabb_mirror_fails).

Mux: no matched devices; rows filled automatically (one stack per device), the eight delay MIMs on top.

The bias networks #9 covers are inside these cells: the op-amp's (above), and the OTA's own bias
(RB/MB0 with the tail MT around it, MPB/MP3 ABBA, the cascode biases MPCB/MNCB with RPC/RNC) in cell
`ota`, the replica loop's reference mirror MR1/MR2 and cascodes MR1C/MR2C (ABBA x4 / x3) in
`replica_loop`; each is in the DRC/LVS of its cell. The tail current DAC (design/idac) belongs to the
LNA core cell (issue 8) and is laid out there, not here.

## Results (schematic, full forms, all 31 corners)

`twnotch bench opamp|mux --corner C` at every corner, `twnotch check --blocks opamp,mux --corners full`:
468 of 468 rows pass. Worst corner of each row, and tt. The op-amp rows are from the re-run of
2026-12-16 (all 31 corners, every row passes) after M3/M4 and Mpa-Mpd became two fingers each
(`ng=2`, same W/L, for the common-centroid layout); the mux rows are from the run before (mux unchanged).

| figure | limit | worst (corner) | tt |
|---|---|---|---|
| dc_gain_db (vcm 0.6 V) | >= 60 | 63.85 (ff_85_lo) | 65.92 |
| phase_margin_deg | >= 60 | 65.62 (ff_85_hi) | 74.52 |
| ugf_mhz | >= 3 | 6.931 (ss_85_lo) | 10.39 |
| psrr_db (10 kHz) | >= 30 | 45.77 (ss_85_lo) | 52.79 |
| opamp_swing_v (10 mV error) | >= 0.5 | 0.755 (ss_85_lo) | 0.87 |
| opamp_current_ua | <= 350 | 252.4 (ff_85_hi) | 248.1 |
| opamp_offset_sigma_mv (200 runs; tt, ss_85_lo, ff_m40_hi) | <= 3 | 0.7659 (ss_85_lo) | 0.7511 |
| slew_v_per_us | >= 2 | 3.204 (fs_85_lo) | 5.676 |
| settling_ns (1 mV, 0.4 V step) | <= 1000 | 678 (fs_27_lo) | 143.5 |
| mux_ron_ohm (0.1-1.1 V) | <= 3000 | 2438 (ss_m40_lo) | 328.5 |
| mux_leakage_na | <= 60 | 49.63 (sf_85_hi) | 0.1857 |
| mux_crosstalk_db (110 MHz) | <= -40 | -105.5 (ss_m40_lo) | -108.7 |
| mux_off_isolation_db (110 MHz) | >= 40 | 126.2 (ss_85_lo) | 130.4 |
| mux_path_bw_mhz | >= 1 | 10.05 (ss_85_lo) | 16.88 |
| mux_bbm_gap_ns | >= 1 | 5.343 (ff_m40_hi) | 7.837 |
| mux_glitch_v | <= 0.3 | 0.004444 (ff_85_hi) | 0.003411 |

Layout view (extracted Magic layout, `--view layout`, full forms, run 2026-12-16 on the current layout; DRC 0 on the full deck without density, LVS match). Only the corners below were run (the 31-corner layout run did not fit the session; docs/datasheet.md shows the missing corners as failing rows); every row run passes.

Op-amp:

| figure | limit | tt | ss_85_lo | ff_m40_hi | tt_27_hi | tt_27_lo | tt_m40_hi | tt_m40_lo |
|---|---|---|---|---|---|---|---|---|
| dc_gain_db | >= 60 | 65.87 | 65.03 | 66.86 | 65.95 | 65.82 | 67.26 | 67.23 |
| phase_margin_deg | >= 60 | 73.62 | 78.88 | 65.59 | 67.96 | 78.59 | 67.17 | 73.54 |
| ugf_mhz | >= 3 | 11.05 | 7.213 | 16.27 | 11.36 | 10.28 | 15.52 | 14.84 |
| psrr_db | >= 30 | 52.44 | 45.7 | 72.78 | 61.48 | 47.71 | 63.21 | 48.15 |
| opamp_swing_v | >= 0.5 | 0.865 | 0.755 | 1 | 0.93 | 0.8 | 0.98 | 0.845 |
| opamp_current_ua | <= 350 | 248.2 | 242.4 | 251.6 | 250.3 | 244.5 | 249.6 | 242.8 |
| opamp_offset_sigma_mv | <= 3 | 0.6484 | 0.6602 | 0.6568 | - | - | - | - |
| slew_v_per_us | >= 2 | 5.772 | 3.197 | 7.624 | 6.969 | 4.116 | 7.18 | 4.14 |
| settling_ns | <= 1000 | 157.3 | 610.8 | 98.63 | 91.88 | 378.2 | 103.6 | 257.1 |

Mux:

| figure | limit | tt | ss_85_lo | ff_m40_hi |
|---|---|---|---|---|
| mux_ron_ohm | <= 3000 | 433.1 | 747.4 | 308.5 |
| mux_leakage_na | <= 60 | 0.189 | 0.4969 | 0.1635 |
| mux_crosstalk_db | <= -40 | -109.7 | -109.1 | -109.3 |
| mux_off_isolation_db | >= 40 | 128.9 | 125.4 | 131.9 |
| mux_path_bw_mhz | >= 1 | 16.56 | 9.724 | 23.64 |
| mux_bbm_gap_ns | >= 1 | 10.83 | 16.02 | 7.334 |
| mux_glitch_v | <= 0.3 | 0.003375 | 0.002075 | 0.004653 |

Before this change (issue 7 follow-up): dc_gain_db 51.6 dB at ff_85_hi (6 hot corners below 60 dB),
settling 1858 ns at ss_m40_lo, mux_ron_ohm 7.3 kohm at ss_m40_lo, mux_leakage_na up to 21 nA against 1 nA.

Crosstalk and off isolation are device-capacitance figures in both views: the layout view adds the
wiring's resistance and its capacitance to substrate, but no net-to-net coupling capacitance (Magic's
coupling extraction gave implausible values and is off, src/twnotch/magic.py), so the coupling these
rows are really about is still unmodelled (open).

Planted fault: `tests/test_opamp.py` copies the netlist to `build/faults/opamp_cc_shorted.spice`
with Cc's terminals shorted; the loop gain collapses (-15 dB at DC, no unity crossing), the phase
margin is undefined (NaN) and the phase-margin row fails.

![loop gain](img/opamp_bode.png)
![offset](img/opamp_offset_hist.png)
