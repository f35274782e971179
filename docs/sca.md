# Switchable capacitor array (issue 5)

Two cells, one topology (thesis fig. 2.9, sections 2.2.4 / 4.3): branch k is 2^k unit `cap_cmim` (side
`wc`) from `tank` to node d_k, in series with an `sg13_lv_nmos` switch (W = 2^k * `wsw`, L = 0.13 um,
2^(k+1) fingers) from d_k to `vss`, gate = bit k (0 / 1.2 V, high = branch on). No supply pin, no static
current, no ideal element.

* `design/sca/sca.sch` (symbol `sca.sym`; ports `b0..b3`, `vss`, `tank`): 4 bits, the **coarse** segment.
* `design/sca/sca_fine.sch` (symbol `sca_fine.sym`; ports `b0..b4`, `vss`, `tank`): 5 bits, the **fine** segment.

**One segmented 9-bit array, both segments on the dummy tank port `ntankd`** (design/lna/tb/lna_board.spice,
sizes in `twnotch.benches.lna` SCA_FINE / SCA_COARSE = the symbols' defaults). The notch tank `ntank` keeps
only its fixed Cn (34.4 um side, lna_core); it has no array any more.

| segment | cell | bits | wc | wsw | unit C (tt) | range (tt) | notch step (tt) |
|---|---|---|---|---|---|---|---|
| coarse | sca | 4 | 7.6 um (7.5 before 2026-12-16 18:50 UTC) | 20.3 um (20) | ~76 fF | 1.14 pF | 18-27 MHz per code |
| fine | sca_fine | 5 | 1.45 um | 0.9 um | ~3.0 fF | 0.092 pF (1.18 coarse steps) | 0.85-1.05 MHz per code |

Code word: fine code k (0..31) + coarse code kd (0..15) = 9 bits; the trim shift register's frame is 20
bits (rtl/trim_sr.v: sca[4:0] fine, sca[8:5] coarse, 6-bit DAC, mux, enables; reset = mid code of both).

## Why: measurements (tt unless stated; `twnotch.trim`)

The notch is a *transmission zero*: the gain vanishes where the notch network's net admittance is zero, a
point (f0, t0) in frequency and tail current.
* The rejection is >= 35 dB only within ~0.7 MHz of f0 and ~0.8 tail LSB of t0 (earlier measurement: image
  0.1 MHz off the zero 39.5 dB, 1.3 MHz off 30.8 dB, 2.9 MHz off 24 dB, each at its best tail code). So every
  image channel needs a reachable zero within 0.7 MHz: adjacent zeros no more than 1.4 MHz apart
  (notch_step_mhz). The tail does not move the zero's frequency (one pair at tail codes 0..32 keeps its notch
  within 2 MHz; single- and two-tail fits of f0 agree within 0.13 +/- 0.06 MHz at tt, 30 pairs, but not well enough to mix them).
* Range needed: the zero at a fixed code moves -94 MHz (ss_85_lo) and +134 MHz (ff_m40_hi) from tt, plus the
  83.5 MHz band: 311 MHz. With a zero every <= 1.4 MHz that is >= 222 distinct zeros: >= 8 bits.

**The previous split (4-bit fine array on the notch tank, 4-bit coarse on the dummy tank) could not close the
lattice, and a 5th fine bit on the notch tank would not have either.** Zero map of every pair at tt (512
sweeps): the coarse step is 18-26 MHz and the dummy tank's sensitivity stays 0.25-0.31 MHz/fF over the whole
range, but the notch tank's sensitivity halves from the top of the range to the bottom (fine step 1.9 ->
0.9 MHz per 11.5 fF; fine range 28 -> 13 MHz, i.e. 1.1 -> 0.7 coarse steps): fine steps above 1.4 MHz at the
top and gaps between the fine ramps at the bottom (largest in-band gap 3.2 / 2.4 / 2.8 MHz at tt / ss_85_lo /
ff_m40_hi; at ff_m40_hi the band sits at coarse codes 10-15, where the fine range is 15.7-18.8 MHz against
18-21 MHz coarse steps). With a 5-bit notch-tank array scaled by s, the top needs 1.9 s <= 1.4 MHz (s <= 0.74)
and the bottom 12.7 x 31/15 x s >= 1.1 x 18.2 MHz (s >= 0.76): no size does both; it would take 6 bits.

**Both segments on the same node** make the zero a function of one capacitance, so the fine/coarse ratio is
the same everywhere. Trial at tt (fine 5-bit, wc 1.45 um, on ntankd): fine step 0.85-1.05 MHz over the whole
range, fine range / coarse step = 1.17-1.26 for every coarse code (redundancy: every coarse step is bridged
by the fine ramp with ~20 % overlap, which also absorbs the wcs/bcs cap corners and the 7->8 binary error).
Removing the notch-tank array also removes its switch loss from the notch tank and one array from the layout;
the code word grows by one bit only (9 instead of 8).

Sizing of the fine cell: unit C such that 31 LSB = ~1.2 x the largest coarse step (77.5 fF at tt -> 92 fF, 3.0
fF, wc = 1.45 um; MIM.a 1.14 um and MIM.f 1.3 um^2 are met); wsw = 0.9 um keeps sca_fine_q_min >= 15 at
ss_85_lo (wsw = 0.7 um measured 13.9 there, 20.1 at tt). The fine array's Q hardly matters for the tank (its C
is < 8 % of the array's), the row is kept.

**Trim search that scales** (src/twnotch/trim.py; the old search measured every pair: 512 wide sweeps per
corner, ~1000 with a 5-bit fine segment):
1. frame: both ends of every coarse code's fine ramp, (0, kd) and (31, kd): 32 pairs, two wide sweeps each
   (cached per corner and netlist; the sca and lna benches share it);
2. prediction of all 512 zeros from the frame and the fine array's own C(code) (f0 and t0 linear in the
   fine capacitance along a ramp): at tt the measured zeros differ from it by -0.2 +/- 0.5 MHz (max 0.8) and
   t0 by 0.8 codes rms (169 pairs); at ff_m40_hi 0.5 MHz rms (max 1.3), t0 max 0.7 codes;
3. only the pairs that matter are measured (two narrow sweeps, +/- 6 MHz around the prediction, at tails
   t0 -/+ 4): for a trim the 12 nearest each image, then the 6 nearest at tails t0 - 2 .. t0 + 2 at the
   channel's RF and image (lna_trim.spice); for the tuning rows every pair predicted in the image band
   +/- 13 MHz, each at two tails (a single-tail shortcut, 0.13 +/- 0.06 MHz off at tt, made a false gap at ss_85_lo).
LNA short form at tt (3 channels): 64 wide + 72 narrow sweeps + 90 trim points, instead of 512 wide sweeps +
24 refinement sweeps + 90 points; the trim is now a small part of the LNA short form (under a load average of
~30: notch sweeps 68 s and trim points 71 s of simulator wall time, against 450 s for the 31 start-up
transients and ~1000 s for the three two-tone transients).

Tuning rows (spec/sca.toml, `twnotch.trim.tuning`, bench design/sca/tb/notch_tuning.spice): see the table
at the end of this file.

**Drain bias through a large rppd: not used.** The documents' donut switch minimises the drain area; a
DC bias of the off drain to VDD would reverse-bias its junction. Simulated at tt (one 46 fF branch,
8 um switch): an ideal 10 Mohm to VDD cuts C_off by only ~18 % (5.2 -> 4.3 fF), while a realisable
rppd (0.5 x 100-200 um, 50-100 kohm) adds its own substrate capacitance and loss: C_off rose to
7.9-10.9 fF and the off-branch Q fell to 8-23 (vs ~2000 unbiased). The off drain is left to the switch's
own leakage (it sits at 0 V); layout should keep the drain small (donut / shared-drain fingers).

## Q versus off-state parasitic (switch width; study at wc = 6 um, the ratio wsw/C is kept in both segments)

![trade](img/sca_trade.png)

Q_on = Q at code 15 (all switches on); C_off/C_on = C(code 0)/C(code 15), 2.22 GHz, wc = 6 um.
Q rises ~linearly with W (Ron * W ~ 0.6 kohm*um incl. the model's RF behaviour), the off parasitic too.
wsw = 13 um puts Q_on >= 20 at the slow corner (ss_85_lo, wcs caps +10 %) for C_off/C_on = 0.13.

| wsw (um) | 3 | 5 | 7 | 9 | 11 | 13 | 16 | 20 | 25 |
|---|---|---|---|---|---|---|---|---|---|
| Q_on tt | 5.8 | 10.0 | 14.4 | 18.8 | 23.2 | 27.7 | 34.5 | 43.7 | 55.2 |
| C_off/C_on tt | 0.036 | 0.057 | 0.077 | 0.097 | 0.116 | 0.134 | 0.160 | 0.192 | 0.229 |
| Q_on ss_85_lo | 4.1 | 7.2 | 10.3 | 13.5 | 16.8 | 20.0 | 25.0 | 31.7 | 40.1 |
| C_off/C_on ss_85_lo | 0.034 | 0.053 | 0.072 | 0.091 | 0.108 | 0.125 | 0.150 | 0.180 | 0.215 |

## C(code), Q(code) at 2.22 GHz (full form, earlier single-array size wc = 6 um, wsw = 13 um)

Bench `design/sca/tb/sca_ac.spice`: 16 copies of the array, one per code, each port driven by a 1 V AC
source; C = Im(Y)/w, Q = Im(Y)/Re(Y). Code 0's Q (~2600) is the off switches' junction loss only.

| code | C tt (pF) | Q tt | C ss_85_lo (pF) | Q ss_85_lo | C ff_m40_hi (pF) | Q ff_m40_hi |
|---|---|---|---|---|---|---|
| 0 | 0.1104 | 2573.0 | 0.1132 | 2689.7 | 0.1083 | 2564.3 |
| 1 | 0.1572 | 77.8 | 0.1651 | 54.3 | 0.1499 | 106.7 |
| 2 | 0.2050 | 51.3 | 0.2180 | 36.1 | 0.1924 | 69.5 |
| 3 | 0.2518 | 42.1 | 0.2699 | 29.8 | 0.2340 | 56.6 |
| 4 | 0.3005 | 37.8 | 0.3238 | 26.9 | 0.2775 | 50.5 |
| 5 | 0.3473 | 35.0 | 0.3757 | 25.0 | 0.3191 | 46.5 |
| 6 | 0.3951 | 33.2 | 0.4286 | 23.7 | 0.3616 | 44.0 |
| 7 | 0.4419 | 31.8 | 0.4806 | 22.8 | 0.4032 | 42.1 |
| 8 | 0.4916 | 31.0 | 0.5355 | 22.3 | 0.4476 | 40.9 |
| 9 | 0.5384 | 30.2 | 0.5874 | 21.7 | 0.4892 | 39.7 |
| 10 | 0.5862 | 29.6 | 0.6403 | 21.3 | 0.5317 | 38.9 |
| 11 | 0.6330 | 29.0 | 0.6922 | 20.9 | 0.5733 | 38.1 |
| 12 | 0.6817 | 28.7 | 0.7461 | 20.7 | 0.6168 | 37.6 |
| 13 | 0.7285 | 28.3 | 0.7981 | 20.4 | 0.6584 | 37.1 |
| 14 | 0.7763 | 28.0 | 0.8510 | 20.2 | 0.7009 | 36.6 |
| 15 | 0.8231 | 27.7 | 0.9029 | 20.0 | 0.7425 | 36.2 |

(the table above: the earlier 6 um / 13 um single array; the figures below are the segments now used.)

## Figures of the segments and the notch tuning (short form)

Three tail sources: "stand-in" = the ideal 6-bit tail source the LNA bench had until commit f53dab7 (8 uA +
0.25 uA/code x 20, corner-independent), on which the lattice and the search were developed; "real DAC" =
design/idac + the OTA replica loop as first put in the bench (f53dab7); "DAC 0028860" = the same after its
range was reworked (0028860: 44 + 0..63 units of ~0.61 uA, loop mirror 1:2), the state at the end of this
session. The array rows do not depend on the tail.

**Coarse segment 7.6 / 20.3 um (current; `twnotch bench sca --corner C --short`, 18:46-18:52 UTC, 136 / 87 / 98 s wall;
notch rows on the LNA of 9f0eccc with the real DAC + loop):**

| figure | limit | tt | ss_85_lo | ff_m40_hi |
|---|---|---|---|---|
| sca_c_range_pf (coarse) | >= 0.6 | 1.143 | 1.267 | 1.017 |
| sca_cmin_pf (coarse) | <= 0.2 | 0.173 | 0.177 | 0.170 |
| sca_step_max_ff (coarse) | <= 95 | 79.7 | 88.0 | 71.2 |
| sca_step_min_ff (coarse) | >= 30 | 75.1 | 83.3 | 66.7 |
| sca_q_min (coarse) | >= 15 | 27.8 | 20.1 | 36.2 |
| sca_fine_q_min | >= 15 | 25.7 | 17.9 | 34.9 |
| notch_step_mhz | <= 1.4 | 0.99 | 1.05 | 0.85 |
| notch_tuning_range_mhz | >= 20 | 93.1 | 24.5 | 21.5 |

`twnotch check --corners short --blocks lna,sca`: 51 passed, 0 failed. Before (7.5 / 20 um, the table below):

| figure | limit | tt | ss_85_lo | ff_m40_hi |
|---|---|---|---|---|
| sca_c_range_pf (coarse) | >= 0.6 | 1.112 | 1.232 | 0.989 |
| sca_cmin_pf (coarse) | <= 0.2 | 0.170 | 0.174 | 0.167 |
| sca_step_max_ff (coarse) | <= 95 | 77.5 | 85.6 | 69.2 |
| sca_step_min_ff (coarse) | >= 30 | 73.0 | 81.0 | 64.9 |
| sca_q_min (coarse) | >= 15 | 28.1 | 20.3 | 36.6 |
| sca_fine_q_min | >= 15 | 25.7 | 17.9 | 34.9 |
| sca_fine_c_range_pf / cmin_pf / step_max_ff | | 0.089 / 0.016 / 3.07 | 0.098 / 0.016 / 3.36 | 0.080 / 0.016 / 2.76 |
| notch_step_mhz, stand-in | <= 1.4 | 1.06 | 1.10 * | 0.94 * |
| notch_tuning_range_mhz, stand-in | >= 20 | 111.1 | 54.3 * | 36.3 * |
| reachable zeros, stand-in (MHz) | | 2039-2375 | 2106-2318 * | 2144-2340 * |
| notch_step_mhz, real DAC | <= 1.4 | 1.04 | **not measured (FAIL): the range misses the band** | 0.98 |
| notch_tuning_range_mhz, real DAC | >= 20 | 89.2 | **-13.1 (FAIL)** | 37.1 |
| reachable zeros, real DAC (MHz) | | 2091-2409 | 2193-2315 | 2143-2315 |
| notch_step_mhz, DAC 0028860 | <= 1.4 | 1.03 | 1.12 | 0.93 |
| notch_tuning_range_mhz, DAC 0028860 | >= 20 | 110.5 | 25.0 | 33.5 |
| reachable zeros, DAC 0028860 (MHz) | | 2038-2374 | 2155-2317 | 2143-2297 |

(* fine switch wsw 0.7 um, before it was widened to 0.9 um for sca_fine_q_min; the zeros move < 1 MHz.)
Before this change (4-bit fine array on the notch tank): notch_step_mhz 3.19 / 2.38 / 2.75 MHz, all FAIL.

**Was open with the first real DAC (f53dab7), closed at the short corners by the DAC rework 0028860 (table
above; ss_85_lo margin 25.0 MHz, two-tail measurement, 15 s wall): the tail DAC did not reach the ss_85_lo
tail at the low end of the band.**
**Closed (issue 5): ss_85_lo 2400 MHz trimmed to 33.4 dB with DAC 0028860; the cause was the trim search, not
the DAC step or the notch depth.** The search measured the 12 pairs nearest 2180 MHz *by the frame's prediction*,
which at ss_85_lo is off by ~+4 MHz and ~-7 tail codes there (predicted (31, 4) 2175.6 MHz / t0 55.2, measured
2179.5 MHz / 47.7: the frame's tails 12/28 are far below the zero's tail, so its extrapolation bends). With two
pairs per MHz (the segments overlap) those 12 span only ~+/-3 MHz, so the pairs truly nearest the image, (5, 5) at
2179.67 MHz and (31, 4) at 2179.50 MHz, were never measured nor simulated; the best pair tried, (30, 4) at
2180.41 MHz / t0 47.54, gave 33.4 dB at tail 47. Measured on lna_trim.spice at tails 45-50 (dB):
(5, 5) 27.3 / 33.5 / **45.7** / 31.8 / 26.2 / 22.7; (31, 4) 26.1 / 31.2 / 43.1 / 34.4 / 27.5 / 23.6;
(30, 4) 25.8 / 29.8 / 33.4 / 30.3 / 26.0 / 22.8. So one tail step (0.509 uA x 10 at ss) is narrower than the capture
width once the frequency offset is < ~0.3 MHz, and the notch is deep enough there.
Fix (src/twnotch/trim.py, measure_near/corrected): after the first measurement the prediction is shifted by its
measured error (mean per coarse code) and the pairs now nearest each image that were not measured are measured
too (<= 2 extra rounds; at ss_85_lo 45 instead of 36 pairs, +1 s; tt 39 instead of 36). LNA short form after the
fix: ss_85_lo 45.7 / 36.6 / 37.4 dB (trim (5, 5, 47) at 2400 MHz; 66 s bench), tt 42.4 / 37.6 / 37.7 dB (68 s),
ff_m40_hi 42.3 / 38.9 / 39.7 dB (68 s); the known-open row was removed.
Second fix, same commit (zero_fit): the tail of a zero was Re(H_A/H_B) extrapolated at one frequency sample,
which mixes the tank's susceptance into t0 when that sample is off the zero; under the short Monte Carlo's
seed 5008 (tt) it put the (14, 5) zero at t0 24.2 instead of 22.1 (narrow sweeps at tails 14/22), so the trim
simulated tails 25-29 and 2483.5 MHz trimmed to 34.8 dB (test_trim_monte_carlo_short failed at HEAD with DAC
0028860, with or without the re-selection). t0 now comes from Re(H_A/(H_A - H_B)), in which the susceptance
term is purely imaginary: 21.97 / 22.10 / 22.25 for fine codes 13/14/15 from tails 14/22, 18/26 or 20/28 alike;
that draw now trims to 62.5 / 44.6 / 44.8 dB. The frame cache key carries the fit version (trim.FIT). The three
LNA short corners give the same trims and figures after this change (194 / 121 / 162 s wall with the frames
rebuilt, ss_85_lo / tt / ff_m40_hi, machine shared).
The tuning rows with the new fit (`twnotch bench sca --short`, 11:12 UTC): notch_step_mhz 1.09 / 1.03 / 0.92 MHz,
notch_tuning_range_mhz 24.8 / 110.8 / 37.0 MHz at ss_85_lo / tt / ff_m40_hi (before: 1.12 / 1.03 / 0.93, 25.0 / 110.5 /
33.5); 25 / 27 / 59 s wall. Before (DAC 0028860): the zero is
reachable, 33.4 dB at 2400 MHz. With the stand-in
the zero's tail code t0 at ss_85_lo runs from ~14 (2318 MHz) to ~60 (2106 MHz); with the real DAC the same
zeros need codes 35 to >160 (frame: coarse code 4, t0 60 at 2204 MHz, 71 at 2172 MHz), because the DAC's
current per code falls at the slow, hot corner while the tank needs more negative-Gm there. The images of
2400-2413 MHz (2180-2193 MHz) are not reachable (the LNA short form at ss_85_lo, run by the issue-6 engineer
on this design: 4.8 dB at 2400 MHz, 38.4 dB at the other two channels). At ff_m40_hi the same DAC sits at
codes 9-17 for the band. Moves tried on this side (real DAC, frames of 32 pairs):
* coarse switches 20 -> 35 um (less array loss): t0 at 2180 MHz 66 -> 61, the range 34 MHz lower, Cmin over its limit: no;
* Cn 34.4 -> 36.4 um: t0 at 2180 MHz -> 54, but the range moves ~45 MHz down; with Cnd 32.2 and Cn 38.4 the
  zero disappears above 2266 MHz at ff_m40_hi (the notch tank's own resonance bounds the zeros); Cn 35.4:
  ss reaches 2180 MHz at t0 ~61 (tuning margin still < 0), ff_m40_hi's top falls to ~2280 MHz (margin ~17);
* the coarse segment ganged on both tanks (same bits, wc 6 um, wsw 16 um, Cn = Cnd = 34 um): the tanks stay
  aligned and t0 at ss drops ~10 codes (2180 MHz at t0 55), but at ff_m40_hi every zero above 2265 MHz needs
  t0 < 0 (the DAC's code 0 is already too much current there).
In every variant the tail the notch needs spans ~55-57 DAC codes between ff_m40_hi at the top of the image
band and ss_85_lo at its bottom, before the 20 MHz tuning margins: the 64 codes of this DAC cannot hold both
with margin while its current per code moves against the need over the corners. That is the DAC's corner
behaviour (issue 6: a reference that tracks the negative-Gm cell's need, or a wider/steeper code range),
not something the capacitor arrays can absorb; the arrays are left at the committed sizes.

## Trims over the corner set with the reworked DAC (`twnotch trim-corners`, issue 5)

`twnotch trim-corners [--corners full|short|c1,c2,..]` runs, per corner: the tuning measurement (frame + every
pair in the image band, the two sca notch rows), the trim of the three band channels (2400 / 2441.75 /
2483.5 MHz, the LNA bench's search), the start-up check at the LNA bench's 31 states (each trim with the tail one
code up and either segment one code off, every coarse code at the highest chosen tail + 1) and the DAC code
headroom; records in build/results/trim_corners/<corner>.json, each stamped with a hash of the netlists and
board deck it was measured on. It writes the table into **docs/trim-table.md** (section "Trims at every
corner"); a corner not run, whose last run failed, or measured on another design state (stale) is a FAIL row.
Margin to oscillation = -20 log10 of the worst kick-response decay ratio (15 ns short form).

What was measured this session (short form, schematic):
* RREF 372 um (0028860), 12:44-14:31 UTC: tt, tt_85_lo, ss_85_lo, ff_85_lo, sf_85_lo, fs_85_lo, ff_m40_hi,
  tt_m40_hi all pass. **The five *_85_lo corners that failed the tuning margin with the first DAC now pass**
  (24-30 MHz, ff_85_lo 49.5 MHz): their zeros need codes ~30-50, the DAC's top code is 13-17 codes above.
* The idac rows over all 31 corners then failed at ff_85_hi (docs/idac.md): RREF 372 -> 380 um (74ae0b0). The
  window for the reference current is ~1 % wide (docs/idac.md, hand analysis): the 64 codes go almost entirely to
  the reference's corner spread, the band and the 20 MHz margins take the rest.
* RREF 380 um, 14:49-14:57 UTC (board as committed at 962e805; records stamped 1d72dfabd342) and, for the last
  three rows, RREF 372 um:

| corner | trims 2400 / 2441.75 / 2483.5 MHz (fine/coarse/tail) | rejection dB | start-up ratio (margin dB) | tuning margin MHz | step MHz | chosen tails, headroom lo/hi | band zeros t0, headroom lo/hi | status |
|---|---|---|---|---|---|---|---|---|
| tt | 6/9/32 / 11/7/26 / 18/5/20 | 40.5 / 41.8 / 47.4 | 0.207 (13.7) | 139.1 | 1.03 | 20-32, 20 / 31 | 19.9-31.4, 19.9 / 31.6 | pass |
| ss_85_lo | 8/5/49 / 17/3/40 / 1/2/32 | 48.7 / 46.5 / 52.1 | 0.235 (12.6) | 27.5 | 1.09 | 32-49, 32 / 14 | 32.1-48.9, 32.1 / 14.1 | pass |
| sf_85_lo | 7/5/48 / 17/3/40 / 1/2/32 | 37.7 / 41.1 / 45.7 | 0.216 (13.3) | 27.8 | 1.08 | 32-48, 32 / 15 | 31.9-48.5, 31.9 / 14.5 | pass |
| tt_85_lo | 6/5/50 / 16/3/42 / 26/1/34 | 38.8 / 38.9 / 44.3 | 0.217 (13.3) | 24.3 | 1.09 | 34-50, 34 / 13 | 33.6-50.4, 33.6 / 12.6 | pass |
| fs_85_lo | 31/4/50 / 14/3/41 / 25/1/34 | 51.0 / 38.4 / 37.0 | 0.218 (13.2) | 25.3 | 1.09 | 34-50, 34 / 13 | 33.6-49.9, 33.6 / 13.1 | pass |
| ff_85_hi | 11/14/30 / 6/12/25 / 6/10/20 | 40.2 / 44.6 / 46.9 | 0.195 (14.2) | 32.5 | 0.89 | 20-30, 20 / 33 | 20.1-29.4, 20.1 / 33.6 | pass |
| ff_85_lo | 30/4/46 / 14/3/38 / 24/1/30 | 40.2 / 40.4 / 43.7 | 0.219 (13.2) | 49.5 | 1.09 | 30-46, 30 / 17 | 30.2-45.6, 30.2 / 17.4 | pass |
| ff_m40_hi | 7/14/12 / 3/12/8 / 29/9/5 | 44.6 / 45.2 / 40.4 | 0.182 (14.8) | 33.3 | 0.89 | 5-12, 5 / 51 | 4.5-11.8, 4.5 / 51.2 | pass |
| tt_m40_hi | 10/14/14 / 5/12/10 / 31/9/6 | 47.1 / 44.4 / 45.4 | 0.182 (14.8) | 31.3 | 0.89 | 6-14, 6 / 49 | 6.0-13.7, 6.0 / 49.3 | pass |

Tightest: tuning margin 24.3 MHz at tt_85_lo (limit 20; the low side, set by the DAC's top code), DAC headroom
12.6 codes above the band's zeros at tt_85_lo and 4.5 codes below them at ff_m40_hi (RREF 372; 380 um lowers the
current ~2 %, i.e. +1 code there), trimmed rejection >= 37.0 dB, worst decay ratio 0.235 (12.6 dB).
* After 15:00 UTC the LNA was re-matched for the extracted pad capacitance (61ce494: Cd 21 -> 24 um, board L-match
  Cm, output shunt Lo); the corner set was re-run on it (RREF 380 um) as far as time allowed, from 15:04 UTC, in
  the order of the risk (hot low-supply, hot high-supply, cold high-supply, then the rest): docs/trim-table.md shows
  the order of the risk. Measured on 61ce494 (stamp 3608f1b3cd13): ss_85_lo, sf_85_lo, ff_85_hi; tt on a later,
  uncommitted state of the LNA engineer's working tree (stamp 17dc892f00a8). The rest of that run failed at netlist
  load while the board deck was being edited (new parameters `lo`, then `ngw`, not yet in the running process's
  board parameters) - a failed run, not a design result. All pass:

| corner | trims 2400 / 2441.75 / 2483.5 MHz (fine/coarse/tail) | rejection dB | start-up ratio (margin dB) | tuning margin MHz | step MHz | chosen tails, headroom lo/hi | band zeros t0, headroom lo/hi | status |
|---|---|---|---|---|---|---|---|---|
| ss_85_lo | 8/5/48 / 17/3/40 / 1/2/32 | 43.3 / 52.6 / 58.8 | 0.227 (12.9) | 24.9 | 1.07 | 32-48, 32 / 15 | 32.0-48.9, 32.0 / 14.1 | pass |
| sf_85_lo | 8/5/48 / 17/3/40 / 1/2/32 | 42.6 / 41.7 / 44.5 | 0.211 (13.5) | 43.7 | 1.07 | 32-48, 32 / 15 | 31.9-48.0, 31.9 / 15.0 | pass |
| ff_85_hi | 11/14/29 / 6/12/24 / 6/10/20 | 69.8 / 45.5 / 45.0 | 0.221 (13.1) | 31.6 | 0.89 | 20-29, 20 / 34 | 19.7-28.9, 19.7 / 34.1 | pass |
| tt | 6/9/31 / 11/7/25 / 18/5/20 | 42.9 / 41.3 / 46.1 | 0.230 (12.8) | 135.7 | 1.03 | 20-31, 20 / 32 | 19.8-31.0, 19.8 / 32.0 | pass |

  Last runs, 15:48-15:55 UTC, on the LNA of 1a2e4af (six ground bond wires ngw = 6, Cd back to 21 um) with the
  LNA engineer's later uncommitted edits (stamps 277b2ee81a52 for the two 85_lo rows, fb96d799ec8e for ff_m40_hi):

| corner | trims 2400 / 2441.75 / 2483.5 MHz (fine/coarse/tail) | rejection dB | start-up ratio (margin dB) | tuning margin MHz | step MHz | chosen tails, headroom lo/hi | band zeros t0, headroom lo/hi | status |
|---|---|---|---|---|---|---|---|---|
| tt_85_lo | 9/5/50 / 17/3/42 / 26/1/34 | 53.8 / 38.4 / 39.9 | 0.250 (12.0) | 20.0 | 1.05 | 34-50, 34 / 13 | 33.4-50.4, 33.4 / 12.6 | **FAIL**: tuning margin 20.0 MHz |
| fs_85_lo | 8/5/50 / 15/3/41 / 24/1/33 | 43.8 / 40.0 / 37.9 | 0.227 (12.9) | 23.2 | 1.07 | 33-50, 33 / 13 | 33.4-49.6, 33.4 / 13.4 | pass |
| ff_m40_hi | 23/14/13 / 14/12/9 / 11/10/6 | 48.5 / 45.3 / 38.9 | 0.217 (13.3) | 21.6 | 0.85 | 6-13, 6 / 50 | 5.5-13.0, 5.5 / 50.0 | pass |

  ss_85_lo on the same tree (15:55-15:58 UTC): pass, 46.6 dB, tuning margin 21.3 MHz (was 24.9 on 61ce494), tails 32-49.
  **tt_85_lo now fails the tuning margin by 0.03 MHz (19.97 MHz, limit 20)**: the lowest reachable zero rose from
  2155.7 to 2160.0 MHz (RREF 380 um costs ~1.4 codes ~ 4 MHz there, as the hand analysis in docs/idac.md expected;
  the board change the rest), and ff_m40_hi's margin fell from 33.3 to 21.6 MHz (its top reachable zero 2312.6 ->
  2286.8 MHz). Trimmed rejection (>= 37.9 dB) and start-up hold. Not fixed in this session: RREF 378 um would give
  back ~4 MHz at 85_lo but leaves the LSB at ff_85_hi 0.1 % under its limit (0.7492 uA, measured); the DAC's code
  window is the bottleneck (docs/idac.md) - a reference that tracks the negative-Gm need or a 7th code bit.

  docs/trim-table.md is rendered against the working tree at the time of rendering: corners without a record of
  that state are FAIL rows there (not run / stale) until `twnotch trim-corners` is run again.
* **Evening session (2026-12-16 17:00-20:30 UTC), issue 5 closed on this side.** The LNA was changed for issue 10
  (docs/lna.md: Lg 6.2 nH, Cd 21 um; the damped-supply-feed attempt 910df7d killed the notch - trim-corners on it
  gave 3-8 dB and -56 to -84 MHz at the *_85_lo corners - and was reverted). Machine note: until main's 3aec517
  (ngspice num_threads = 1, merged 18:45) every start-up transient ran ~5x slower; the first corners below took
  ~1450 s each at load ~80, the later ones 120-200 s.
  **State 1** (08ddf85 + merge: Lg 6.2 nH, Cd 21 um, coarse array 7.5 / 20 um, DAC RREF 380 um; stamp 7e73858b530d;
  17:57-18:46 UTC, 20 corners before the run was stopped for the array change):

| corner | rejection dB (2400 / 2441.75 / 2483.5) | tuning margin MHz (lowest / highest reachable zero) | step MHz | start-up ratio | status |
|---|---|---|---|---|---|
| tt | 43.5 / 42.7 / 61.0 | 95.6 (2054.0 / 2359.1) | 1.00 | 0.265 | pass |
| tt_m40_hi | 45.5 / 49.4 / 48.2 | 21.9 (2158.1 / 2293.7) | 0.86 | 0.243 | pass |
| tt_27_lo | 43.7 / 53.1 / 41.1 | 51.9 (2113.3 / 2315.4) | 1.05 | 0.247 | pass |
| tt_85_lo | 41.0 / 37.0 / 40.4 | 21.9 (2158.1 / 2315.9) | 1.06 | 0.258 | pass |
| tt_85_hi | 43.0 / 41.2 / 40.0 | 20.7 (2159.3 / 2385.6) | 0.86 | 0.299 | pass |
| ss_m40_lo | 42.7 / 37.9 / 48.9 | 51.7 (2051.0 / 2315.2) | 1.98 | 0.247 | **FAIL**: notch step 1.98 MHz |
| ss_27_hi | 49.5 / 43.3 / 43.8 | 18.9 (2161.1 / 2297.9) | 0.86 | 0.307 | **FAIL**: tuning margin 18.9 MHz |
| ss_85_lo | 49.1 / 48.1 / 50.0 | 20.4 (2159.6 / 2317.3) | 1.06 | 0.256 | pass |
| ss_85_hi | 52.0 / 57.9 / 47.0 | 19.0 (2161.0 / 2363.4) | 0.86 | 0.322 | **FAIL**: tuning margin 19.0 MHz |
| ff_m40_lo | 50.0 / 41.8 / 38.3 | 48.0 (2029.6 / 2311.5) | 1.07 | 0.218 | pass |
| ff_m40_hi | 46.3 / 44.5 / 37.9 | 23.1 (2156.1 / 2286.6) | 0.85 | 0.228 | pass |
| ff_27_lo | 45.0 / 40.4 / 42.0 | 49.8 (2089.6 / 2313.3) | 1.07 | 0.230 | pass |
| ff_85_lo | 43.5 / 41.3 / 38.6 | 41.6 (2138.4 / 2313.9) | 1.08 | 0.242 | pass |
| sf_27_lo | 52.4 / 40.4 / 37.4 | 53.1 (2092.1 / 2316.6) | 1.06 | 0.246 | pass |
| sf_27_hi | 56.8 / 40.4 / 41.0 | 19.5 (2160.5 / 2319.0) | 0.86 | 0.272 | **FAIL**: tuning margin 19.5 MHz |
| sf_85_lo | 39.3 / 38.7 / 47.8 | 20.8 (2159.2 / 2317.1) | 1.05 | 0.253 | pass |
| sf_85_hi | 51.4 / 52.7 / 41.8 | 19.7 (2160.3 / 2367.6) | 0.86 | 0.298 | **FAIL**: tuning margin 19.7 MHz |
| fs_27_hi | 48.6 / 40.1 / 41.2 | 21.5 (2158.5 / 2316.8) | 0.86 | 0.274 | pass |
| fs_85_lo | 39.5 / 42.8 / 36.4 | 22.9 (2157.1 / 2314.4) | 1.07 | 0.257 | pass |
| fs_85_hi | 46.5 / 45.3 / 39.7 | 21.6 (2158.4 / 2384.2) | 0.86 | 0.289 | pass |

  tt_85_lo now passes (21.9 MHz; 19.97 before), but four hot/room **high-supply** corners fail by 0.3-1.1 MHz, and for
  another reason than tt_85_lo did: their lowest zero (2160-2161 MHz) needs only tail codes 12-30 - it is the
  array's **top capacitance** (cap_bcs corners: smaller MIM) that ends the range, not the DAC. At the low-supply hot
  corners the lowest zero ends where t0 reaches code 63 (DAC), at ff_m40_hi the highest where t0 reaches code 0.
  ss_m40_lo failed the step (1.98 MHz: a gap in its zero lattice). The trimmed-rejection Monte Carlo on state 1
  (`twnotch trim-mc --full`, 17:57-18:40 UTC, 2562 s wall): **40 of 40 >= 35 dB**, minimum 37.4 dB, median 39.9 dB.
* **The array change (9325d48): coarse unit 7.5 -> 7.6 um, its switch 20 -> 20.3 um per unit** (same R_on x C, so
  the same Q). What-ifs (`twnotch.trim.tuning`, short form), margin MHz 7.5/20 -> 7.6/20.3 -> 7.7/20.5 um:
  ss_85_hi 19.0 -> 26.8 -> 34.5, ss_27_hi 18.9 -> 26.6, tt_85_hi 20.7 -> 28.4, tt_85_lo 21.9 -> 25.9 -> 11.3,
  ss_85_lo 20.4 -> 24.5, sf_85_lo 20.8 -> 24.9, ff_m40_hi 23.1 -> 21.5 -> 15.2 (7.7 um alone, switch kept: tt_85_lo 11.5,
  ff_m40_hi 15.8). 7.6 / 20.3 um is the step that moves the array-limited corners without giving the DAC-limited
  ends away; the margins left are ~21-27 MHz at the binding corners (ff_m40_hi's top the smallest). The DAC's
  window itself is exhausted by its reference spread (docs/idac.md, "The code window").
  **LAYOUT MUST FOLLOW: the sca cell's units 7.6 um, switches 20.3 um per unit.**
  **Final state** (9f0eccc and later trim.py robustness commits, stamp in docs/trim-table.md; `twnotch trim-corners`,
  short form, 18:46-20:05 UTC in 8-13 parallel processes, TWNOTCH_TIMEOUT_SCALE=3; 54-740 s per corner once the
  num_threads fix was in, the cold high-supply corners 40-80 min): the table is in **docs/trim-table.md**
  ("Trims at every corner"). **27 of 31 corners pass** (design stamp 7e903b8d9059; rendered 20:02 UTC): trimmed rejection >= 36.7 dB (ss_27_lo), worst start-up decay ratio 0.32 (ss_85_hi, 9.9 dB margin), tuning margin >= 21.5 MHz, DAC headroom >= 13 codes above the highest chosen tail and >= 5.5 codes below the band's zeros (ff_m40_hi). **ss_m40_lo fails the notch step (1.91 MHz)**; **ss_m40_hi, sf_m40_hi and fs_m40_lo are not run** (FAIL rows): at these -40 C corners every DC operating point of the DAC + replica loop + LNA needs gmin stepping, ~1-2 CPU-min per notch_tuning state; at 20:02 UTC ss_m40_hi was still in its frame (one 16-state chunk had timed out after 38 min and was resumed, the next at 37 CPU-min), fs_m40_lo and sf_m40_hi in the band-pair sweeps (~340 states) - hours at that rate, so they were stopped. They stay open on this state.
  * Tuning margin, smallest per family: ff_m40_hi 21.5 MHz (top side, the DAC's code 0), fs_m40_hi 22.5, tt_m40_hi
    23.9, ss_85_lo 24.5, sf_85_lo 24.9, tt_85_lo 25.9 MHz (low side); tt_85_lo was 19.97 (FAIL) at the start.
  * **ss_m40_lo fails the notch step (1.91 MHz, limit 1.4) - a real non-monotonic step of the fine segment**, not a
    lost pair: the zeros at coarse code 4 run 2188.83 (fine 20) ... 2191.63 (17), then 2193.54 (15), 2194.46 (14) and
    2194.58 MHz for fine **16** - the MSB code (16 units on, 15 off) gives less capacitance than code 15 at this cold,
    slow corner, so 16 lands above 15 and leaves a 1.9 MHz hole. State 1 showed the same (1.98 MHz). The fix is in
    sca_fine's MSB (its unit count or its switch's off-state parasitic against the four lower branches'), not done.
  * Operating points at the cold corners: one notch_tuning state at ss_m40_lo (pair 4/3, tail 16) and one at
    sf_m40_lo (7/5, tail 26) have no DC solution (source stepping and the transient op fail, timestep too small);
    trim.job_notch now retries such a state in a fresh ngspice and trim.measure locates the pair from the tail codes
    one above (both located that way: 4/3 at 2230.14 MHz, t0 20.8). The frame runs of ss_m40_hi / sf_m40_hi /
    fs_m40_lo need gmin stepping at every state and took 25-40 min per 16-state chunk.
* **Cold corners:** at tt_m40_lo every operating point of the DAC + replica loop needs gmin stepping and one of
  ~90 states of a notch run fell back to a transient op that did not finish in 20 min (the same state alone
  converges). The notch runs now go in chunks of 16 states ordered by tail code, a timed-out run keeps what it
  wrote and the rest go to a fresh ngspice (a state hung twice is left out, its pair not located). ss_m40_lo: the
  loop's operating point (issue 6, design/ota; 635b0f7 splits the lna_loop sweep) - see the table for whether it
  ran.

## All 31 corners (first real tail DAC f53dab7 + loop; array rows and the frame's reachable range)

(Superseded for the DAC-dependent columns by the section above; the array rows do not depend on the DAC.)

Array rows from the short-form AC benches; the reachable range from the frame (both ends of every fine
ramp, 32 pairs: what sets notch_tuning_range_mhz; a pair inside a ramp can reach slightly further, so the
frame's margin is a lower bound). `twnotch bench sca --corner C` adds the in-band measurement (step row).
Run 2026-12-16 09:48-10:40 on HEAD 7789d82 with this array (the short-corner step figures are in the table
above).

| corner | sca_q_min | sca_fine_q_min | sca_cmin_pf | sca_c_range_pf | sca_step_max / min fF | reachable zeros (frame), MHz | tuning margin, MHz |
|---|---|---|---|---|---|---|---|
| tt | 28.1 | 25.7 | 0.170 | 1.112 | 77.5 / 73.0 | 2091-2409 | 89.2 |
| tt_m40_lo | 26.4 | 23.3 | 0.172 | 1.236 | 85.9 / 81.3 | 2101-2313 | 49.6 |
| tt_m40_hi | 37.1 | 33.7 | 0.167 | 0.989 | 69.2 / 64.9 | 2145-2333 | 35.4 |
| tt_27_lo | 23.9 | 21.6 | 0.172 | 1.235 | 85.8 / 81.2 | 2148-2315 | 31.9 |
| tt_27_hi | 33.0 | 30.5 | 0.168 | 0.988 | 69.2 / 64.8 | 2145-2395 | 35.3 |
| tt_85_lo | 21.3 | 19.5 | 0.173 | 1.234 | 85.7 / 81.1 | 2202-2313 | -22.2 **FAIL** |
| tt_85_hi | 29.2 | 27.2 | 0.169 | 0.987 | 69.1 / 64.8 | 2143-2459 | 36.8 |
| ss_m40_lo | not completed (*) | | | | | | |
| ss_m40_hi | 36.3 | 31.7 | 0.168 | 0.988 | 69.2 / 64.8 | 2146-2300 | 33.7 |
| ss_27_lo | 22.8 | 19.8 | 0.173 | 1.234 | 85.8 / 81.2 | 2150-2317 | 29.6 |
| ss_27_hi | 32.2 | 28.8 | 0.168 | 0.987 | 69.1 / 64.8 | 2147-2372 | 33.4 |
| ss_85_lo | 20.3 | 17.9 | 0.174 | 1.232 | 85.6 / 81.0 | 2200-2315 | -19.7 **FAIL** |
| ss_85_hi | 28.4 | 25.6 | 0.170 | 0.986 | 69.0 / 64.7 | 2145-2447 | 34.8 |
| ff_m40_lo | 26.8 | 25.1 | 0.171 | 1.236 | 85.9 / 81.3 | 2077-2311 | 47.2 |
| ff_m40_hi | 36.6 | 34.9 | 0.167 | 0.989 | 69.2 / 64.9 | 2143-2315 | 37.1 |
| ff_27_lo | 24.0 | 22.9 | 0.171 | 1.236 | 85.9 / 81.3 | 2128-2313 | 49.5 |
| ff_27_hi | 32.4 | 31.3 | 0.167 | 0.989 | 69.2 / 64.9 | 2143-2388 | 36.6 |
| ff_85_lo | 21.4 | 20.5 | 0.172 | 1.235 | 85.8 / 81.2 | 2196-2311 | -16.4 **FAIL** |
| ff_85_hi | 28.7 | 27.8 | 0.168 | 0.988 | 69.2 / 64.8 | 2142-2456 | 38.3 |
| sf_m40_lo | 25.8 | 22.3 | 0.172 | 1.236 | 85.8 / 81.2 | 2083-2314 | 50.6 |
| sf_m40_hi | 36.7 | 32.7 | 0.167 | 0.988 | 69.2 / 64.8 | 2146-2317 | 34.4 |
| sf_27_lo | 23.4 | 20.7 | 0.172 | 1.235 | 85.8 / 81.2 | 2150-2316 | 30.2 |
| sf_27_hi | 32.6 | 29.7 | 0.168 | 0.988 | 69.2 / 64.8 | 2146-2385 | 34.1 |
| sf_85_lo | 20.8 | 18.7 | 0.174 | 1.233 | 85.7 / 81.1 | 2199-2315 | -19.3 **FAIL** |
| sf_85_hi | 28.8 | 26.4 | 0.169 | 0.987 | 69.1 / 64.7 | 2144-2454 | 35.6 |
| fs_m40_lo | 26.6 | 24.3 | 0.171 | 1.236 | 85.9 / 81.3 | 2100-2312 | 48.0 |
| fs_m40_hi | 36.9 | 34.4 | 0.167 | 0.989 | 69.2 / 64.9 | 2144-2331 | 36.3 |
| fs_27_lo | 24.0 | 22.3 | 0.172 | 1.236 | 85.9 / 81.3 | 2147-2314 | 32.6 |
| fs_27_hi | 32.7 | 31.0 | 0.167 | 0.989 | 69.2 / 64.8 | 2144-2392 | 36.1 |
| fs_85_lo | 21.3 | 20.0 | 0.173 | 1.234 | 85.8 / 81.2 | 2197-2312 | -16.5 **FAIL** |
| fs_85_hi | 29.0 | 27.5 | 0.168 | 0.988 | 69.1 / 64.8 | 2142-2458 | 37.7 |

(*) ss_m40_lo: every operating point of the DAC + replica loop fails Newton, gmin and source stepping and
falls back to a transient op (~75 s per state, 7 of 64 frame states in 9 min); stopped (its array rows were not recorded).

Every array row passes at every corner measured (worst: sca_q_min 20.3 and sca_fine_q_min 17.9 at ss_85_lo,
Cmin 0.174 pF, range >= 0.987 pF, steps 64.8-85.9 fF). The tuning margin fails at every hot, low-supply corner
(tt/ss/sf/fs/ff_85_lo: reachable zeros stop at 2196-2202 MHz): the real DAC's top code is short of the tail
those zeros need (see "Open" above), at every MOS corner alike, so it follows the temperature/supply and the
DAC's own reference, not the arrays. Every other corner measured keeps >= 29.6 MHz (ss_27_lo) on the tighter side.
This table is for the first DAC (f53dab7); with the reworked DAC (0028860) only the three short corners were
re-measured (ss_85_lo now passes); the other 85_lo corners are to be re-run (`twnotch bench sca --corner C`).

**Planted faults.** `sca.netlists("narrow")` writes a copy of the netlist in build/ with each segment's MSB
switch 4x narrower (sca XMS3 w = 2*wsw, sca_fine XMS4 w = 4*wsw): Q falls and sca_q_min fails (issue 11);
the same netlist in the LNA's tuning measurement loses the low end of the notch range and
notch_tuning_range_mhz fails (issue 5; tests/test_sca.py).

Tests: `.venv/bin/python -m pytest -q tests/test_sca.py tests/test_trim.py` (array rows, fine segment's
binary weights and redundancy, tuning rows at tt, both planted faults, `twnotch trim --corner tt`, the short
Monte Carlo; prediction and figure arithmetic on synthetic input). Layout view: not yet (schematic only).
**Layout**: the LNA layout (issue 8) still draws two `sca` instances (one per tank); it must follow the bench:
`sca` (coarse) and `sca_fine` on ntankd, none on ntank.

## Trimmed-rejection Monte Carlo (`twnotch trim-mc`, tt, kit mismatch sections, seed 5005, each run re-trimmed at 2400 / 2441.75 / 2483.5 MHz)

**Final state (2026-12-16 evening: LNA Lg 6.2 nH / Cd 21 um, coarse array 7.6 / 20.3 um, DAC RREF 380 um; tree 9f0eccc,
`twnotch trim-mc --full`, 18:46-19:12 UTC, 1518 s wall, load ~40-50): 40 of 40 runs >= 35 dB**, minimum 35.4 dB
(seed 5022, 2483.5 MHz channel, trims 5/9/30, 9/7/24, 16/5/19), median 39.8 dB. Per channel: minimum 40.3 / 38.9 /
35.4 dB, median 45.9 / 43.0 / 40.8 dB (2400 / 2441.75 / 2483.5 MHz). The three lowest runs (35.4, 35.8, 36.0 dB) are
all the 2483.5 MHz channel: its image at 2263.5 MHz is at the top of the zero lattice, where mismatch moves t0 and a
zero sits between two tail codes. Per run (seed 5005 + i, min of the three channels, dB):
43.9 40.5 35.8 38.6 37.9 41.2 41.0 39.5 40.2 38.6 39.7 38.0 40.1 43.1 42.9 42.3 40.2 35.4 41.1 38.9
39.1 39.5 40.5 37.4 39.7 37.4 39.1 40.0 40.5 39.0 39.2 43.0 40.7 36.0 39.5 40.8 41.7 42.6 40.1 39.4.

| min rejection, dB | 35-36 | 36-37 | 37-38 | 38-39 | 39-40 | 40-41 | 41-42 | 42-43 | 43-45 |
|---|---|---|---|---|---|---|---|---|---|
| runs | 3 | 0 | 4 | 4 | 10 | 9 | 4 | 4 | 2 |

On state 1 (coarse array 7.5 / 20 um, same LNA, 17:57-18:40 UTC, 2562 s wall at load ~80): 40 of 40, minimum 37.4 dB,
median 39.9 dB. The histogram below is the final state's.

Earlier runs of this section (kept for the record):
Real tail DAC + replica loop (HEAD 2026-12-16 with this array), figures = min over the three channels:
* Short form (4 runs, CI, tests/test_trim.py): 40.3 / 41.0 / 36.4 / 42.7 dB: **4 of 4 >= 35 dB**.
* Full form (40 runs, `twnotch trim-mc --full`), re-run 2026-12-16 11:22-11:50 UTC on the reworked DAC (0028860) and
  the corrected search (b52ee93): **40 of 40 >= 35 dB**, minimum 36.0 dB (seed 5033,
  2483.5 MHz), median 38.5 dB; ~28 min wall (machine at load ~30). The first run (first real DAC,
  f53dab7): 40 of 40, minimum 36.4 dB, median 40.0 dB.

![trim MC full](img/trim_mc_full.png)

With the ideal stand-in tail (same arrays, before f53dab7): short 4 of 4 (min 36.9 dB; before this change 3 of 4,
32.6 dB on seed 5007), full 40 of 40 (min 35.5 dB, median 37.6 dB). The worst runs sit where the image falls
between two tail codes as much as between zeros.

Trim table at tt (docs/trim-table.md, real DAC): **84 of 84 channels >= 35 dB** (min 35.4 dB at 2400 MHz, median
41.3 dB); before: 77 of 84 (min 30.7 dB).
