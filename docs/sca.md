# Switchable capacitor array (issue 5)

`design/sca/sca.sch` (symbol `sca.sym`; ports `tank`, `b0..b3`, `vss`): a 4-bit binary switchable
capacitor array (thesis fig. 2.9, sections 2.2.4 / 4.3). Branch k is 2^k unit `cap_cmim`
(side `wc`) from `tank` to node d_k, in series with an `sg13_lv_nmos` switch (W = 2^k * `wsw`,
L = 0.13 um, 2^(k+1) fingers) from d_k to `vss`, gate = bit k (0 / 1.2 V, high = branch on). No
supply pin, no static current, no ideal element.

**Two instances, segmented (coarse + fine), coded independently.** The LNA has one array on each tank
port (design/lna/tb/lna_board.spice, sizes in `twnotch.benches.lna` SCA_NOTCH / SCA_DUMMY):

| instance | tank | wc | wsw | unit C (tt) | range (tt) | notch step |
|---|---|---|---|---|---|---|
| coarse (symbol defaults) | dummy `ntankd` | 7.5 um | 20 um | ~74 fF | 1.11 pF | ~17-23 MHz per code |
| fine | notch `ntank` | 2.9 um | 3 um | ~11.5 fF | 0.17 pF | ~1.1-1.7 MHz per code |

8 code bits in all (4 per array): the trim shift register must hold 4 more bits than one 4-bit array.
Both arrays keep wsw/C ~ 0.26 um/fF (Q ~ 24-28 at tt). Earlier sizes: one 6 um / 13 um array design and
a 50 fF / 6 um stand-in in the LNA bench, same code on both tanks.

**Why (numbers, tt unless stated; build by `twnotch.trim`).** The notch is a *transmission zero*: the gain
vanishes where the notch tank's net admittance is zero, a point (f0, t0) in frequency and tail current.
* The rejection is >= 35 dB only within ~0.7 MHz of f0 and ~0.8 tail LSB (0.25 uA) of t0: e.g. code pair
  (4, 11): image 0.1 MHz off the zero 39.5 dB; pair (10, 7) 1.3 MHz off 30.8 dB; pair (7, 9) 2.9 MHz off
  24 dB, each at its best tail code. Tail code 24 -> 25 -> 26 on one pair: 34.9 / 47.7 / 31.6 dB.
* The tail does not move the zero: one array pair at tail codes 0..32 keeps its notch at 2220-2222 MHz.
* The zero moves ~9 MHz per 48 fF on the notch tank and ~13 MHz per 48 fF on the dummy tank (fit over all
  pairs; the cross-coupled pair couples both tanks).
* Range needed: the zero at a fixed code moves -94 MHz (ss_85_lo) and +134 MHz (ff_m40_hi) from tt, plus the
  83.5 MHz band: 311 MHz. With >= 35 dB needing a zero every 1.4 MHz, that is >= 222 distinct zeros, i.e.
  **8 bits; one 4-bit array (16 zeros, 16 x 1.4 = 22 MHz of 311 MHz covered) provably cannot do it** (measured:
  13.4 / 8.6 dB at ss / ff with the old same-code trim).
* Smallest change: no new device. The dummy tank already has its own array and port; coding it
  independently gives 256 (notch, dummy) zeros. With two equal arrays the zero lattice is irregular
  (f0 ~ -9 k - 13 kd MHz, gaps of 3-7 MHz, 8 of 9 short-form channels >= 35 dB at best); sizing the two
  as segments (dummy coarse, notch fine, fine range >= one coarse step) gives a near-uniform lattice of
  ~1.1-1.7 MHz steps. The fixed tank capacitors Cn, Cnd (lna_core) were re-centred from 34 to 34.4 um
  (sides) so that ss_85_lo uses coarse codes >= 1 and ff_m40_hi coarse codes <= 14.
* What is left: the segment boundaries are not perfectly matched (the coarse step varies 17-23 MHz over the
  range, the fine range is ~25 MHz), so the lattice keeps some gaps of 2-3 MHz; notch_step_mhz (limit 1.4
  MHz) fails and ~8 % of the 1 MHz channels stay below 35 dB at tt (docs/trim-table.md: 77 of 84). A 5th
  fine bit (or a continuously tunable element) closes it.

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

| figure | limit | tt | ss_85_lo | ff_m40_hi |
|---|---|---|---|---|
| sca_c_range_pf (coarse) | >= 0.6 | 1.112 | 1.232 | 0.989 |
| sca_cmin_pf (coarse) | <= 0.2 | 0.170 | 0.174 | 0.167 |
| sca_step_max_ff (coarse) | <= 95 | 77.5 | 85.6 | 69.2 |
| sca_step_min_ff (coarse) | >= 30 | 73.0 | 81.0 | 64.9 |
| sca_q_min (coarse) | >= 15 | 28.1 | 20.3 | 36.6 |
| sca_fine_q_min | >= 15 | 24.3 | 17.4 | 32.2 |
| sca_fine_c_range_pf / step_max_ff | | 0.170 / 11.8 | 0.188 / 13.0 | 0.152 / 10.6 |
| notch_tuning_range_mhz (margin beyond the image band) | >= 20 | 109.4 | 53.7 | 28.9 |
| notch_step_mhz (largest gap in the band) | <= 1.4 | **3.19 FAIL** | **2.38 FAIL** | **2.75 FAIL** |
| reachable zeros: span, MHz (count) | | 2050-2373 (229) | 2075-2317 (160) | 2151-2336 (144) |

notch_step_mhz fails (KNOWN OPEN, tests/cases/known_open.toml): see "What is left" above.
sca_step_max_ff was 60 fF for the 48 fF single array; 95 fF is the coarse segment's limit (spec row).

**Planted faults.** `sca.netlists("narrow")` writes a copy of the netlist in build/ with the MSB
switch 4x narrower (w = 2*wsw): Q falls and sca_q_min fails (issue 11); the same narrowed netlist in the
LNA's zero map (both instances) loses the low end of the notch range and notch_tuning_range_mhz fails
(issue 5; tests/test_sca.py): at tt reachable zeros 2169-2384 MHz instead of 2050-2373, margin 11.4 MHz
(limit 20), largest in-band gap 21 MHz.

Tests: `.venv/bin/python -m pytest -q tests/test_sca.py` (~2.5 min: two LNA zero maps). Layout view: not yet
(schematic only). **Layout**: the arrays are two instances of sca.sch with different wc/wsw (above).
