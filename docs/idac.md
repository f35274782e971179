# Negative-Gm tail current DAC (issues 5 and 6)

`design/idac/idac.sch` (symbol `idac.sym`; ports `d0..d5`, `iout`, `vdd`, `vss`): a 6-bit binary NMOS mirror
DAC with its own reference that **sinks** its current from the OTA replica loop's `iref` pin
(design/ota/replica_loop.sch). The loop mirrors it 1:2 into its replica `MREP` (2 fingers of 4 um) and holds
the LNA's negative-Gm tail (lna_core `Mt`, 10 of the same fingers, drain = the replica's drain target) at
5 x the replica: **tail = 10 x DAC** (docs/ota.md). No ideal element.

| device | type | W / L (um) | m (units) | role |
|---|---|---|---|---|
| RREF | rppd | 0.5 / 380 (~205 kohm) | 1 | own reference from vdd, ~4.8 uA at tt |
| MREF | sg13_lv_nmos | 4 / 12 | 8 | reference diode |
| MF | sg13_lv_nmos | 4 / 12 | 44 | always-on offset branch (code 0 current) |
| MB0..MB5 | sg13_lv_nmos | 4 / 12 | 1, 2, 4, 8, 16, 32 | binary branches (~0.61 uA per unit at tt) |
| MSF, MS0..MS5 | sg13_lv_nmos | 1 / 0.13 | as their branch | series switches (gate dk at 0 / VDD; MSF at VDD) |

I(code) = (44 + code) units, code 0..63: 28.8-66.4 uA at tt, tail 0.29-0.66 mA (RREF 380 um; 29.3-67.6 uA with the earlier 372 um).

## What the LNA needs, and why 6 bits of ~0.6 uA

**Capture width (measured, docs/sca.md).** The notch is a transmission zero at one (frequency, tail) point.
One code pair at three adjacent tail codes of the old 6.3 uA tail step gave 34.9 / 47.7 / 31.6 dB. With
R = C - 20 log10 |t - t0| (t in steps): the asymmetry 34.9 - 31.6 = 3.3 dB puts t0 0.19 step below the middle
code, C = 33.1 dB, and the middle code then gives 33.1 + 14.5 = 47.6 dB (47.7 measured: the model holds).
R >= 35 dB needs |t - t0| <= 10^((33.1 - 35)/20) = 0.80 step = **+-5.0 uA of tail** (+-1.1 % of ~450 uA).
The real DAC shows the same: at ff_m40_hi, 2483.5 MHz channel, codes 4 / 5 / 6 (7.3 uA tail step) give
34.1 / 39.7 / 27.8 dB.

**Resolution.** The trim searches the code, so it reaches the code nearest the zero: within half the local gap,
at most LSB_tail x (1 + DNL) / 2. With DNL <= 0.33 LSB: LSB_tail <= 7.5 uA, i.e. DAC LSB <= 0.75 uA
(spec idac_lsb_ua, idac_dnl_lsb).

**Range (measured with the segmented SCA of issue 5, short forms of the LNA with this DAC).** The tails of the
best trims: 408-475 uA at tt (codes 19-30), ~400-485 uA at ss_85_lo (codes 30-47; the 2400 MHz channel's peak at
code 47), ~390-440 uA at ff_m40_hi (the 2483.5 MHz channel's zero at code 5). The DAC's rppd + VGS reference moves
the other way: -17 % at ss_85_lo, +21 % at ff_m40_hi, so the same tail sits at code ~47 at ss and ~5 at ff.
Rows: full scale >= 50 uA (tail 500 uA: the highest zero + 1 code for the start-up check), zero scale <= 36 uA
(tail 360 uA: >= 3 codes under the lowest zero), step <= 0.75 uA. At the largest allowed step a 64-code span
is needed to hold both ends: **6 bits** (5 bits would need a 12 uA tail step). (The trim frames' linear
extrapolation from tail codes 12/28 put the ss zero near code 68 with the first, 1:5 version of this DAC; the
measured peaks say ~485 uA.)

## Range over all 31 corners (issue 5): RREF 372 -> 380 um

**Measured (`twnotch bench idac --corner C --short`, every corner of `twnotch corners`, 2026-12-16 14:31-14:49 UTC).**
With RREF 0.5/372 um (0028860) every row passed at 30 corners but **ff_85_hi failed two: zero scale 36.33 uA
(limit 36) and LSB 0.759 uA (0.75)**. Code-0 current over the corners: 23.1 (ss_m40_lo) to 36.3 uA (ff_85_hi).

**Hand analysis of the reach.** The reference is I_ref = (VDD - V_GS,MREF) / R_REF. High supply (+5 % on VDD is
~+9 % on VDD - V_GS, V_GS ~ 0.5 V), the bcs resistor and heat (the weak-inversion diode's V_GS falls with
temperature) all raise it: ff_85_hi is the top of the spread, ss_m40_lo the bottom (+-22 % around tt). The
tail the notch needs is almost corner independent (measured zeros: ~390-490 uA of tail over the band at every
corner; it grows ~+16 codes from the top to the bottom of the image band at a fixed corner, more loss to cancel
with more capacitance on the dummy tank), so the *code* that reaches it moves with the reference: ~5-12 at the cold
high-supply corners, ~32-50 at the hot low-supply corners (docs/trim-table.md). The 64 codes are spent almost
entirely on the reference's spread; three conditions bound the unit current (scale s relative to RREF 372 um,
offset branch N0 units; numbers from the 372 um runs):
1. zero scale at ff_85_hi <= 36 uA: N0 x 0.826 uA x s <= 36 -> N0 s <= 43.6;
2. LSB at ff_85_hi <= 0.75 uA: 0.759 s <= 0.75 -> s <= 0.988;
3. reach at the hot low-supply corners: the top code sets the low side of the tuning margin there (26.9 MHz at
   ss_85_lo with 372 um, limit 20; the zero's tail moves ~0.3 code/MHz near 2150 MHz, frame of ss_85_lo:
   2133 MHz t0 66, 2153 MHz t0 60), so the full-code current (N0 + 63) s may lose at most ~2 of its 107 units:
   (N0 + 63) s >= ~105.
N0 = 45 breaks (1) for every s that meets (3); N0 = 43 loses reach. With N0 = 44: 0.98 <= s <= 0.988. RREF 380 um
(s ~ 0.98) sits in that window: **every idac row passes at all 31 corners** (table below), and the trims at the
hot low-supply corners keep >= 20 MHz of tuning margin (docs/trim-table.md). The window is ~1 % wide: zero scale
35.68 uA (0.9 % margin), LSB 0.746 uA (0.5 %). More margin needs a reference that tracks the negative-Gm
cell's need (the PTAT trial described below moved the wrong way at ff_85_hi / ss_m40_lo) or a 7th code bit (a frame change
of the trim register), not a resize. The DAC's devices and pins are unchanged; only RREF's length (the LNA
layout of issue 8 draws the DAC: its rppd must follow, 380 um).

Short form, RREF 380 um, all corners (I(code) on the real replica loop's iref pin; DNL/INL over 10 mismatch draws):
(Re-run 2026-12-16 18:54-18:58 UTC on the evening's merged tree, same netlists, two processes, ~13 s per corner:
`twnotch check --corners full --blocks idac` 217 passed, 0 failed; every value below reproduced.)

| corner | full scale uA (>= 50) | zero scale uA (<= 36) | LSB uA (<= 0.75) | DNL LSB (<= 0.33) | INL LSB (<= 2) | supply uA (<= 20) | compliance V (<= 0.25) |
|---|---|---|---|---|---|---|---|
| tt | 66.39 | 28.77 | 0.597 | 0.236 | 1.01 | 4.80 | 0.11 |
| tt_m40_lo | 55.13 | 24.00 | 0.494 | 0.305 | 1.13 | 4.03 | 0.09 |
| tt_m40_hi | 76.38 | 33.18 | 0.686 | 0.276 | 1.08 | 5.53 | 0.09 |
| tt_27_lo | 56.86 | 24.67 | 0.511 | 0.248 | 1.04 | 4.13 | 0.11 |
| tt_27_hi | 77.88 | 33.71 | 0.701 | 0.225 | 0.99 | 5.62 | 0.12 |
| tt_85_lo | 58.45 | 25.29 | 0.526 | 0.210 | 0.97 | 4.21 | 0.13 |
| tt_85_hi | 79.29 | 34.21 | 0.715 | 0.192 | 0.92 | 5.70 | 0.14 |
| ss_m40_lo | 52.16 | 22.72 | 0.467 | 0.308 | 1.14 | 3.89 | 0.09 |
| ss_m40_hi | 72.73 | 31.62 | 0.653 | 0.278 | 1.09 | 5.36 | 0.09 |
| ss_27_lo | 53.99 | 23.45 | 0.485 | 0.250 | 1.06 | 3.99 | 0.11 |
| ss_27_hi | 74.38 | 32.22 | 0.669 | 0.227 | 1.01 | 5.46 | 0.12 |
| ss_85_lo | 55.66 | 24.11 | 0.501 | 0.212 | 1.00 | 4.08 | 0.13 |
| ss_85_hi | 75.89 | 32.78 | 0.684 | 0.193 | 0.94 | 5.54 | 0.14 |
| ff_m40_lo | 58.14 | 25.29 | 0.521 | 0.308 | 1.10 | 4.16 | 0.09 |
| ff_m40_hi | 80.08 | 34.76 | 0.719 | 0.274 | 1.06 | 5.69 | 0.09 |
| ff_27_lo | 59.74 | 25.89 | 0.537 | 0.246 | 1.01 | 4.26 | 0.11 |
| ff_27_hi | 81.41 | 35.19 | 0.734 | 0.224 | 0.96 | 5.78 | 0.12 |
| ff_85_lo | 61.24 | 26.51 | 0.551 | 0.209 | 0.93 | 4.34 | 0.13 |
| ff_85_hi | 82.68 | 35.68 | 0.746 | 0.191 | 0.88 | 5.86 | 0.14 |
| sf_m40_lo | 54.44 | 23.57 | 0.490 | 0.305 | 1.14 | 3.96 | 0.09 |
| sf_m40_hi | 75.50 | 32.68 | 0.680 | 0.275 | 1.08 | 5.44 | 0.09 |
| sf_27_lo | 56.17 | 24.27 | 0.506 | 0.247 | 1.03 | 4.06 | 0.11 |
| sf_27_hi | 77.01 | 33.23 | 0.695 | 0.225 | 0.97 | 5.54 | 0.12 |
| sf_85_lo | 57.76 | 24.90 | 0.522 | 0.210 | 0.96 | 4.15 | 0.13 |
| sf_85_hi | 78.41 | 33.73 | 0.709 | 0.192 | 0.90 | 5.62 | 0.14 |
| fs_m40_lo | 55.80 | 24.36 | 0.499 | 0.307 | 1.15 | 4.10 | 0.09 |
| fs_m40_hi | 77.24 | 33.64 | 0.692 | 0.277 | 1.11 | 5.61 | 0.09 |
| fs_27_lo | 57.52 | 25.02 | 0.516 | 0.248 | 1.06 | 4.19 | 0.11 |
| fs_27_hi | 78.73 | 34.15 | 0.708 | 0.226 | 1.02 | 5.70 | 0.12 |
| fs_85_lo | 59.12 | 25.65 | 0.531 | 0.211 | 0.99 | 4.28 | 0.13 |
| fs_85_hi | 80.13 | 34.66 | 0.722 | 0.192 | 0.94 | 5.78 | 0.14 |

## The code window and the tuning margin (issue 5, 2026-12-16 evening)

`twnotch trim-corners` had failed the tuning margin at tt_85_lo by 0.03 MHz (19.97 MHz, limit 20). The DAC is
unchanged since (RREF 380 um; every idac row passes at all 31 corners, table above); the margin came back from the
LNA and array side (docs/sca.md, "Trims over the corner set"): with Lg 6.2 nH / Cd 21 um (docs/lna.md) tt_85_lo
measured 21.9 MHz, and with the coarse array's unit 7.5 -> 7.6 um (switch 20 -> 20.3 um) 25.9 MHz.

**Why the DAC itself cannot give more (hand analysis with the measured tables).** The trims' needs in DAC-equivalent
current (I0 + t0 x LSB at the corner, from the band zeros' t0 in docs/trim-table.md): ~37-44 uA at -40 C, ~43-58 uA
at 85 C; from low to high supply +12 % (ff_85_lo 43-52, ff_85_hi 51-58 uA). The reference I = (VDD - VGS)/RREF
moves +6 % from -40 to 85 C and +36 % from the "lo" to the "hi" corners (tt_85_lo 58.45 / tt_85_hi 79.29 uA at full
code): the rppd corner (res_wcs 286 / res_bcs 234 ohm/sq, 0.82) times the supply (MREF's VGS is only 0.27 V at tt,
weak inversion, so S_VDD = VDD/(VDD - VGS) ~ 1.3). The rows bind at ff_85_hi (zero scale 35.68 of 36 uA, LSB 0.746
of 0.75 uA); tt_85_lo sees 0.722 x that corner's current at every code, so any re-scaling (RREF, the offset
branch N0) gains at most 0.722 x (36 + 63 x 0.75) - 58.45 = 0.4 uA at tt_85_lo (~0.8 code, ~2.5 MHz) with both
rows at their limits. Scratch references (build/ref, op points only, 9-14 corners, not design):
* subtracting a (VDD - 2 VGS)/2R branch (I = VDD/2R, 3 devices + 1 rppd): tt_85_lo / ff_85_hi 0.722 -> 0.735 and
  ff_m40_hi / ff_85_hi 0.967 -> 0.982 (the wrong way for the top of the band at ff_m40_hi): VGS is too small to
  matter, the resistor corner dominates;
* a weak-inversion beta multiplier (PTAT / R, uncascoded, L 4 um, K 8): relative to ff_85_hi, tt_85_lo 0.745,
  ff_m40_hi 0.62, ss_m40_lo 0.45 - its temperature slope is the need's direction. As the **offset (code-0) branch**
  only, scaled to 36 uA at ff_85_hi, it would lift code 0 at tt_85_lo from 25.3 to ~27-29.5 uA (+3-8 codes of reach)
  and drop it at ff_m40_hi to ~22 uA (the top of the band then ~20 codes above code 0). Not drawn: it needs a
  cascoded, started PTAT cell and its own 31-corner and mismatch runs - the next step if the margins below are to grow.

## Benches (design/idac/tb/)

* `dac_loop.spice`: the DAC on the real replica loop's iref pin (the pin at its own voltage, 0.38 V at full
  code at tt), the tail copy (lna_core's Mt) with its drain and the loop's vref at 0.58 VDD (the LNA's tail node
  level): I(code), tail, pin voltage.
* `dac_mc.spice`: the DAC alone with the kit's mismatch sections (fixed seed 20240605; 10 short / 40 full
  draws), its output held at every code at the pin voltage dac_loop measured: DNL / INL against the endpoint
  line. (With the loop in the MC deck every one of the 640 sweep points was a slow convergence: 800 s timeout.)
* `dac.spice`: output held at 0.38 V: the DAC's own supply current; full code with the output swept
  0..0.38 V: compliance.
* Planted fault (tests/test_idac.py): MB5 drawn with 16 units instead of 32 -> non-monotonic at code 32, the DNL
  row fails.

## Figures (short form, `twnotch bench idac --corner C --short`)

(RREF 372 um, before the change above; the all-corner table above is the current design.)

| figure | limit | tt | ss_85_lo | ff_m40_hi |
|---|---|---|---|---|
| idac_full_scale_ua | >= 50 | 67.56 | 56.64 | 81.50 |
| idac_zero_scale_ua | <= 36 | 29.30 | 24.55 | 35.41 |
| idac_lsb_ua | <= 0.75 | 0.607 | 0.509 | 0.732 |
| idac_dnl_lsb (10 MC draws) | <= 0.33 | 0.236 | 0.211 | 0.273 |
| idac_inl_lsb (10 MC draws) | <= 2 | 1.03 | 1.01 | 1.08 |
| idac_supply_ua | <= 20 | 4.90 | 4.16 | 5.81 |
| idac_compliance_v | <= 0.25 | 0.11 | 0.13 | 0.10 |

Tail / DAC in dac_loop.spice (scratch run of the same deck): 10.00 within 0.1 % at codes 0 and 63 at the three
corners; the iref pin at full code 0.38 / 0.33 / 0.44 V. Bench time ~140 s per corner on the shared machine.
Margins at ff_m40_hi are small (zero scale 35.4 of 36, step 0.732 of 0.75, DNL 0.27 of 0.33): the other 28
corners and the 40-draw full form have not been run on this design.

## The LNA with the real DAC and loop (short forms, `twnotch bench lna --corner C --short`)

The LNA bench's tail is now lna_core + design/ota/replica_loop + design/idac (no ideal source in the block; the
code bits are bench sources standing in for the shift register). Trim by twnotch.trim (issue 5's search).

| row | limit | tt | ss_85_lo | ff_m40_hi |
|---|---|---|---|---|
| voltage_gain_db | >= 15 | 19.97 | 16.90 | 22.02 |
| nf_db | <= 4 | 2.68 | 3.71 | 1.87 |
| image_rejection_db (trimmed) | >= 35 | 37.6 | **33.4 FAIL** | **9.4 FAIL** |
| per channel 2400 / 2441.75 / 2483.5 | | 42.4 / 37.6 / 37.8 | 33.4 / 36.6 / 37.4 | 42.3 / 39.0 / 9.4 |
| tail codes chosen | | 30 / 24 / 19 | 47 / 38 / 30 | 12 / 8 / 2 |
| iip3_dbm (IM3 slope) | >= -16 | -9.71 (2.92) | -8.27 | -10.72 |
| lna_current_ma (block, DAC + loop incl.) | <= 4 | 3.34 | 2.78 | 3.96 |
| s11_db | <= -10 | -12.59 | -11.55 | -14.05 |
| s12_db | <= -30 | -42.4 | -41.8 | -44.1 |
| mu_min | >= 1 | 1.42 | 1.38 | 1.46 |
| osc_decay_ratio | <= 1 | 0.268 | 0.270 | 0.248 |

Why the two rejection rows fail (neither is the tail's reach or resolution):
* ff_m40_hi, 2483.5 MHz: the search's candidates (fine 28-31 / coarse 8, fine 3-4 / coarse 9, tail codes 1-5)
  are 8-9 dB. Simulated directly (lna_trim.spice, same corner): fine 24 / coarse 9 at tail codes 4 / 5 / 6 gives
  34.1 / **39.7** / 27.8 dB. The zero is inside the DAC's range; the trim frame (tail codes TA/TB = 12/28,
  extrapolated linearly down to code ~5 where this DAC puts the ff zeros) predicted the wrong pairs.
* ss_85_lo, 2400 MHz: the best point (fine 30 / coarse 4, tail 46 / 47 / 48: 29.8 / 33.4 / 30.3 dB) is centred
  in tail; the residual is the frequency offset of the fine code (fine 31 was not among the candidates).
Both are in twnotch.trim (issue 5's search, another engineer's file): the frame's TA/TB would have to bracket
the zeros at each corner (they sit at codes ~5-12 at ff, ~30-47 at ss with this DAC), or the refine window
must follow a zero that leaves the TA..TB span. A reference that tracks the negative-Gm need would also pull
the codes together: a weak-inversion (PTAT) beta multiplier tried in a scratch deck moved by +4 % / -1 %
at ss_85_lo / ff_m40_hi (rppd + VGS: -17 % / +21 %), but +42 % at ff_85_hi and -22 % at ss_m40_lo, and its
start-up leaked 0.1-0.2 uA at -40 C: not put in the DAC.

With the first version of this change (replica 1:5 with a 1:1 mirror, OTA at 80-100 uA) the block drew 4.05 mA
at ff_m40_hi; the 1:2 mirror and the halved OTA bias brought it to 3.96 mA.

Layout: the LNA layout (design/lna/layout, src/twnotch/lna_layout.py) still instantiates the old 5-bit DAC
on `itail`; it has to follow this schematic (6 code pins, output to the loop's iref; lna_core pins vtail, vtn).

Doc material: `python -m twnotch.benches.idac` re-runs the three corners, writes docs/img/idac_code.png and
prints the tables.
