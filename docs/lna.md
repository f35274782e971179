# lna_core: 2.4 GHz LNA + source-degeneration image-reject notch (SG13G2, 1.2 V)

Status: schematic view (issue 4). Figures: `twnotch bench lna --corner <c> [--short] --json`
(results in build/results/lna/schematic/<corner>.json; the curves behind them in
build/lna/detail_schematic_<corner>_<short|full>.json; plots with `twnotch.benches.lna.plots()`).
Spec rows: spec/lna.toml. Test: `.venv/bin/pytest -q tests/test_lna.py` (rows at tt short + planted fault).

## Architecture (thesis ch. 2-3, adapted to 1.2 V)
* **M1** (sg13_lv_nmos 100u/0.26u, 10 fingers): inductively degenerated CS, on-chip Ls, on-chip load tank
  Ld || Cd, off-chip Lg (6.2 nH since 08ddf85, 5.6 nH before; Q 40, with a 1.2 pF board shunt C at the connector; 6 nH alone before the
  tile's pad capacitance, see "Re-centring" below). L = 2x Lmin to lower Cgd/Cgs. The load tank resonates just
  below the band: with gm*Zout ~ 10 the Miller term otherwise makes Re(Zin) negative (mu < 1). A cascode was tried
  (it allows the load tank at/above the band and gives ~8 dB more image selectivity, mu 1.27 at Cd 18 um) but
  the notch then became shallow (28 dB max) for reasons not resolved in this issue; kept as an option (below).
* **Notch stage: PMOS M2** (80u/0.13u), AC-coupled from the LNA drain (Cc 35x35 um MIM, 10 k rppd bias), its source
  tank Ln || Cn (+ SCA at port `ntank`) to VDD resonates at the image, so the stage degenerates there.
  PMOS as in the thesis: the negative-Gm cell can then be NMOS (higher gm/Id, less C on the tank), and at 1.2 V
  the PMOS source sits at VDD, leaving the NMOS pair + tail 0.6 V of headroom.
* **Q-compensation**: NMOS cross-coupled M3/M4 (80u/0.13u each) between the notch tank and an identical dummy tank
  Lnd || Cnd (+ SCA at `ntankd`), the thesis's modified cell; tail Mt (40u/0.5u) mirrored 20:1 from the DAC
  port `itail` (diode Mtd 2u/0.5u).
* **Output**: M2's drain drives an on-chip rppd load RL (2u/2.3u, ~300 ohm) and the output pad directly; on the
  board a 4.7 nH shunt inductor at the output bond wire's end (DC-blocked) resonates the pad net (below).
  **The output is characterised into a high-impedance probe at the pad (0.1 pF || 100 kohm), not into
  50 ohm** (the on-chip next stage, the mixer, is a high-impedance load). **Voltage gain** =
  |v(output pad)| / (available source voltage = EMF/2 of the 50-ohm source). S21 into 50 ohm
  (s21_db_centre, ~11 dB) is information only.
* Bias: Rref/Mb1 mirror for M1 (through 10 k rppd), Mbn/Mbp for M2; no ideal element inside lna_core.

### Device sizes
| device | size | device | size |
|---|---|---|---|
| M1 | nmos 100u/0.26u ng10 | Cin | MIM 2 x 40x40 um |
| M2 | pmos 80u/0.13u ng8 | Cc | MIM 35x35 um |
| M3, M4 | nmos 80u/0.13u ng8 each | Cd | MIM 21x21 um (as drawn; 22x22 in the schematic 15:30-18:00 UTC 2026-12-16) |
| Mt / Mtd | nmos 40u/0.5u ng4 / 2u/0.5u | Cn, Cnd | MIM 34x34 um each |
| Mb1, Mbn | nmos 6.6u/0.26u | Cdec | MIM 4 x 60x60 um |
| Mbp | pmos 8u/0.13u | Rref, Rbg1, Rbg2 | rppd 0.5u/20u; RL rppd 2u/2.3u |

### Spirals (src/twnotch/inductor/design.py, model twnotch.inductor; spacing 2.1 um = TM2 drawable minimum)
Geometries from `twnotch.inductor.synth` (best Q for the L under a ~200-240 um outer size). The model has no
current crowding (docs/inductor.md: Q is an upper estimate), so the LNA derates every spiral by an extra series
R = 0.25 x model Rs (Q x 0.8), stated in `benches/lna.py` (QEXTRA) and visible in build/lna/spirals.spice.

| role (schematic model) | shape, N, w, s, d_in (um) | L_eff @2.4 GHz | Q model / used | outer | f_SR |
|---|---|---|---|---|---|
| L_load (Ld, sp_ld) | square, 5, 13, 2.1, 92 | 5.64 nH | 12.7 / 10.1 | 238.8 um | 13.1 GHz |
| L_s (Ls, sp_ls) | square, 3, 21, 2.1, 64 | 1.45 nH | 14.1 / 11.3 | 198.4 um | 25.7 GHz |
| L_notch (Ln, sp_ln) | square, 4, 18, 2.1, 42 | 2.07 nH | 13.7 / 10.9 | 198.6 um | 20.9 GHz |
| L_notch_dummy (Lnd, sp_lnd) | same as L_notch | | | | |

## Re-centring for the pad capacitance (issues 8/10, 2026-12-16)
The tile extraction (72d278a) put 365 fF on rf_in and 363 fF on rf_out instead of 31 fF (bond pad + bridge,
the IO cell's pad metal, the route; real, kept). With the old board (Lg 6 nH) the tt short form lost the match
and ~6 dB of gain (14.0 dB at 2441.75 MHz, S11 -7.2 dB; build/f8b what-ifs at trim 14/2/50: cpado alone back to
31 fF gives 19.0 dB, cpadi alone 20.9 -> 19.0 dB: ~5 dB is the output pad, ~2 dB the input).

**Input (hand analysis).** M1 at tt (ngspice .op, trim 11/7/26): gm 16.5 mS at 1.63 mA, cgg 120 fF as the model
reports it, so the gate branch alone is a high-resistance node, Re = gm Ls/Cgs = wT Ls ~ 200 ohm (Ls 1.45 nH),
in series with a large capacitive reactance. The pad net's shunt capacitance (wCpad = 5.6 mS for 365 fF, plus
the ESD diodes) transforms that branch *down*: simulated at the pad (chip side of the bond wire, no Lg, tt)
Zpad = 26 - j80 ohm at 2441.75 MHz (23.5 - j69.5 with Lg removed entirely; with cpadi = 31 fF the old 6 nH
series-resonated it at ~50 ohm). Resonating 26 - j80 with series L alone leaves 26 ohm (S11 ~ -10 dB at best:
4.3 nH gave -10.75 dB, no margin for corners). An L-match from 26 ohm up to 50 ohm:
series reactance to X' = +sqrt(R (50 - R)) = +25 ohm, i.e. dX = 80 + 25 = 105 ohm = w (Lbw + Lg) ->
Lbw + Lg = 6.8 nH, Lg = 5.8 nH -> **5.6 nH** (E12, 0402 wire-wound: Coilcraft 0402HP-5N6 / Murata LQW15AN5N6;
Q ~ 40 modelled); then a shunt susceptance at the connector side B = X'/(R^2 + X'^2) = 25/(26^2 + 25^2) =
19 mS -> C = 1.25 pF -> **Cm = 1.2 pF** (0402 C0G, Q 200 modelled). Simulated (tt, Cd 21): Zin 51 - j11 ohm,
S11 -14.5 dB in band (Cm 1.5 pF: -10.7; Lg 6.2 nH: -11.2; Lg 5.1 nH: -14.9 but centred at 2590 MHz).

**Output (hand analysis).** The out node (M2 drain, RL ~300 ohm) carries cpado 363 fF + probe 100 fF + M2's
drain and the ESD diodes, ~0.6 pF: at 2.44 GHz wRC ~ 2.8, so the stage gives ~1/(wC) instead of RL: -5 dB.
An on-chip load spiral would cost a 240 um inductor in the layout; instead the board resonates the pad net:
a shunt Lo from the output bond wire's board end to a 100 pF DC block, L_total = Lbw + Lo = 1/(w^2 C) = 7.1 nH
for 0.6 pF -> Lo ~ 6 nH. The tank's Q is set by RL: Q = wRC ~ 2.8, a ~0.9 GHz bandwidth, so the value is not
critical; simulated (ss_85_lo, trim 11/7/30, Cd 24): Lo 5.6 / 4.7 / 3.9 nH -> gain 2400 / 2483.5 MHz
17.4/15.7, 17.9/16.5, 17.2/16.2 dB (those runs at Cd 24 um, see below): **Lo = 4.7 nH** (0402HP-4N7 / LQW15AN4N7, centres the output tank a little
above the band so the slow corner's upper edge keeps its margin). The RF probe stays at the pad (the gain
definition is unchanged); lna_sp's port 2 now sits at the board node pcbout (after the same bond wire).

**Stability: the ground return of the pad capacitance.** With the pads and the new board the tt .sp gave
mu_min 0.29 at 2.10 GHz (|S11| 0.97 there; trim 11/7/26). Old board, same trim: both pads 365 fF mu 0.56,
cpadi 365 / cpado 31 fF 0.59, cpadi 31 / cpado 365 fF 1.26, both 31 fF 1.40: the input pad's capacitance exposes
it. Lossless matching at port 1 cannot change mu, so the cause is not the match but where the pad current
returns: cpadi (and the ESD diodes) return to the chip ground gndc, which reaches the board through the same
bond wires as M1's source degeneration Ls. Evidence (what-ifs on a copy of the board, build/f8b/tb2, Cd 21 um):
cpadi returned to board ground -> mu 1.07 (the 0.1-0.2 GHz floor), S12 -40 dB; cpadi on gndc with the ground
wires' L and R scaled x0.5 / x0.2 / x0.01 -> mu 1.07 / 1.07 / 1.07, k_min 1.57 / 2.93 / 4.95.
**Fix: six ground bond wires instead of three, and Cd 21 -> 22 um** (`ngw` = 6 in BOARD: the three VSS pads -
vss, vss_rfi2, vss_rfo, docs/pad-ring.md - double-bonded, a package change; Cd one step lower for ff_m40_hi).
What was tried, in order (short forms unless said):
* Cd 24 um alone (load tank lower, ~2.1 GHz; Cd sweep at tt, trim 11/7/26: 16 um mu 0.59 (at 3.0 GHz), 18 um
  -0.07, 19.5 um -0.20, 21 um 0.29, 22.5 um 0.99, 23.5-26 um 1.08, the 0.1-0.2 GHz floor): tt passes every row,
  but ss_85_lo fails NF 4.83 dB and the IIP3 slope check (3.99). NF at ss_85_lo (.ac, trim 11/7/30) against Cd:
  21 / 22.5 / 23 / 24 um -> 3.86 / 4.20 / 4.36 / 4.73 dB: detuning the load tank costs noise.
* ngw 6, Cd 21 um: tt passes every row, ss_85_lo passes all but the IIP3 slope, ff_m40_hi fails mu 0.85 at
  2.10 GHz (centre trim 12/12/9; ngw 7 / 8 / 9 / 12 at that trim: mu 1.07, k_min 1.16 / 1.37 / 1.55 / 1.96).
* ngw 9 and ngw 8, Cd 21 um: stable, but the ff_m40_hi 2483.5 MHz channel loses its notch (14.9-15.2 dB, trim
  tail code 5 of 0-63: with less ground inductance in the tank loops the zero needs less negative-Gm current than
  the DAC's bottom code gives at the fast cold corner; the tail DAC range is issue 5/6's).
* ngw 6, Cd 22 um (this state): ff_m40_hi passes every row (mu 1.07, k_min 1.07: thin).
**Cd is drawn by the layout (LVS compares its size): 21 -> 22 um, the layout must follow.** (Superseded: Cd is back
to the drawn 21 um since 08ddf85, with Lg 6.2 nH; see "Issue 10, second pass" below.)

| figure (short form, schematic, ngw 6, Cd 22 um, 2026-12-16) | limit | tt | ss_85_lo | ff_m40_hi |
|---|---|---|---|---|
| voltage gain (min of 3 channels), dB | >= 15 | 22.0 | 19.1 | 24.1 |
| NF, dB | <= 4 | 2.91 | **4.10** | 2.05 |
| image rejection (min of 3), dB | >= 35 | 41.9 | 46.6 | 38.2 |
| IIP3, dBm (IM3 slope) | >= -16 | -5.8 (3.12) | **not reported: slope 3.47** (unchecked -1.4) | -9.1 (3.03) |
| current, mA | <= 4 | 3.34 | 2.79 | 3.96 |
| S11, dB | <= -10 | -19.7 | -15.5 | -23.8 |
| S12, dB | <= -30 | -37.7 | -38.0 | -37.9 |
| mu_min / k_min | >= 1 | 1.07 / 1.76 | 1.07 / 2.85 | 1.07 / 1.07 |
| osc decay ratio | < 1 | 0.26 | 0.24 | 0.22 |
| ... per channel 2400 / 2441.75 / 2483.5, dB | | 42.5 / 41.9 / 55.2 | 46.6 / 51.0 / 51.0 | 49.1 / 46.9 / 38.2 |
| trims (fine, coarse, tail) per channel | | (12,9,32) (15,7,26) (20,5,20) | (10,5,49) (18,3,40) (1,2,32) | (20,14,13) (12,12,9) (10,10,6) |
| run time short form, wall, s | | 173 | 184 | 156 |

`twnotch check --corners short --blocks lna`: 25 passed, 2 failed, both ss_85_lo: **nf_db 4.10 dB** (Cd 22 um:
the same board with Cd 21 um gave 3.84 dB but fails mu at ff_m40_hi) and **iip3_dbm not reported** (IM3 slope
3.47 between -45 and -35 dBm). The slope check failed at ss_85_lo in every variant tried (3.45-3.99); in the ngw-6 /
Cd-21 run the -45 dBm point had IM3 at -122 dBV, 88 dB under the tones (fundamental -34 dBV), where the
transient's numerical error is likely comparable; the linearity itself improved (unchecked extrapolation -1.4 to
-2.9 dBm against -9.6 before). Not resolved: the two-tone bench is not this task's, and a run at higher input
powers was not done for lack of time. The notch trims moved with the board (table) and every channel's
rejection passes at the three corners.

**Two-tone powers moved to -40/-30 dBm (6fbd123).** Measured at ss_85_lo on this board (trim 18,3,40): the IM3
slope per 5 dB step is 3.66 (-45 to -40 dBm), 3.28 (-40 to -35), 3.10 (-35 to -30), so the -45 dBm point sat in
the bench's floor (or a low-level cancellation), not in the weakly non-linear region the extrapolation needs. The
short form now uses -40 and -30 dBm and the full form -40, -35, -30 dBm; -30 dBm is still >= 20 dB under the IIP3 at
every short corner. Short forms after the change (16:15 UTC): IIP3 tt -6.0 (slope 3.04), ss_85_lo -2.3 (3.19),
ff_m40_hi -9.0 dBm (2.95); `twnotch check --corners short --blocks lna`: 26 passed, 1 failed (ss_85_lo nf_db 4.10 dB,
listed KNOWN OPEN under issue 10).

Run times (this run, `twnotch bench lna --corner C --short`, 3 processes, machine load ~15-20 on 8 cores):
tt 173 s, ss_85_lo 184 s, ff_m40_hi 156 s wall (each with a fresh zero map). The zero map is re-made whenever BOARD changes (it is in the trim cache key).

**Issue 10, second pass (this session, 2026-12-16 17:00-18:00 UTC): what sets mu < 1 at 2.1 GHz, what Cd costs.**
What-ifs with lna_sp / lna_ac at fixed trims (scratch harness build/wi/whatif.py: a copy of lna_core.sch with Cd
changed, BOARD overrides or a copy of the board deck; each point 1-5 s):
* *mu depends on the notch trim, not only on the LNA.* ff_m40_hi, Cd 21 um, old board (Lg 5.6 nH): centre trim
  12/12/9 mu 0.85, the 2400 MHz channel's trim 23/14/13 0.08, 3/12/8 1.05, a high-coarse high-tail state
  16/15/20 -0.23 (|S11| > 1). With Cd 22 um (the committed state) the centre trim gives 1.07 but **the 2400 MHz
  trim 23/14/13 gives 0.42 and 20/14/13 0.46**: the spec row (centre trim) passed, the lowest channel's trim at
  the fast cold corner is only conditionally stable. The worst states are the high coarse codes: the SCA sits on
  ntankd only, so at coarse 12-15 the two tanks are far from symmetric and their return currents through gnd/vdd
  do not cancel.
* *The path:* the notch tanks' unbalanced return current bounces the chip ground gndc (ground wires, and the loop
  of the on-chip decoupling Cdec ~22 pF with the supply and ground wires, ~0.67 nH, ~1.3 GHz); the input pad's
  365 fF and its ESD diodes are referenced to gndc, so the bounce enters the input, and M1's Miller feedback with
  its drain tank inductive below resonance (Ld || Cd above 2.1 GHz, most at ff cold: cap_bcs, highest gm) closes
  the loop. Evidence: cpadi returned to board ground -> k 2.6-3.4 at all three ff states above; Cdec doubled
  (4 -> 8 units) -> mu 1.07 at all three, but NF at ss_85_lo 3.86 -> 5.0 dB (the supply loop is part of the load
  tank and of the match: S11 -8.8 dB at ff); ngw 7 -> centre trim 1.07 but 23/14/13 still 0.43.
* *What Cd costs:* Cd lowers the load tank. At ss_85_lo (cap_wcs, the tank already lowest) NF rises
  ~0.25 dB per um (Cd 21 / 21.5 / 22: 3.86 / 3.97 / 4.10 dB at trim 18/3/40); noise at 2.44 GHz at ss_85_lo (Cd 21,
  .noise contributions): M1 ~38 %, the input pad's ESD diodes (series R) ~14 %, M2 ~11 %, RL ~8 %, Lg's loss ~7 %,
  Ld ~3 %, Rbg1 ~2 %: less first-stage gain lets the notch stage (M2, RL) count more.
* *The trade is loss against stability everywhere on the input side:* a higher-Q Lg (Q 60 / 80) takes NF to 3.72 /
  3.65 dB at ss_85_lo but mu at ff_m40_hi 0.28 / 0.06; Rbg1 10 -> 20 kohm (gate bias R) NF -0.05 dB, mu 1.05 -> 0.81;
  RL 1.5x NF -0.05 dB, mu -> 0.90. Lossless changes of the match cannot move mu; Lg itself can, because a larger
  series reactance moves the input's near-lossless reflection at ~2.1 GHz (|S11| 0.92-0.95 there) away from the
  region the negative resistance needs.
* *Tried and rejected:* (1) **a damped supply feed** on the board (3.3 ohm || 10 nH between the board decoupling
  and the VDD bond landing, with Cd 19 um and Cm 1.6 pF, 910df7d): stable at every ff state tried (k >= 1.0, also
  16/15/20) with NF 3.81 dB at ss_85_lo - but **it kills the notch**: trim-corners on it gave 3-8 dB of trimmed
  rejection and -56 to -84 MHz of tuning margin at the five *_85_lo corners (reachable zeros only 2263-2315 MHz);
  at tt, trim 15/7, tails 18-34, 9-13 dB with the resistor against 46 dB at tail 26 without it. The notch tanks'
  return current closes partly through the supply wires and the board, so any loss there is tank loss the DAC must
  cancel (reverted, 4802915). (2) **Cdec x1.5 / x2**: NF at ss_85_lo 4.25 / 5.0 dB. (3) The input pad's ESD (and
  pad metal) on the IO ring's own ground iovss (the kit cell's iovss pin; the bench ties it to gndc): with an
  isolated iovss wire k >= 3.8 at every ff state (a modelling question for the tile - which rail and which bond wire
  the RF pads' ESD and pad metal return to - not a design change; with both RF pads on one shared iovss rail of
  1-3 nH the output pad couples into the input, S12 -10 to -16 dB: the tile's real ground plan decides this and
  should be extracted). (4) Board-only sweeps (Cd 21-22 um x Lg 5.6 / 6.2 / 6.8 nH x Cm 0.8-1.5 pF): no point is
  stable at the 2400 MHz trim of ff_m40_hi (best 0.84 at Lg 6.8, where NF is 4.3-4.7 dB).
* **Chosen (08ddf85): Lg 5.6 -> 6.2 nH (E24, board), Cd 22 -> 21 um (the drawn size; no layout change), Cm 1.2 pF
  kept.** What-ifs at the previous trims: ss_85_lo NF 3.97 dB, S11 -12.6; ff_m40_hi centre mu 1.047 (k 1.02),
  S11 -11.5; tt NF 2.92, S11 -11.4. The margins are thin (NF 0.03 dB at ss_85_lo, mu 0.05 at ff_m40_hi; the ff
  centre trim with its tail one code up gives 0.99), and the 2400 MHz channel's trim at ff_m40_hi stays
  conditionally stable (0.22-0.25, Cd 22 um: 0.42-0.46): **open** - the fix belongs to the ground plan (the
  unbalanced notch-tank return current, or where the input pad's capacitance returns), not to the match.

| figure (short form, schematic, final state: Lg 6.2 nH, Cd 21 um, ngw 6, coarse SCA 7.6/20.3 um; 9f0eccc, 18:46-18:52 UTC) | limit | tt | ss_85_lo | ff_m40_hi |
|---|---|---|---|---|
| voltage gain (min of 3 channels), dB | >= 15 | 22.3 | 19.9 | 24.0 |
| NF, dB | <= 4 | 2.92 | 3.97 | 2.10 |
| image rejection (min of 3), dB | >= 35 | 40.2 | 37.7 | 39.4 |
| IIP3, dBm (IM3 slope, -40/-30 dBm) | >= -16 | -6.1 (3.05) | -2.8 (3.20) | -8.8 (2.96) |
| current, mA | <= 4 | 3.34 | 2.79 | 3.96 |
| S11, dB | <= -10 | -11.3 | -12.6 | -11.5 |
| S12, dB | <= -30 | -36.8 | -36.9 | -37.4 |
| mu_min / k_min (centre trim) | >= 1 | 1.071 / 1.61 | 1.071 / 2.61 | 1.052 / 1.02 |
| osc decay ratio | < 1 | 0.26 | 0.26 | 0.23 |
| ... per channel 2400 / 2441.75 / 2483.5, dB | | 44.2 / 42.8 / 40.2 | 39.8 / 47.7 / 37.7 | 47.4 / 44.3 / 39.4 |
| trims (fine, coarse, tail) per channel | | (31,8,32) (9,7,26) (15,5,20) | (6,5,49) (15,3,40) (26,1,32) | (8,14,13) (2,12,9) (28,9,6) |
| run time short form, wall, s (load ~40-50 on 8 cores, 12 of my jobs running) | | 287 | 300 | 303 |

`twnotch check --corners short --blocks lna`: **27 passed, 0 failed** (the KNOWN OPEN ss_85_lo nf_db entry is taken off
tests/cases/known_open.toml). Margins are thin: NF 0.03 dB at ss_85_lo, mu 0.05 at ff_m40_hi, S11 1.35 dB at tt.
(The same on 08ddf85 before the coarse-array change, 18:25-18:33 UTC: identical NF / S11 / mu except ff_m40_hi mu 1.047;
rejection min 42.7 / 48.1 / 37.9 dB.)

**Stability and NF at the other corners (what-ifs with the bench's own decks, not bench records: lna_sp and lna_ac at
the three trims `twnotch trim-corners` chose at each corner on the final state, 18:55-19:10 UTC; the corners whose
trim-corners record was not ready are left out):**

| corner | mu_min at the 2400 / 2441.75 / 2483.5 MHz trims (trims fine/coarse/tail) | worst S11 in band, dB | NF at the centre trim, dB |
|---|---|---|---|
| tt | 1.07 / 1.07 / 1.07 (31/8/32, 9/7/26, 15/5/20) | -10.9 | 2.92 |
| tt_m40_lo | 1.07 / 1.07 / 1.07 (2/5/31, 11/3/24, 22/1/18) | -11.6 | 2.46 |
| tt_m40_hi | **-0.01** / **0.90** / 1.07 (11/14/15, 5/12/11, 4/10/7) | -10.9 | 2.16 |
| tt_27_lo | 1.07 / 1.07 / 1.07 (30/4/40, 13/3/32, 24/1/25) | -11.9 | 3.17 |
| tt_27_hi | **-0.00** / **0.93** / 1.07 (14/14/22, 7/12/18, 6/10/14) | -10.7 | 2.77 |
| tt_85_lo | 1.07 / 1.07 / 1.07 (4/5/50, 13/3/41, 24/1/34) | -12.0 | 3.82 |
| tt_85_hi | **0.11** / 1.07 / 1.07 (15/14/32, 8/12/26, 7/10/22) | -10.4 | 3.33 |
| ss_27_lo | 1.07 / 1.07 / 1.07 (5/5/38, 14/3/30, 25/1/24) | -12.0 | 3.29 |
| ss_27_hi | **-0.13** / **0.70** / 1.07 (16/14/21, 9/12/16, 8/10/12) | -10.4 | 2.85 |
| ss_85_lo | 1.07 / 1.07 / 1.07 (6/5/49, 15/3/40, 26/1/32) | -12.1 | 3.97 |
| ss_85_hi | **0.10** / **0.92** / 1.07 (17/14/30, 10/12/25, 9/10/20) | -10.1 | 3.43 |
| ff_m40_lo | 1.07 / 1.07 / 1.07 (26/4/28, 9/3/22, 20/1/16) | -11.4 | 2.37 |
| ff_m40_hi | **0.23** / 1.05 / 1.07 (8/14/13, 2/12/9, 28/9/6) | -11.1 | 2.10 |
| ff_27_lo | 1.07 / 1.07 / 1.07 (28/4/37, 11/3/30, 22/1/23) | -11.8 | 3.05 |
| ff_27_hi | **0.12** / 1.07 / 1.07 (11/14/21, 4/12/16, 30/9/12) | -11.0 | 2.70 |
| ff_85_lo | 1.07 / 1.07 / 1.07 (2/5/47, 12/3/39, 22/1/31) | -11.9 | 3.67 |
| ff_85_hi | **0.25** / 1.07 / 1.07 (12/14/30, 5/12/25, 4/10/20) | -10.7 | 3.24 |
| sf_27_hi | **-0.02** / **0.86** / 1.07 (15/14/21, 8/12/17, 7/10/12) | -10.9 | 2.79 |
| sf_85_lo | 1.07 / 1.07 / 1.07 (5/5/48, 14/3/40, 25/1/32) | -12.3 | 3.85 |
| sf_85_hi | **0.18** / 1.07 / 1.07 (16/14/30, 9/12/25, 8/10/20) | -10.6 | 3.36 |
| fs_m40_hi | **-0.01** / **0.91** / 1.07 (10/14/15, 31/11/11, 29/9/7) | -10.6 | 2.14 |
| fs_85_lo | 1.07 / 1.07 / 1.07 (29/4/50, 12/3/41, 23/1/33) | -11.8 | 3.78 |
| fs_85_hi | **0.15** / 1.07 / 1.07 (13/14/31, 6/12/26, 5/10/21) | -10.2 | 3.31 |

Every "lo" corner (VDD 1.14 V, res/cap wcs) is stable at all three trims with NF <= 3.97 dB (ss_85_lo the worst);
**every "hi" corner (VDD 1.26 V, res/cap bcs) is potentially unstable at ~2.1 GHz at its 2400 MHz trim (coarse code
14: mu -0.13 to 0.25), and the cold and room-temperature hi corners of the tt/ss/sf/fs models also at their centre
trim (0.70-0.93)**. Worst S11 in band -10.1 dB (ss_85_hi).

The same what-ifs on the previous state (Cd 22 um, Lg 5.6 nH, coarse array 7.5 um; at the state-1 trims, 15/12/11 and
23/14/15): tt_m40_hi centre 0.94, ss_m40_hi 0.70, fs_m40_hi 0.94, sf_m40_hi 0.82, ff_27_hi / tt_27_hi at 23/14/15
0.81 / 0.85; the high-supply corners were already below 1 before this session, and this state (which bought back
0.13 dB of NF at ss_85_lo) lowers them further. **Open (issue 10): mu < 1 at ~2.1 GHz at the high-supply corners -
at the 2400 MHz (coarse 14) trim at all of them, at the centre trim at the cold / room-temperature ones.** The short-form set
does not see it (its cold corner is ff_m40_hi, whose lower tail codes leave the tanks less Q-enhanced). The lever is
the ground plan, not the match (section above): the unbalanced return current of the two notch tanks (the SCA is on
ntankd only), or where the input pad's capacitance and ESD return (an isolated return: k >= 3.8 at every state);
`twnotch check --corners full` would show it once the full-corner LNA records exist.

## Trim (issue 5; design/lna/tb/lna_board.spice, src/twnotch/trim.py)
* **SCA** (issue 5, docs/sca.md): one segmented 9-bit array on the dummy tank port ntankd: coarse
  segment `design/sca/sca.sch` (4 bits, wc 7.6 um, wsw 20.3 um since 9325d48 (7.5 / 20 before), ~76 fF unit, 18-27 MHz of notch per code)
  and fine segment `design/sca/sca_fine.sch` (5 bits, wc 1.45 um, wsw 0.9 um, ~3 fF unit, 0.85-1.05 MHz
  per code, range ~1.2 coarse steps); sizes in `benches/lna.py` SCA_FINE / SCA_COARSE. The notch tank
  keeps its fixed Cn only (its array was removed: on the notch tank the zero's sensitivity halves over
  the range, which left 2-3 MHz gaps). Cn, Cnd 34.4 um.
* **Tail DAC** (port itail, current into the Mtd diode, tail = 20 x itail): still the ideal stand-in,
  **6 bits, 8.00-23.75 uA, LSB 0.25 uA**. Hand analysis (docs/idac.md): the depth needs the tail within
  ~0.8 LSB of the zero's tail t0 (tail codes 24/25/26 on one pair: 34.9/47.7/31.6 dB), so 0.25 uA is the
  largest usable step; codes used 16-28 (tt), 19-33 (ss_85_lo), 11-18 (ff_m40_hi): 6 bits over 8-24 uA.
* **Search** (`twnotch.trim`, `choose_trim`): 1. frame: both ends of every coarse code's fine ramp
  (32 pairs), complex gain swept 2.0-2.5 GHz at tail codes 12 and 28 (design/sca/tb/notch_tuning.spice);
  the |H| minimum gives the zero frequency, the real ratio H12/H28 there the zero's tail code; cached per
  corner; 2. every pair's zero predicted from the frame and the fine array's C(code); 3. per channel the
  12 pairs predicted nearest the image located from narrow sweeps (+/- 6 MHz) at round(t0) -/+ 4; 4. the
  6 nearest at tail codes round(t0) -/+ 2 simulated at the channel's RF and image (lna_trim.spice); the
  choice is the maximum rejection. 64 wide + 72 narrow sweeps + 90 points per corner.
* **Start-up**: osc_decay_ratio = kick response of the notch tank at all 16 coarse codes (fine code 16)
  at the highest chosen tail code plus one, and at each channel's trim with the tail one code up and
  either segment one code off (~30 transients). `twnotch trim --corner C --json` checks the chosen centre trim
  and all 26 neighbours (+/-1 on each code) and reports the margin (decay ratio in dB). tt (real DAC + loop, 2026-12-16): fine code 8,
  coarse code 7, tail code 31 (88.7 uA nominal), 39.3 dB at 2441.75 MHz, measured zero at 2221.45 MHz / tail
  31.0 (0.3 MHz from the image), worst neighbour (7, 6, 32) decay ratio 0.21 (13.6 dB margin), 30 trim points.
* `twnotch trim-table` writes docs/trim-table.md (every 1 MHz channel at tt); `twnotch trim-mc [--full]`
  the trimmed-rejection Monte Carlo (kit mismatch sections, seed 5005, each run re-trimmed) with
  docs/img/trim_mc_<short|full>.png.

## Results (schematic)
Short forms after issue 5 (real SCA segments, independent codes, re-centred Cn/Cnd, twnotch.trim search;
tail DAC still the ideal stand-in). The tt full form (2026-12-16, `twnotch bench lna --corner tt --json`,
3 MHz two-tone, 200 ns kicks, ~36 min wall on a loaded machine) is the first column.

| figure | limit | tt full | tt short | ss_85_lo short | ff_m40_hi short |
|---|---|---|---|---|---|
| voltage gain (min of 3 channels), dB | >= 15 | 19.8 | 19.8 | 16.9 | 22.1 |
| NF (2395-2488.5 MHz, centre trim), dB | <= 4 | 2.68 | 2.68 | 3.75 | 1.87 |
| image rejection after trim, dB | >= 35 | **37.0** | **37.0** | **35.4** | **38.8** |
| ... per channel 2400 / 2441.75 / 2483.5 | | 43.8 / 46.7 / 37.0 | 43.8 / 46.7 / 37.0 | 36.2 / 35.4 / 37.6 | 38.8 / 45.4 / 43.0 |
| IIP3, dBm (IM3 slope) | >= -16 | -9.4 (2.97, 3 MHz) | -10.6 (2.94) | -9.6 | -11.2 (2.96) |
| current, mA | <= 4 | 3.16 | 3.16 | 2.60 | 3.79 |
| S11, dB | <= -10 | -13.1 | -13.1 | -12.0 | -14.4 |
| S12, dB | <= -30 | -42.1 | -42.6 | -42.1 | -44.4 |
| mu_min | >= 1 | 1.42 | 1.42 | 1.38 | 1.47 |
| osc decay ratio | < 1 | 5e-9 (200 ns) | 0.25 | 0.25 | 0.20 |
| trims (notch, dummy, tail code) per channel | | (4,9,28) (7,7,22) (10,5,16) | (5,5,33) (9,3,25) (12,1,19) | (4,14,18) (1,12,15) (1,10,11) |
| run time short form (wall / CPU) | | 61 s / 228 s | 162 s / 426 s | 597 s / 1549 s (loaded machine) |

The ss_85_lo margin is thin (35.4 dB on the centre channel): the zero lattice's 2-3 MHz gaps (docs/sca.md)
decide which channels land within ~0.7 MHz of a zero. The ff short form is slow: every .op of the ~600 zero-map
sweeps needs gmin stepping at -40 degC (machine load ~19 on 8 cores during that run). IIP3 at ff now passes
the slope check (the issue-4 KNOWN OPEN entry is removed); the two-tone code was not touched here.

**Trimmed-rejection Monte Carlo** (`twnotch trim-mc`, kit *_mismatch sections at tt, seed 5005, each run
re-trimmed: the nominal zero map names the 12 pairs nearest each image, their zeros are located again under
the run's mismatch and the codes chosen from the run's own simulations). Short form, 4 runs: min over the
three channels per run 37.7, 36.0, **32.6 (seed 5007, 2483.5 MHz)**, 38.9 dB: 3 of 4 runs pass. Mismatch moves
t0 by up to 4 tail codes (re-trimmed) and the zeros by ~1 MHz, enough to put an image into a 2-3 MHz gap of
the zero lattice. tests/test_trim.py runs it as a strict xfail (KNOWN OPEN). Full form (40 runs): see below.

![mc](img/trim_mc_short.png)

**Before issue 5** (same-code 4-bit stand-in, 21 MHz grid) the rejection was 13.4 dB (ss) and 8.6 dB (ff): the
deep notch is a transmission zero at one (frequency, tail) point per code pair; docs/sca.md has the numbers.

![gain](img/lna_gain.png) ![nf](img/lna_nf.png) ![s11](img/lna_s11_smith.png)

(tt full: voltage gain into the probe at each channel's trim, images dotted, channel dashed; NF at the centre
trim; S11 0.1-10 GHz with the band edges and centre marked.)

## Benches (design/lna/tb/)
lna_board.spice (everything outside lna_core: bond wires 1 nH/0.2 ohm per mm, 2 supply / 3 ground wires, kit
sg13g2_IOPadAnalog on input and output (`pads=True`, `sub!` tied to the chip ground) + the pad nets' metal extracted from the tile (cpadi/cpado 365/363 fF, docs/pad-ring.md section 4; 31 fF before 2026-12-16), Lg 6.2 nH with the 1.2 pF connector-side shunt Cm, the output bond wire to the board node pcbout
with the 4.7 nH shunt Lo and its DC block, the two design/sca instances
and the DAC stand-in), lna_trim (per-point .ac at a channel's RF and image), design/sca/tb/notch_tuning (zero map), lna_ac (gain curve, .noise), lna_sp (S, mu, K),
lna_iip3 (two-tone), lna_osc (kick, list of trim states in one run), lna_op (current).
Short form: .ac/.sp on coarse grids, 15 ns kicks, two-tone 2420/2440 MHz with a 50 ns record of 4096 points
(12 ps) after 20 ns settling, Pin -45/-40/-35 dBm; full form: fine grids, 200 ns kicks, 2439/2442 MHz with a 333 ns
record of 16384 points (20 ps) after 100 ns settling; the simulator's own time points are put on the record grid
by a cubic spline (see IIP3 below). Transients use trapezoidal integration. Runtime of the tt short form: ~38 s wall on 3 processes, ~160 s CPU.

## Open
* **Image rejection per channel** (issue 5): the three spec channels pass at the short-form corners, but 7 of
  84 channels at tt stay below 35 dB (docs/trim-table.md; notch_step_mhz KNOWN OPEN): a 5th fine bit.
  The tail DAC is still the ideal stand-in (docs/idac.md: what design/idac must become).
* **IIP3 (resolved)**: the full form's IM3 slope was 1.90 because `linearize` (linear interpolation of the
  variable-step solution onto the FFT grid) left a spur floor ~50 dB below the tones, i.e. at the IM3 level
  at -45 dBm. The bench now writes the native time points and resamples them with a cubic spline: full form at
  tt (pre-issue-5 design) slope 2.93 and -13.8 dBm with 16384 points / 100 ns settling, short form unchanged
  (2.88, -15.3 dBm against 2.86 before); on the current design the tt full form gives slope 2.97, -9.4 dBm.
* **Short-form runtime**: ~38 s wall on 3 processes, ~160 s CPU (trim ~240 .ac points ~20 s, 32 start-up
  transients ~50 s, three two-tone runs at 12 ps steps ~75 s) against the ~90 s one-core target. The two-tone step
  cannot be coarser (24 ps moved the fundamental by 0.4 dB).
* Layout view: see "Layout (issue 8)" below. On the board of 0c31af7 (Lg 5.6 nH, Cd 22 um) the layout-view short
  forms pass gain, S11, S12, mu, IIP3 and start-up at tt and ff_m40_hi, NF at tt (3.98 dB, thin); they fail the
  image rejection (tt 28.7 dB at 2400 MHz, tail at the DAC's top; ff_m40_hi 32.9 dB at 2441.75 MHz), the
  current at ff_m40_hi (4.82 mA) and have no trim at ss_85_lo (zeros below the image band, tail beyond the DAC):
  LAYOUT_VIEW stays off. Not re-run on the final board (Lg 6.2 nH, Cd 21 um, coarse SCA 7.6/20.3 um); the layout
  draws Cd and the SCA units from the schematic's sizes (LVS compares them).

## Layout (issue 8): `design/lna/layout/lna.tcl`, built by `twnotch layout lna` (Magic Tcl, ~5-30 s)
Cells sca (coarse segment, 4 bits), sca_fine (fine segment, 5 bits), idac, lna_core and the whole lna, connected
as the benches connect the block (design/lna/tb/lna_board.spice; `lna_layout.whole_connections`): both SCA
segments on the dummy tank ntankd (fine bits b0..b4, coarse bits bd0..bd3), nothing on the notch tank (the
old notch-tank array is gone), the 6-bit DAC's output the port `iref` (the replica loop's reference input,
outside the cell), vtail / vtn from the core. Pins of the whole: in, out, vdd, gnd, vtail, vtn, iref, b0..b4,
bd0..bd3, d0..d5 (b4 is new; b0..b4 are now the fine segment's bits, sca[4:0] of the frame).

![layout](img/lna_layout.png)

**SCA segments drawn for the tank's Q** (cda1059, bb1cc2b). Drawn by the netlist router as before, the arrays
put every unit's bottom plate on a 0.3 um Metal3 track out to the trunk field and back to the switches at the
far end of the row: with the extracted cells in the bench, no DAC code reached the notch zero at tt ("no SCA code
pair reaches the images with a DAC tail code"). Now each bit's switch is centred under its units, the bottom
plates drop on 1.2 um Metal3 straight onto the switch's wide drain track (d0..d3 1.0-3.0 um coarse, 0.6-1.5 um
fine) in the channel between the rows, and the top plates are one TopMetal1 sheet with the tank port on it.
Plate-to-switch wire R (Magic RC): coarse d0..d3 9.7 / 7.3 / 5.9 / 4.9 ohm against ~780 ohm reactance of a
7.5 um unit at 2.4 GHz; fine 21 / 16 / 10 / 7.9 / 7.1 ohm (1.45 um units, ~20 kohm). Small units (< 2 um) get a
0.1 um mimcc inset so that a Vmim cut fits and TopMetal1 over the plate (tw::cap_row; MIM.h / TM1.a).

**Gates contacted at both ends** (bb1cc2b, `gate_both` in lna.tcl): M1's and M2's 10 um fingers were fed from one
end through one Via1 cut. The fingers now also reach a bottom poly bar with a Metal2-strapped Via1 row, joined
to the top bar by a 1.3 um Metal2 column in the stack's free left end, with a second 1.2 um gate riser: Cin ->
M1 gate 18.4 -> 7.6 ohm, Cc -> M2 gate 26.5 -> 15.2 ohm (extracted route R).

**Shared helpers**: lna.tcl's `res_at` is now twlib's `tw::res_row` with an x per resistor; `tw::mos_row` takes an
optional x per stack; both leave the other blocks' drawing unchanged (`twnotch layout ota|opamp|mux` after
the change: DRC 0, LVS match for ota, replica_loop, opamp, mux).

**Floor plan of lna_core** (bottom to top): Lnd | Ln (mirrored, pins up; Ln on the right, so that the notch
tank pin and M2 on it sit under Ld's drain pin) - notch row: a Cdec unit on each supply pin, Cnd / Cn on the
tank pins (the TopMetal1 stub runs straight onto the top plate), Ctf between them - the negative-Gm pair
(ABBA, guard ring) centred between the tank pins, its tail beside it - M2 on the Ln tank pin's column -
bias mirrors beside M1's column - resistors at their devices (Rbg1, Rref right of M1; RL and Rbg2 at M2;
Rtf in a row of its own, its nt end under the pair) - M1 (guard ring) under the Ls source pin - top row:
Cdec on the Ls ground pin, Cin x2, Cdec on the Ld supply pin, Cd on the Ld drain pin, Cc beside it -
Ls | Ld (as drawn, pins down).
* **Local routes**: the netlist router (twlib `tw::finish`) runs every net's Metal3 track to a Metal4 trunk
  at the cell's right edge (~550 um). On g1, g2, out and nt the tracks are cut back to their pins and the
  rows joined by a Metal4 link at the net's own column (`localize`); the ntank/ntankd/d1/in tails as before.
* **Spiral stubs** carry no via stack to the router any more (it put the extracted spiral terminal behind
  ~2 ohm of Via2-Via4 cuts): every stub is strapped on the top metals to its device; the gnd, vdd, ntank and
  ntankd ports sit on stubs (Ls ground, Ld supply, Ln / Lnd tank stubs: the SCAs' place), and the extraction
  run labels the s1 / d1 stubs as ports so that extresist keeps a node there (`extracted_core`, dropped
  from the port list again). The notch spirals' supply ends attach at their Cdec plate's node (an 18 um
  TopMetal1 strap, ~40 um, left lumped).
* **Supply and ground**: the negative-Gm pair drives the two notch tanks differentially, so the loop between
  them closes through vdd and gnd of the notch row: a TopMetal2 gnd band across the row above the tank caps
  (over Ctf and the Ln Cdec, not over the tank plates) and an uninterrupted 20 um TopMetal2 vdd band in the
  channel above (a TopMetal1 bridge where it crosses the left gnd vertical); 20 um gnd verticals to the top
  row, the Ls ground stub also on TopMetal2, Metal5 bars as tall as the caps allow, larger TopVia2 arrays.

**Sign-off (2026-12-16 afternoon, build/layout/f8/lna and build/layout/lna_pytest)**: DRC 0 on the full deck
without density, LVS match (deep) for sca, sca_fine, idac, lna_core and lna (spirals as kit inductors, sizes
compared), guard-ring check passes; planted faults still caught (notch open -> LVS mismatch, spacing -> Act DRC,
ring removed -> layout check). `pytest -n 0 tests/test_lna_layout.py`: 17 passed (508 s wall, machine load ~26),
new: the whole follows the schematic (segments on ntankd, bit and DAC ports), SCA bits' plate-to-switch
route R (coarse < 12, fine < 25 ohm), gate feeds (g1 < 9, g2 < 17 ohm).
2026-12-16 evening (34ca873): DRC 0 and LVS match for all five cells after each change;
`taskset -c 2-7 pytest -q -n 3 tests/test_lna_layout.py`: 19 passed, 905 s wall (load ~50). The module now
builds once per pytest-xdist run (each worker used to rebuild build/layout/lna_pytest and delete the GDS
another worker was checking: the first -n 3 run, stopped, had 7 failures among its first 10 results, with
builds interleaved with other workers' extractions in the folder) and extracts under the folder lock;
new checks: SCA tank wiring < 40 fF per cell, notch supply loop (Lnd to Ln supply end) < 0.35 ohm.
design/ota/layout/twlib.tcl is unchanged (the ota, opamp and mux layouts are not affected).

**Where the parasitics were, and are** (Magic, lumped per net to substrate; the split by layer from the GDS
with the kit's Magic coefficients, within a few % of Magic's totals):

| net | issue-8 state | now | what it was |
|---|---|---|---|
| g1 | 234 fF | 86 fF | 160 fF of 4 um Metal3 tracks from M1's gate / Rbg1 / Cin to the right-edge trunk |
| g2 | 140 | 43 | 99 fF of 2 um Metal3 tracks (M2's gate, Rbg2, Cc) to the trunk; Cc now above M2 |
| out | 113 | 30 | 98 fF of 3 um Metal3 (M2's drain, RL at x = 45 um) to the trunk |
| nt | 66 | 30 | Metal3 tracks to the trunk |
| ntank / ntankd | 120 / 82 | 85 / 92 | TopMetal1 straps 41 fF, the 0.3 um feed to the SCA jumper ~30 fF (kept on ntankd: the SCA is outside the core; ntank's feed removed on 2026-12-16 evening, 97 -> 85 fF: no array on the notch tank) |
| SCA tank (coarse / fine cell) | - | 31 / 32 | 65 / 76 fF until 2026-12-16 evening: every unit's top terminal had its own via stack and Metal2 riser to a tank track along the row, in parallel with the TopMetal1 sheet; now only the unit next to the trunk field keeps one |
| d1 | 118 | 114 | TopMetal1 strap Cd -> M1's drain (57 fF): absorbed by Cd |
| in, s1 | 75, 50 | 75, 40 | |

Route resistance (`lna_layout.route_resistance`, from the spiral stub node, or for g1/g2 from the MIM
terminal, to all MOS terminals of the net): s1 6.2 -> 2.6 ohm, d1 5.3 -> 1.8, ntank 3.0 -> 1.9, ntankd
4.5 -> 3.5, out 2.2, nt 2.8; Cin -> M1 gate 18.4 -> 7.6 ohm and Cc -> M2 gate 26.5 -> 15.2 ohm since the gates
are fed at both ends (bb1cc2b; the rest is Via1/Via2 cuts and the 4 um g1 track). Supply network: between the
two notch tanks vdd 0.56 -> 0.40 -> 0.30 ohm (2026-12-16 evening: the band doubled on TopMetal1, 18 um Cdec straps), gnd (Cnd - Cn bottom plates) 0.44 -> 0.29 ohm; gnd port -> Cn / Cnd / Cd
bottom plates 1.1-1.5 -> 0.38 / 0.29 / 0.46 ohm.

**Before 2026-12-16 evening** (bb1cc2b layout, old board: Lg 6 nH, 3 ground wires, Cd 21 um, with the tile's 365 fF
pad model): the tt short form gave gain 9.0 dB, NF 4.90, rejection 10.8 / 42.7 / 43.2 dB, S11 -4.7 dB (3271 s
wall); ff_m40_hi trimmed (46.0 dB), ss_85_lo had no trim (zeros 2123-2174 MHz, tail codes 76-100 of 0-63). The
morning what-ifs found the zeros 45-50 MHz low and the notch tail sensitive to the vdd/gnd wiring R; single-net
C what-ifs did not move the gain peak above the 2.1 GHz sweep edge. Those runs are superseded by the following.

### Layout view on the re-centred board (2026-12-16 evening, 34ca873)
All runs below: board of cd4ce7c (Lg 5.6 nH + Cm 1.2 pF, Lo 4.7 nH, ngw 6), extracted lna_core (Magic RC, MOS
pre_layout=0, spirals as models at their stubs) with the extracted SCA segments and DAC (`--view layout`),
machine load 45-80 on 8 cores. What-if decks and scripts: build/whatif (not committed).

**1. The layout follows the schematic.** Cd is drawn 22 x 22 um (the layout script takes every device size from
the xschem LVS netlist, so it followed cd4ce7c without an edit; the extracted core has `X42 d1 gnd cap_cmim
l=22u w=22u`). `twnotch layout lna`: DRC 0 (full deck, no density) and LVS match (deep, sizes compared, spirals
as kit inductors) for sca, sca_fine, idac, lna_core and lna, after every change below.

**2. Extracted against schematic netlist (flow checks).** Device list: M1 10 fingers w 10u l 0.26u, M2 8 x 10u
/ 0.13u, M3 + M4 16 x 10u / 0.13u, Mt 10 x 4u / 0.5u, Mb1, Mbn, Mbp, 9 MIMs (Cin 2 x 40 um, Cd 22, Cc 35, Cn /
Cnd 34.4, Ctf 36, Cdec 4 x 60 um), 5 rppd: same as the schematic, per finger (ng = 1, Magic's as/ad/ps/pd
given). `pre_layout=0` is on every MOS line; the kit's sg13_lv_nmos/pmos subcircuits of this release do not
use the parameter (they compute as/ad only when as = 0), so nothing is counted twice. Spirals: XLs (s1, gnd),
XLd (vdd, d1), XLn (vdd at its Cdec plate, ntank), XLnd (vdd at its Cdec plate, ntankd), each once, the
schematic's model and pin order; Magic never sees them (merged into the GDS after its run), so no spiral
metal is extracted twice. cap_cmim has no plate parasitic in the kit model, so the extracted Metal5 bottom-plate
capacitance is a real addition. One limitation (not changed): without coupling extraction Magic does not
subtract shielding, so TopMetal1 over a MIM top plate counts as substrate C (~7 fF on ntank, ntankd and d1,
~18 fF on in) while real coupling (TopMetal2 gnd/vdd over TopMetal1 straps, a few fF) is missing.
Whole-swap check (tt, trim 15/7/26, .ac 1.6-3.2 GHz + .noise; gain at 2400 / 2441.75 / 2483.5 MHz):

| netlist | gain, dB | peak | NF max | S11 worst in band |
|---|---|---|---|---|
| schematic core, SCA, DAC | 23.10 / 22.66 / 22.07 | 2110 MHz | 2.91 | -25.4 |
| extracted core, schematic SCA/DAC (0c31af7) | 20.18 / 19.74 / 19.12 | 2015 | 3.90 | -13.4 |
| schematic core, extracted SCA + DAC (0c31af7) | 22.93 / 22.46 / 21.85 | 2350 | 2.88 | -24.2 |
| extracted core + SCA + DAC (b2cb9fa) | 20.05 / 19.59 / 18.95 | 1995 | 3.91 | -13.3 |
| extracted core (0c31af7) with all wire R x 1e-6 and C = 0 | 23.20 / 22.75 / 22.13 | 2105 | 2.90 | -19.4 |
| ... C = 0 only / R x 1e-6 only | 22.07 centre / 20.23 centre | 2095 / 2025 | 3.25 / 3.59 | |

With the wiring removed the extracted core is the schematic again (devices, spirals and models are right):
the difference is the wiring. (The extracted DAC changes nothing; the extracted SCA moves the notch, which
shapes the curve below the band.)

**3. Why the gain peak moves (hand analysis).** The highest-Q resonator in the path is the load tank (Ld 5.64 nH,
Q ~10; the input L-match has Q ~2, the output pad tank ~2.8), so it sets the peak. At f0 = 2.31 GHz its total C
is 1/(w^2 Ld) = 0.84 pF; moving the peak to 2.10 GHz needs (2.31/2.10)^2 - 1 = 21 % more, +177 fF on d1 (on the
input side the same ratio is ~25 fF on M1's ~120 fF of Cgs; g1 carries 91 fF of wiring, but the input L-match
has a Q of ~2: it broadens and lowers the response more than it moves its peak). On the re-centred
board the schematic's peak is at 2110 MHz (the load tank sits below the band on purpose, for mu; the 2308 MHz
of the afternoon was the old board) and the layout's at 1985-2015 MHz: (2110/2015)^2 - 1 = 9.7 %, ~100 fF
equivalent on d1. Extracted: d1 114 fF (TopMetal1 72 fF: the 10 um strap from Cd to M1's drain, ~300 um across
the cell because M1 sits under the Ls source pin and Cd under the Ld drain pin; Metal2 25 fF: the drain
fingers' risers) and g2 47 fF, which Cc (35 um, ~1.9 pF) puts almost fully on d1. Per-net what-ifs (tt,
extracted core, schematic SCA/DAC; centre gain / NF max / peak): C = 0 on d1 20.98 dB / 3.57 / 2050 MHz, g2
20.32 / 3.73 / 2030, g1 20.07 / 3.61 / 2020, in 19.95 / 3.72 / 2020, ntank + ntankd 19.52 / 3.96 / 2035, every
other net < 0.1 dB; R x 1e-6 on vdd 20.66 / 3.69, s1 20.11 / 3.73, g1 19.92 / 3.72, ntank 19.94 / 3.86, others
< 0.1 dB (base 19.74 / 3.90 / 2015). So no single net explains it: the shift is d1's ~35 MHz plus g2, g1 and in
(~10-15 MHz each), and the wire R lowers the tanks' Q. At tt and ff_m40_hi the layout view now passes gain
(-3 dB against the schematic) and S11; the NF costs ~1.0 dB at tt and ~1.5 dB at ss_85_lo.

**4. The notch (where the trim fails).** Zero (f0, tail code t0) of the pairs (fine, coarse) at ss_85_lo
(`trim.locate`, sweeps at tail 12 and 28; image band 2180-2263.5 MHz, DAC 0-63):

| netlist | (0,0) | (31,0) | (0,4) | (31,4) |
|---|---|---|---|---|
| schematic | 2317.3 / 22.4 | 2285.5 / 28.3 | 2212.2 / 44.6 | 2182.4 / 53.0 |
| extracted core + SCA + DAC at the start (0c31af7) | 2181.2 / 79.0 | 2164.7 / 87.2 | 2100.6 / 128.5 | 2086.4 / 137.1 |
| extracted core (0c31af7), schematic SCA/DAC | 2251.3 / 57.7 | 2222.9 / 65.7 | 2158.7 / 86.8 | 2132.9 / 96.9 |
| schematic core, extracted SCA + DAC (0c31af7) | 2238.2 / 38.4 | 2219.5 / 45.1 | - | - |
| schematic core, extracted SCA after the riser change | 2262.9 / 34.5 | 2243.9 / 40.8 | - | - |
| after the SCA tank risers and the ntank feed (below) | 2204.6 / 74.3 | 2187.6 / 81.7 | 2121.1 / 123.6 | 2106.2 / 132.2 |
| after the notch-row vdd band / gnd vertical (b2cb9fa) | 2205.7 / 70.9 | 2188.8 / 78.1 | 2122.6 / 119.0 | 2107.7 / 127.4 |
| after the SCA vss (34ca873, final) | 2203.1 / 71.5 | 2187.2 / 78.2 | 2120.7 / 108.6 | 2106.6 / 116.2 |

What-ifs on the extracted core of 0c31af7 (schematic SCA/DAC, (0,0)): all wire C = 0 -> 2297.9 MHz / 52.4; all wire R x
1e-6 -> 2260.8 / 26.4; gnd R only -> 39.0, vdd R only -> 46.2, tank nets' R -> 52.7, nt -> no change. After the riser change,
with the extracted parts: gnd R between the notch row and the gnd port (y > 370 um) x
1e-6 -> t0 56.2 (-18 codes), vdd R in the notch row -> 60.4 (-14), the vdd band's one resistor halved -> 69.0
(-5.3), RL's ground end tied to the port -> 68.6 (-5.7); the SCA's ground returned at the Cnd plate instead of
the port (an extra core pin in a copy of the board deck, b2cb9fa) -> no change. In the extracted SCA cells (b2cb9fa): wire C = 0
-> (0,0) 2252.7 MHz, wire R x 1e-6 -> (0,4) t0 95.4 (-24), of which vss R -> 100.9 (-18; d, tank and b nets'
R: 1-4 codes). At the zero (ss_85_lo, 2.21 GHz, 1 V EMF) Lnd carries 0.33 A and Ln 0.20 A; 0.023 A of ground
current and 0.069 A of vdd current cross from the notch row towards the ports: the tank loops close through
the supply wiring, whose R the negative-Gm cell must make up for.

Layout changes made (b2cb9fa, 34ca873; DRC 0, LVS match each time):
* SCA cells: only the unit next to the trunk field keeps its top-plate via stack and riser (the others and the
  tank track along the row were dead-end copies of the TopMetal1 sheet): tank net 65 -> 31 fF (coarse), 76 ->
  32 fF (fine). Zeros +23 MHz.
* lna_core: no Metal3 feed on ntank (no array on the notch tank): 97 -> 85 fF.
* Notch row: the vdd band doubled on TopMetal1 over its free length (TopVia2 along it), the two notch-row Cdec
  straps 10 -> 18 um: Lnd-to-Ln supply 0.40 -> 0.30 ohm; the left gnd vertical 20 -> 29.5 um above the band
  (30 um is the widest TopMetal2 without slits, Slt.c.TM2). (A 21 um Ls ground stub on TopMetal2 was tried and
  reverted: the extracted port-to-Cnd R rose from 0.29 to 0.36 ohm.) t0 -3.4 codes.
* SCA cells: vss routed 6 um wide (was the 1.2 um power track, up to ~200 um from the switches to the trunk):
  (0,4) t0 -10 codes.

**5. Layout-view short forms (34ca873,** `TWNOTCH_TIMEOUT_SCALE=4 twnotch bench lna --corner C --short --view
layout`; the first attempt at b2cb9fa timed out in the start-up transients, lna_osc_a 1200 s, at load ~80):

| figure (layout view, short form, 34ca873) | limit | tt | ff_m40_hi | ss_85_lo | schematic tt / ss_85_lo / ff_m40_hi (cd4ce7c) |
|---|---|---|---|---|---|
| voltage gain (min of 3 channels), dB | >= 15 | 19.06 | 21.31 | (16.0)* | 22.0 / 19.1 / 24.1 |
| NF, dB | <= 4 | 3.98 | 2.74 | **(5.63)*** | 2.91 / 4.10 / 2.05 |
| image rejection (min of 3), dB | >= 35 | **28.65** | **32.94** | **no trim** | 41.9 / 46.6 / 38.2 |
| ... per channel 2400 / 2441.75 / 2483.5 | | 28.7 / 44.2 / 54.7 | 46.3 / 32.9 / 55.2 | - | |
| trims (fine, coarse, tail) per channel | | (31,5,63) (23,3,51) (17,1,40) | (31,11,52) (0,9,41) (20,6,32) | - | (12,9,32) (15,7,26) (20,5,20) at tt |
| IIP3, dBm (IM3 slope) | >= -16 | -7.2 (3.01) | -9.9 (2.96) | - | -6.0 / -2.3 / -9.0 |
| current, mA | <= 4 | 3.86 | **4.82** | - | 3.34 / 2.79 / 3.96 |
| S11, dB | <= -10 | -13.6 | -14.0 | (-11.8)* | -19.7 / -15.5 / -23.8 |
| S12, dB | <= -30 | -40.2 | -40.7 | (-39.7)* | -37.7 / -38.0 / -37.9 |
| mu_min / k_min | >= 1 | 1.070 / 3.72 | 1.071 / 2.48 | (1.069 / 4.76)* | 1.07 / 1.07 / 1.07 |
| osc decay ratio | < 1 | 0.055 | 0.081 | - | 0.26 / 0.24 / 0.22 |
| wall time, s (3 corners at once, load 35-80) | | 2467 | 2464 | 723 (fails in the trim) | 173 / 184 / 156 |

\* ss_85_lo has no trim ("no SCA code pair reaches the images with a DAC tail code", 723 s): the figures in
brackets are one .ac/.noise and one .sp run of the same extracted netlist at the schematic's centre trim state
(18, 3, 40) (`benches.lna.job_ac/job_sp`, build/whatif/ss_fixed.py), not bench rows.

**What fails, and why.** At tt the 2400 MHz channel trims to 28.7 dB at tail code 63, the top of the DAC:
its image (2180 MHz) needs a zero on coarse code 5 whose tail lies beyond 63 (the extracted tanks' loss). At
ff_m40_hi the centre channel trims to 32.9 dB at (0, 9, 41), the end of a fine ramp (a gap of the zero lattice
between coarse codes 8 and 9 on the extracted SCA). At ff_m40_hi the block current is 4.82 mA (limit 4; 3.96
in the schematic): the tail codes the layout needs (32-52 against 6-13 in the schematic) raise the
negative-Gm tail current (20 x the DAC's). At ss_85_lo there is no trim: the zeros of the extracted tanks lie at
2106-2205 MHz for coarse codes 0-4 (the image band is 2180-2263.5 MHz) and need tail codes 71-116 (table in 4).
NF at ss_85_lo fails in both views (schematic 4.10 dB, KNOWN OPEN; layout ~5.6 dB). So LAYOUT_VIEW stays off for
the LNA (benches/lna.py unchanged; flow.layout_view_ready('lna') is False): the layout-view rows are reported as
not run by `make test`.

**Open (layout)**: (1) The notch zeros at ss_85_lo: the extracted tanks resonate ~115 MHz below the schematic's
at code (0,0) (extracted core alone -66 MHz, extracted SCA cells alone -54 MHz, table in 4) and the zeros in the image
band need tail codes 70-120 of 0-63. Cn = Cnd re-centred for the wiring (a what-if on the extracted core,
b2cb9fa: 32.5 um -> (0,0) 2305 MHz / 58, (0,2) 2254 / 83, (0,4) 2208 / 114; 31.5 um -> 2361 / 52, 2304 / 79,
2254 / 112) puts the zeros back in the band but the tail needed still exceeds the DAC from coarse code 1 up: a
schematic change (Cn/Cnd, SCA range, DAC range: issues 5/6) together with lower tank-loop loss in the layout.
(2) The remaining loss is the supply wiring of the tank loops (vdd band 0.30 ohm between the notch spirals'
supply ends, the ground path from the notch row to the port ~0.28 ohm, RL's ground sharing it) and the d1 strap:
the floor plan puts M1 under the Ls source pin, ~300 um from Cd and the Ld drain pin (d1 114 fF, NF +0.3 dB,
gain -1.2 dB); an M1 next to the Ld drain pin (s1 carried across instead, where C is harmless) and the two
notch spirals mirrored so that their supply pins face each other (vdd loop ~70 um instead of ~250 um) are the
next layout steps. (3) The SCA cells sit below the core in the whole (~300 um of Metal4 trunks and Metal5
jumpers from their tank ports to ntankd, ground through the core's gnd port); the bench does not see that
wiring; they belong at the Cnd plate with a local ground. (4) Magic's extraction is RC to substrate only (no
net-to-net coupling, no shielding, no strap inductance). (5) The Ls-ground Cdec unit's vdd plate reaches vdd
only through the router (25 ohm).
