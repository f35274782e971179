# lna_core: 2.4 GHz LNA + source-degeneration image-reject notch (SG13G2, 1.2 V)

Status: schematic view (issue 4). Figures: `twnotch bench lna --corner <c> [--short] --json`
(results in build/results/lna/schematic/<corner>.json; the curves behind them in
build/lna/detail_schematic_<corner>_<short|full>.json; plots with `twnotch.benches.lna.plots()`).
Spec rows: spec/lna.toml. Test: `.venv/bin/pytest -q tests/test_lna.py` (rows at tt short + planted fault).

## Architecture (thesis ch. 2-3, adapted to 1.2 V)
* **M1** (sg13_lv_nmos 100u/0.26u, 10 fingers): inductively degenerated CS, on-chip Ls, on-chip load tank
  Ld || Cd, off-chip Lg (6 nH, Q 40, in the bench). L = 2x Lmin to lower Cgd/Cgs. The load tank resonates just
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
* **Output**: M2's drain drives an on-chip rppd load RL (2u/2.3u, ~300 ohm) and the output pad directly.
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
| M3, M4 | nmos 80u/0.13u ng8 each | Cd | MIM 21x21 um |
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

## Trim (issue 5; design/lna/tb/lna_board.spice, src/twnotch/trim.py)
* **SCA** (issue 5, docs/sca.md): one segmented 9-bit array on the dummy tank port ntankd: coarse
  segment `design/sca/sca.sch` (4 bits, wc 7.5 um, wsw 20 um, ~74 fF unit, 18-26 MHz of notch per code)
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
sg13g2_IOPadAnalog on input and output (`pads=True`, `sub!` tied to the chip ground) + 31 fF pad metal, Lg, the two design/sca instances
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
* Layout view: see "Layout (issue 8)" below (RF floor plan done; the extracted view does not yet meet its rows).

## Layout (issue 8): `design/lna/layout/lna.tcl`, built by `twnotch layout lna` (Magic Tcl, ~3 s)
Cells sca, idac, lna_core and the whole lna (core + SCA on ntank + SCA on ntankd + DAC on itail; the
SCA/DAC cells are still generated from their schematics' sizes and stacked below the core, as before).
lna_core is 574 x 914 um, the whole 591 x 1021 um.

**Floor plan of lna_core** (bottom to top): Ln | Lnd (mirrored, pins up) - notch row: a Cdec unit on each
supply pin and Cn / Cnd on the tank pins (the TopMetal1 stub runs straight onto the cap's top plate) - the
negative-Gm pair (ABBA, in a guard ring) centred between the two tank pins, its tail beside it - M2 on the Ln
tank pin's column - bias mirrors, resistors - M1 (guard ring) under the Ls source pin - top row: Cdec on the
Ls ground pin (bottom plate), Cin x2, Cdec on the Ld supply pin, Cd on the Ld drain pin, Cc beside it -
Ls | Ld (as drawn, pins down, facing the circuit). The netlist router (twlib `tw::finish`) still connects
every pin (LVS by construction); the RF current takes straps drawn in lna.tcl:
* TopMetal1 10-18 um straps: spiral stub -> tank/decoupling cap plate -> TopVia1/Via4/Via3 stack onto the
  device's Metal3 track (ntank, ntankd landing points mirror images about the pair; s1 and d1 onto M1's
  tracks); the Cin bottom plates (g1) on Metal5 straight down to M1's gate track.
* ground: Metal5 bar through the notch row's four bottom plates, TopMetal2 verticals up to the Ls ground pin
  (gnd port) and to Cd; supply: TopMetal2 spine from the Lnd supply Cdec to the Ld supply Cdec (vdd port) and
  across the notch row to the Ln supply Cdec (Metal5 where it crosses the ground vertical).
* the router's dead-end feeds on ntank, ntankd, d1, in (tracks beyond the last pin, Metal4 trunks) are
  erased; the ports ntank/ntankd/in keep one 0.3 um feed for the parent's jumper (SCA, input).
* ports where the RF reference is: ntank/ntankd on the Cn/Cnd plates, in on the Cin plate, gnd on the Ls
  ground pin's Cdec plate, vdd on the Ld supply pin's Cdec plate.
* every spiral stub lands on a device terminal (a MIM plate, M1's source track), so extresist has a node
  at the stub: `lna_layout.extracted_core` attaches each spiral model at the extracted node nearest its
  pin (`spiral_pin_xy`, `<cell>.res.ext` rnode places), no longer at the net's label.

**Sign-off (2026-12-16, build/layout/lna, lna_pytest)**: DRC 0 on the full deck without density (lna and
every cell), LVS match (deep) for sca, idac, lna_core and lna, spiral parameters as designed
(d = 92.0 / 64.0 / 42.0 um), guard-ring check passes; planted faults still caught (notch open -> LVS
mismatch, spacing -> Act DRC errors, ring removed -> layout check). `pytest tests/test_lna_layout.py`:
12 passed (88 s), including a new test that the spirals sit on stub nodes and s1/d1/ntank/ntankd < 10 ohm.

**Extracted route resistance** (Magic extresist, `lna_layout.route_resistance`: from the spiral stub node to
all MOS terminals of the net shorted; before = the previous row/trunk layout, label-based, from issue 8's
state):

| net | before | after, to MOS | after, to MIM |
|---|---|---|---|
| s1 (Ls - M1 source) | 488 | 6.2 | - |
| d1 (Ld - M1 drain) | ~530 | 5.3 | 2.4 (Cd) |
| ntank (Ln - pair/M2) | ~670 | 3.0 | 1.1 (Cn) |
| ntankd (Lnd - pair) | | 4.5 | 1.1 (Cnd) |
| supply pins Ln / Lnd / Ld -> vdd port | 28-50 (first new plan) | 2.2 / 2.4 / 2.0 | |
| Cn / Cnd / Cd bottom plates -> gnd port | 45-48 / 21 | 0.8 / 1.2 / 1.0 | |
| Ls ground pin -> gnd port | 57 | 2.1 | |
| g1 (Cin -> M1 gate) | | 18.8 (Cin bottom to gate) | |

Parasitic capacitance to substrate (lumped per net): ntank 120 fF, ntankd 82 fF, d1 118 fF, g1 234 fF,
g2 140 fF, in 75 fF, out 113 fF, s1 50 fF (the tails' erasure took ntank from 267, ntankd from 149, d1 from 211).

**Layout-view benches (tt, 2026-12-16)**: `twnotch bench lna --corner tt --short --view layout` fails its
trim: "no SCA code pair reaches the images with a DAC tail code" (run time 4 min on 2 processes), so no
layout-view row is reported (the check counts them as failed). What the extracted core does, from
design/sca/tb/notch_tuning.spice sweeps 1.6-3.2 GHz at SCA code 8/8 (board and pads as in the benches):

| netlist | gain at 2441.75 MHz | gain peak | notch |
|---|---|---|---|
| schematic | 20.2 dB | 20.9 dB at 2080 MHz | -0.1 dB at 2195 MHz (tail 28) |
| extracted RC (this layout) | 10.6 dB | 16.1 dB at 1900 MHz | none at any tail code 12-63 |
| same, every wire R x 1e-3 | 14.7 dB | 21.6 dB at 1990 MHz | -16.3 dB at 2150 MHz (tail 28) |
| same, R x 1e-3 and no wire C on the RF nets | 20.3 dB | 22.3 dB at 2020 MHz | -2.3 dB at 2190 MHz |
| previous row/trunk layout, RC (issue 8 state, bench) | 2.4 dB | | rejection -3.2 dB, NF 8.6 dB |
| first pass of this plan (before the TopMetal2 supply/ground), RC (bench, old trim) | 7.1 dB | | rejection -1.9 dB, NF 6.8 dB, S11 -11.3 dB, trim at the rails |

Which wire R costs most (each set x 1e-3 alone, gain at 2441.75 MHz, from 10.7 dB): vdd+gnd +1.8 dB,
s1 +0.9, ntank/ntankd/nt +0.5, g1/in +0.6, d1 +0.5, g2/out +0.3; with R removed, the wire C of d1+g2 costs
1.8 dB, out 1.6 dB, g1+in 0.9 dB. The notch disappears with R: the tank loop (Ln ~2.8 ohm of its own at
2.4 GHz) sees ~1.1 ohm stub-to-Cn, ~0.8 ohm Cn-to-gnd and ~2.2 ohm supply pin-to-vdd in series, more loss than
the negative-Gm cell cancels at the top tail code (23.75 uA).

**Open (layout)**: (1) the extracted view misses gain, NF, rejection and S11 rows at tt; ss_85_lo and
ff_m40_hi not run. (2) To get there: the RF tanks were sized for the schematic; with ~120 fF on ntank,
~120 fF on d1, ~140 fF on g2, ~230 fF on g1 and ~110 fF on out the load and input resonances sit ~2.0 GHz:
Cd, Cc, Cn/Cnd and the input match must be re-centred with the layout's parasitics (a schematic change, with
the designers), and the remaining series R of the tank loops (MIM plate contacts, TopVia stacks, supply
pin to port) brought below ~0.5 ohm each (wider stubs onto the plates, more TopVia2, supply/ground straps on
TopMetal2 to a supply pad next to the tanks). (3) The SCA and DAC are still stacked below the core and fed
through 0.3 um Metal4/Metal5 jumpers to the core's ntank/ntankd/itail feeds: they should sit at the tank caps.
(4) Magic's extraction is RC only: the ~0.6 nH of the long TopMetal1/TopMetal2 straps is not in the netlist.
