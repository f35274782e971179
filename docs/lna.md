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
* Layout view: see "Layout (issue 8)" below (with the tile's 365 fF pad model the extracted view fails gain,
  NF, S11 and the 2400 MHz channel's rejection at tt, and has no trim at ss_85_lo). The schematic was re-centred
  for that pad model (section "Re-centring": board changes, Cd 21 um = drawn, Lg 6.2 nH); the layout view has not been re-run
  with the new board (the layout must first redraw Cd).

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

**Where the parasitics were, and are** (Magic, lumped per net to substrate; the split by layer from the GDS
with the kit's Magic coefficients, within a few % of Magic's totals):

| net | issue-8 state | now | what it was |
|---|---|---|---|
| g1 | 234 fF | 86 fF | 160 fF of 4 um Metal3 tracks from M1's gate / Rbg1 / Cin to the right-edge trunk |
| g2 | 140 | 43 | 99 fF of 2 um Metal3 tracks (M2's gate, Rbg2, Cc) to the trunk; Cc now above M2 |
| out | 113 | 30 | 98 fF of 3 um Metal3 (M2's drain, RL at x = 45 um) to the trunk |
| nt | 66 | 30 | Metal3 tracks to the trunk |
| ntank / ntankd | 120 / 82 | 97 / 92 | TopMetal1 straps 41 fF, the 0.3 um feed to the SCA jumper ~30 fF (kept: the SCA is outside the core) |
| d1 | 118 | 114 | TopMetal1 strap Cd -> M1's drain (57 fF): absorbed by Cd |
| in, s1 | 75, 50 | 75, 40 | |

Route resistance (`lna_layout.route_resistance`, from the spiral stub node, or for g1/g2 from the MIM
terminal, to all MOS terminals of the net): s1 6.2 -> 2.6 ohm, d1 5.3 -> 1.8, ntank 3.0 -> 1.9, ntankd
4.5 -> 3.5, out 2.2, nt 2.8; Cin -> M1 gate 18.4 -> 7.6 ohm and Cc -> M2 gate 26.5 -> 15.2 ohm since the gates
are fed at both ends (bb1cc2b; the rest is Via1/Via2 cuts and the 4 um g1 track). Supply network: between the
two notch tanks vdd 0.56 -> 0.40 ohm, gnd (Cnd - Cn bottom plates) 0.44 -> 0.29 ohm; gnd port -> Cn / Cnd / Cd
bottom plates 1.1-1.5 -> 0.38 / 0.29 / 0.46 ohm.

**What the wire R still costs** (morning session, before the SCA cells were extracted into the bench; ad-hoc what-ifs on the extracted netlist, wire R of a net group scaled,
notch_tuning-style sweeps 1.6-3.2 GHz, SCA codes 8/5, tt): the zero
needs tail code ~42 (layout) against ~26 (schematic); with the vdd/gnd network R x 1e-3 it needs ~20; with the
upper (port side) gnd R x 1e-3 ~28: the SCAs' ground current comes back through the core's gnd port in the
benches. At the same codes the layout's zeros are 45-50 MHz below the schematic's (2220-2225 against 2270 MHz
at 8/5): the wiring on ntank/ntankd; Cn = Cnd 33.7 um (from 34.4) moves them up 30 MHz, ~33.3 um would put
them back (owned by the trim design, issue 5: stated there, not changed here).

**Layout-view benches** (`twnotch bench lna --corner C --short --view layout`, re-trimmed per corner). Since
this afternoon the layout view includes the extracted SCA segments and DAC of the same layout
(`lna_layout.extracted_parts`, benches.lna.includes refuses SCA parameters other than the drawn ones), not only
the extracted core; the replica loop stays the schematic (its own block). The whole-level wiring between the
core and the SCA cells is not in the bench: the board joins the cells' ports directly (see Open).

Changed underneath since the morning table: the board's pad-net capacitance is now the tile's extracted
365 / 363 fF instead of 31 fF (72d278a, issue 10). With it the schematic itself no longer meets the input match
and gain at tt (my runs, same trim state 14/2/50: gain at 2441.75 MHz 14.1 dB with its peak at 2308 MHz,
S11 at 2441.75 MHz -7.2 dB with its minimum at 2400 MHz; `twnotch trim --corner tt`: 42.8 dB rejection,
13.3 dB gain at 2441.75 MHz): the input match must be re-centred for the pad capacitance before either view can
pass gain and S11 (Lg is off-chip; not changed here).

| figure | limit | layout tt (this afternoon, bb1cc2b layout) | layout tt, morning (for comparison) |
|---|---|---|---|
| voltage gain (min of 3), dB | >= 15 | 9.0 | 15.9 |
| NF, dB | <= 4 | 4.90 | 3.54 |
| image rejection (min of 3), dB | >= 35 | 10.8 | 20.5 |
| ... per channel 2400 / 2441.75 / 2483.5 | | 10.8 / 42.7 / 43.2 | 20.5 / 28.7 / 44.7 |
| trims (fine, coarse, tail) per channel | | (31,3,60) (13,2,50) (11,0,38) | (3,7,55) (6,5,45) (11,3,37) |
| IIP3, dBm (IM3 slope) | >= -16 | -8.2 (3.00) | -10.4 |
| current, mA | <= 4 | 3.87 | 3.83 |
| S11, dB | <= -10 | -4.7 | -21.9 |
| S12, dB | <= -30 | -36.0 | -45.6 |
| mu_min | >= 1 | 1.20 | 1.36 |
| osc decay ratio | < 1 | 0.035 | 0.06 |
| run time short form, wall (load ~26 on 8 cores) | | 3271 s | 1053 s |

(The morning column had the 31 fF pad model and schematic SCA/DAC cells; gain, S11 and S12 moved with the pad
model, the schematic's too.)

Trim at the other two corners (`twnotch trim --corner C --view layout`, centre channel 2441.75 MHz):
* ff_m40_hi: 46.0 dB rejection, gain 11.7 dB, codes fine 31 / coarse 7 / tail 51, zero at 2222.1 MHz; start-up
  check at the 18 neighbouring states: worst decay ratio 0.012 (no oscillation); 299 s wall.
* ss_85_lo: no trim. The zero map (frame, two tails) puts every zero of coarse codes 0-2 at 2123-2174 MHz, below
  the image band (2180-2263 MHz) even at the smallest capacitance, and needing tail codes 76-100 of a 0-63 DAC:
  the extracted tanks resonate too low (the wiring capacitance on ntank/ntankd, ~95 fF each) and lose more than
  the negative-Gm cell can restore at the slow, hot corner. 51 s wall.
* What-if at ss_85_lo (extracted core with Cn = Cnd redrawn, frame only, not a sign-off figure;
  build/f8/cnwhatif.py): 33.3 um puts the coarse-0..2 zeros at 2155-2231 MHz (in the image band) but they need
  tail codes 68-103; 32.5 um: 2193-2273 MHz, tail 63-99. Centring the zeros alone is not enough at ss_85_lo: the
  extracted tanks need ~10-35 DAC codes (0.6 uA x 10 each) more negative-Gm current than the 6-bit DAC gives.
* tt (from the short form above): 2400 MHz channel 10.8 dB - its image 2180 MHz needs the fine segment past its
  top code (31) at coarse 3 and a tail of 60; 2441.75 / 2483.5 MHz trim to 42.7 / 43.2 dB.

What-ifs at tt on the extracted core (not sign-off figures: one net's lumped substrate C set to zero, same trim
state 14/2/50, bb1cc2b layout; the same state on the build before the gate change: 9.5 dB at 2441.75 MHz, NF 5.06;
the short form's centre channel at 13/2/50: 9.6 dB): g1 10.3 dB / NF 4.28, d1 10.4 / 4.60, in 10.2 /
4.42, g2 10.1 / 4.74, ntank+ntankd 9.1 / 5.07; in every case the gain peak stays at or below 2100 MHz (the sweep's
lower end): no single net's capacitance explains the layout's downward shift of the response (schematic peak
2308 MHz), so a Cd re-centre alone does not restore the gain.

The layout-view rows stay out of the check (benches/lna.py has no LAYOUT_VIEW): they fail gain, NF, S11 and the
rejection at tt, and the trim at ss_85_lo.

**Open (layout)**: (1) Input match and gain for the tile's pad capacitance (365 fF): schematic and layout alike;
then Cd for the layout's load (d1 114 fF of wiring). (2) The notch zeros of the extracted tanks: ~45-50 MHz below
the schematic's and needing more tail than the DAC gives at ss_85_lo: either Cn/Cnd smaller (~33.3 um; but the
schematic's tuning margin at ss_85_lo is 25 MHz, so the SCA's coarse range would have to grow with it, issue 5)
and less tank loss, or a larger DAC range (issue 5/6). (3) The SCA cells sit below the core in the whole
(~300 um of Metal4 trunks and Metal5 jumpers from their tank ports to the core's ntankd, ground through the
core's gnd port); the bench does not see that wiring. They belong at the Cnd plate with a local ground; the
left edge of the notch row (the Lnd Cdec's ground plate, a Metal5 path under the tank stubs to the Cnd strap)
is the place found for it, not drawn. (4) Magic's extraction is RC to substrate only: no net-to-net coupling
(TopMetal2 gnd/vdd over tank/input plates, ~10 fF each) and no inductance of the straps. (5) The Ls-ground
Cdec unit's vdd plate reaches vdd only through the router (25 ohm).
