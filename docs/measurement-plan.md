# Measurement plan

What is measured on the bench, how, and which row of `spec/` each measurement checks. The
expected values and their corner spread come from simulation. They are quoted from the block
notes (`docs/lna.md`, `docs/ota.md`, `docs/opamp.md`, `docs/idac.md`, `docs/sca.md`), and
`docs/datasheet.md` (after `make datasheet`) gives the full set at all corners. If a block is
redesigned, the datasheet is the source to trust, not the numbers copied here.

## 1. Pin-out and bonding (from the built tile)

The tile is 1800 x 1800 um. `design/tile/layout/tile.py` builds it into `build/tile/tile.gds` (cell
`twnotch_tile`). The pad ring uses the kit's sg13g2_io cells by reference (80 x 180 um). Each pad
has a square 70 um bond pad 4 um outside its pad edge, with its centre 105 um from the tile
edge. The pad pitch on a side is 82 um (14 slots per side; slots with no pad hold kit fillers).

The table below is the pin-out of the built tile. The bond-pad centres are in um, with the tile
origin at the lower left. `tests/test_tile.py` reads the pad names and positions back from the
GDS and compares them with this table.

| pad | side | cell | bond pad centre (x, y) | core net | connects to |
|---|---|---|---|---|---|
| vss | south | sg13g2_IOPadVss | (366, 105) | vss | core ground (ring rail, TopMetal1 ring); not bonded (below) |
| iovss | south | sg13g2_IOPadIOVss | (530, 105) | - | IO ground |
| vdd | south | sg13g2_IOPadVdd | (612, 105) | vdd | 1.2 V core supply (TopMetal2 bus) |
| vdd | south | sg13g2_IOPadVdd | (1104, 105) | vdd | 1.2 V core supply, LNA side |
| vss | south | sg13g2_IOPadVss | (1350, 105) | vss | core ground; not bonded |
| vss | east | sg13g2_IOPadVss | (1695, 858) | vss | RF ground (G), double-bonded |
| rf_out | east | sg13g2_IOPadAnalog | (1695, 940) | rf_out_c | LNA `out` (S) |
| vss | east | sg13g2_IOPadVss | (1695, 1022) | vss | RF ground (G), double-bonded |
| rf_in | east | sg13g2_IOPadAnalog | (1695, 1104) | rf_in_c | LNA `in` (S) |
| vss | east | sg13g2_IOPadVss | (1695, 1186) | vss | RF ground (G), double-bonded |
| vss | north | sg13g2_IOPadVss | (1188, 1695) | vss | core ground; not bonded |
| ibias | north | sg13g2_IOPadAnalog | (778, 1695) | ibias_c | op-amp `ibias` (10 uA drawn out of the pin) |
| iref | north | sg13g2_IOPadAnalog | (614, 1695) | iref_c | replica loop `iref`, also mux channel 4 |
| iovdd | north | sg13g2_IOPadIOVdd | (450, 1695) | - | 3.3 V IO supply |
| buf_out | west | sg13g2_IOPadAnalog | (105, 1352) | buf_out_c | op-amp test buffer output |
| vss | west | sg13g2_IOPadVss | (105, 1270) | vss | core ground; not bonded |
| sr_sdo | west | sg13g2_IOPadOut4mA | (105, 860) | sr_sdo_c | trim register serial out |
| sr_rb | west | sg13g2_IOPadIn | (105, 778) | sr_rb_c | readback strobe |
| sr_ld | west | sg13g2_IOPadIn | (105, 696) | sr_ld_c | load strobe |
| sr_sdi | west | sg13g2_IOPadIn | (105, 614) | sr_sdi_c | serial in |
| sr_rst_n | west | sg13g2_IOPadIn | (105, 532) | sr_rst_n_c | asynchronous reset, active low |
| sr_clk | west | sg13g2_IOPadIn | (105, 450) | sr_clk_c | shift clock |

* **RF, bonded.** The LNA was re-centred for the tile's pad capacitance (`docs/lna.md`, "Re-centring for the
  pad capacitance"). Its input match, its output tank and its stability now depend on the board and the
  bond wires of `design/lna/tb/lna_board.spice` (section 2). So the spec rows are measured with the die
  bonded on the board: chip-on-board, or an open-cavity package with the same wires. rf_in and rf_out sit
  on the east side as G-S-G-S-G at an 82 um pitch. Each has one 1 mm bond wire, which is part of the input
  L-match and of the output tank.
* **Ground wires: six, on the three RF VSS pads.** The bench returns the chip ground through
  `ngw` = 6 parallel 1 mm wires (`BOARD` in `src/twnotch/benches/lna.py`; 1 nH and 0.2 ohm per wire).
  `docs/lna.md` gets them from its three VSS pads double-bonded. On this tile those are the three east
  VSS pads beside rf_in and rf_out, at (1695, 858), (1695, 1022) and (1695, 1186). Six wires, not three:
  with three, the pad nets' capacitance returning through the shared ground inductance gave mu < 1 near
  2.1 GHz. Eight or nine wires were also simulated (`docs/lna.md`): they stay stable, but the ff_m40_hi
  2483.5 MHz channel loses its notch. So the other four VSS pads (south x2, north, west) stay
  **unbonded**. They reach the same vss through the on-chip TopMetal1 VSS ring, and bonding them would
  add ground wires the design was not centred for. The bench lumps the chip ground into one node, and
  the resistance of the on-chip ring between the pads is not in it.
* **Supply and IO wires.** The two vdd pads, one wire each (the bench's two parallel supply wires,
  `lbw/2`). iovdd is bonded to 3.3 V and iovss to the board ground. In the bench the IO cells' iovss pin
  is the chip ground and iovdd is an ideal 3.3 V; iovss has no wire of its own there.
* **On-wafer probing** of the east G-S-G pads is possible, but then the board's L-match (Lg, Cm), the
  output shunt Lo and the six-wire ground return are all missing. Probed S-parameters are a die-level
  check only, and are not compared with the spec rows.
* **DC and serial pads** (west, north and south sides, away from the RF pads) are bonded as well, or reached
  with a DC needle card on an unbonded die.

## 2. Board

The board network below is `design/lna/tb/lna_board.spice` with the values of `BOARD` in
`src/twnotch/benches/lna.py` (lg 6.2 nH, qg 40, cm 1.2 pF, lo 4.7 nH, qo 40, ngw 6, cpadi 365 fF,
cpado 363 fF, lbw 1 nH, rbw 0.2 ohm). The reasons for each value are in `docs/lna.md`, "Re-centring".

* **Input L-match.** The path from the generator is: DC block (100 pF C0G) -> connector node `p1` -> off-chip
  gate inductor **Lg = 6.2 nH** (0402 wire-wound, Coilcraft 0402HP-6N2 or Murata LQW15AN6N2; Q 40 and
  0.1 pF self-capacitance in the model) -> 1 mm bond wire -> rf_in pad. A **1.2 pF shunt capacitor Cm**
  (0402 C0G, Q 200 in the model) sits from `p1` to ground on the connector side of Lg. Lg with the bond
  wire and Cm lifts the ~26 ohm of the pad net (gate branch || 365 fF) to 50 ohm. Before the tile's pads
  were known it was Lg 6 nH alone. rf_in carries no DC: the LNA's gate bias is made on chip behind Cin.
* **Output.** The path is: rf_out pad -> 1 mm bond wire -> board node `pcbout`. At `pcbout` a **shunt
  inductor Lo = 4.7 nH** (0402HP-4N7 or LQW15AN4N7; Q 40 and 0.1 pF in the model) goes to a **100 pF DC
  block** to ground. It resonates the output pad net in the band: cpado 363 fF, the probe, M2's drain and
  the ESD diodes, ~0.6 pF. The DC level of the LNA's output node is set by the on-chip load RL alone.
  The instrument (VNA port 2 or the spectrum analyser) connects at `pcbout` through a DC block; the
  bench's S-parameter port 2 is at `pcbout`. The specified voltage gain is read at the rf_out **pad**,
  with a high-impedance probe (0.1 pF || 100 kohm active FET probe, as the spec row defines). On a bonded
  die that means a probe tip on the pad, or on the die end of the output bond wire.
* **Supplies.** VDD 1.2 V (core) through a current meter, for the LNA current row. IOVDD 3.3 V.
  Decoupling is 100 nF + 10 uF at each supply pad, and 1 nF at the LNA-side vdd pad. The bench has
  100 nF on the board supply.
* **Bias pins.**
  * iref: an observation pin, not a bias input. It sits on the on-chip tail DAC's output (the replica
    loop's `iref` node, which the DAC sinks; the DAC has its own rppd reference, `docs/idac.md`). Leave it
    open in normal operation; a high-impedance DMM (or mux channel 4 through buf_out) reads its voltage.
    Forcing a current into it overrides the DAC and is only a debug option.
  * ibias: 10 uA drawn from the pin by a current source to ground, the op-amp's bench bias
    (`docs/opamp.md`).
* **buf_out.** Goes into a scope or DMM input, 10 pF || 1 Mohm. That is the load the op-amp
  spec rows assume.
* **Shift register.** A microcontroller or a USB-GPIO adapter at 3.3 V drives sr_clk, sr_sdi,
  sr_ld, sr_rb and sr_rst_n, and reads sr_sdo. The IOPadIn cells level-shift the inputs to the
  1.2 V core. sr_sdo comes through IOPadOut4mA.

## 3. Trim procedure (through the shift register)

The frame width N is `SCA_W + IDAC_W + MUX_W + 2`, from the parameters in `rtl/trim_sr.v`.
The word order is given in that file's header: `{lna_en, mux_en, mux_sel, idac, sca}`, sent MSB
first. Read N from the RTL; do not assume it.

1. **Reset.** Pull sr_rst_n low. This gives: mux off, the negative-Gm tail DAC at code 0 (lowest
   current, cannot oscillate), and the SCA at mid code.
2. **Readback.** Pulse sr_rb for one sr_clk edge, then shift N-1 more clocks out on sr_sdo.
   The word must equal the reset word. If it does, the register, the level shifters and the
   4 mA output driver all work.
3. **Tail loop check.** Shift in a word with mux_en = 1 and mux_sel = 3 (vtail), pulse sr_ld,
   and read buf_out on the DMM. First read channel 0 (vss) and subtract it as the buffer offset.
   Step the DAC code and check that the tail gate follows (`tail_error_pct`, idac rows).
   Channel 4 (iref) reads the replica loop's input pin.
4. **Trim each channel.** Set the SCA code from the simulated trim table
   (`docs/trim-table.md`). Apply the image tone (f_RF - 220 MHz) and the wanted tone (f_RF)
   alternately at -40 dBm. Adjust the SCA code first, then the tail code, for the largest
   rejection. Never go past a code where rf_out shows a tone with the generator off: that is
   oscillation. Watch for it on the spectrum analyser on rf_out.
5. **Record.** Write down the codes for each channel and compare them with the simulated trim
   table at the typical corner.

## 4. Measurements and the rows they check

The LNA values are the schematic-view short forms at tt, ss_85_lo and ff_m40_hi on the re-centred board
of section 2. They are quoted as tt [ss_85_lo .. ff_m40_hi], and they come from:

* **[R]** `docs/lna.md`, "Re-centring for the pad capacitance", the table "short form, schematic, final state:
  Lg 6.2 nH, Cd 21 um, ngw 6, coarse SCA 7.6/20.3 um": each corner re-trimmed; run times 287 / 300 / 303 s wall.
* **[S]** `docs/lna.md`, the what-if table "Stability and NF at the other corners": mu at each corner's own three
  trims (bench decks, not bench records).
* **[T]** `docs/lna.md`, "Two-tone powers moved to -40/-30 dBm (6fbd123)": the IIP3 after the change of the
  two-tone input powers (short forms of 16:15 UTC).

`twnotch check --corners short --blocks lna` on that state gives 27 rows passed, 0 failed (NF at ss_85_lo 3.97 dB:
0.03 dB margin). **Stability is not met at the high-supply corners** ([S]): every VDD 1.26 V corner has mu < 1 at
~2.1 GHz at its 2400 MHz trim (-0.13 to 0.25), and the cold / room-temperature ones also at the centre trim
(0.70-0.93); the short-form corners do not show it. On the bench, watch `pcbout` with the spectrum analyser for a
tone near 2.1 GHz at every trim before any other measurement, at high supply first. The LNA's layout view has not
been re-simulated with this board (`docs/lna.md`, "Open"), so the numbers are for the schematic with the
tile's extracted pad capacitance (365 / 363 fF) in the board model. For the other blocks the values come
from their block notes, as cited in each row. `docs/datasheet.md` has all 31 corners after `make datasheet`.

| measurement | instrument and method | spec rows | expected (simulation) |
|---|---|---|---|
| S11, S21, S12, S22 0.1-10 GHz | 2-port VNA on the bonded board. Port 1 at the connector node `p1` (before Cm and Lg), port 2 at `pcbout` through a DC block. These are the reference planes of the bench's S-parameter deck (lna_sp), which simulates the bond wires, Lg, Cm, Lo, the six ground wires and the pads (kit IOPadAnalog + the extracted 365 / 363 fF). Calibrate SOLT at the board's connectors. The SMA-to-`p1` and `pcbout`-to-SMA traces are de-embedded with a thru/open fixture board (the same traces without the die). Both raw and de-embedded data are reported. The die's pads are not de-embedded, because the design includes them | `s11_db` (<= -10), `s12_db` (<= -30), `mu_min` (>= 1, 0.1-10 GHz) | S11 -11.3 [-12.6 .. -11.5] dB; S12 -36.8 [-36.9 .. -37.4] dB; mu_min 1.071 [1.071 .. 1.052], k_min 1.61 [2.61 .. 1.02] at the centre trim ([R]; thin at ff_m40_hi), but < 1 at the high-supply corners ([S], above). S21 into 50 ohm at `pcbout` is information only and is not in the [R] table |
| voltage gain at 2400 / 2441.75 / 2483.5 MHz | Signal generator at -40 dBm into `p1`; active probe + spectrum analyser at the rf_out pad (section 2). Probe gain and cable loss are calibrated out. The available source voltage comes from the generator power (EMF/2 into 50 ohm). At each channel the trim of section 3 is set first | `voltage_gain_db` (>= 15, min of the 3 channels) | 22.3 [19.9 .. 24.0] dB ([R]) |
| image rejection | As the gain, at f_RF and at f_RF - 220 MHz, after the trim of section 3 | `image_rejection_db` (>= 35) | worst channel 40.2 [37.7 .. 39.4] dB; per channel 2400 / 2441.75 / 2483.5 MHz: tt 44.2 / 42.8 / 40.2, ss_85_lo 39.8 / 47.7 / 37.7, ff_m40_hi 47.4 / 44.3 / 39.4 dB. Trims (fine, coarse, tail) per channel: tt (31,8,32) (9,7,26) (15,5,20); ss_85_lo (6,5,49) (15,3,40) (26,1,32); ff_m40_hi (8,14,13) (2,12,9) (28,9,6) ([R]) |
| noise figure | Y-factor. A calibrated noise source (ENR 5-6 dB, 28 V drive) goes into `p1` through the DC block, so Cm, Lg and the bond wire are in the measured path as in the bench. At rf_out: a spectrum analyser with a low-noise preamplifier, or an NF meter, at `pcbout`. Y = N_hot / N_cold; F_total = ENR / (Y - 1). The second-stage contribution is removed with the measured gain (Friis). The board losses before `p1` are de-embedded | `nf_db` (<= 4) | 2.92 [3.97 .. 2.10] dB ([R]; 0.03 dB margin at ss_85_lo) |
| IIP3 | Two generators 3 MHz apart (2439 / 2442 MHz, the bench's full form), each through an isolator into a resistive combiner, then into `p1`; spectrum analyser at `pcbout`. Input powers -40, -35 and -30 dBm per tone (full form; the short form uses -40 and -30 dBm). Check the IM3 slope is 3 +/- 0.3 before extrapolating: at ss_85_lo the old -45 dBm point sat in the bench's floor ([T]: slopes 3.66 / 3.28 / 3.10 per 5 dB step from -45 to -30 dBm). Measure the analyser's own IM3 with the DUT bypassed; it must sit 10 dB below | `iip3_dbm` (>= -16) | -6.1 [-2.8 .. -8.8] dBm, IM3 slope 3.05 [3.20 .. 2.96] ([R], short form, two powers) |
| LNA current | VDD current meter, LNA enabled, tail at its trimmed code | `lna_current_ma` (<= 4) | 3.34 [2.79 .. 3.96] mA ([R]) |
| negative-Gm start-up | Generator off, spectrum analyser on `pcbout`. Step through every SCA code at the trimmed tail code and at one code above it: there must be no tone | `osc_decay_ratio` (< 1) | decay ratio 0.26 [0.26 .. 0.23], i.e. decays at every simulated state ([R]) |
| notch tuning | Swept generator; find the rejection minimum for each SCA code | `notch_tuning_range_mhz`, `notch_step_mhz` | `docs/sca.md` |
| tail current and DAC | Mux to the tail node (ch 3) and the iref pin (ch 4); buf_out on a DMM; step every DAC code | idac rows, ota `tail_error_pct` (<= 2 %) | DAC full scale 66.4 [55.7 .. 80.1] uA, zero scale 28.8 [24.1 .. 34.8] uA, LSB 0.597 [0.501 .. 0.719] uA; tail = 10 x DAC (`docs/idac.md`, all-corner table, RREF 380 um, short form); tail error in the LNA (lna_tail_error_pct) at most 0.345 % over the 31 corners (ff_m40_lo), the OTA's own tail_error_pct at most 0.305 % (ff_85_hi) (`docs/ota.md`, "Full form, 31 corners") |
| op-amp buffer | Mux to a DC node, buf_out on the scope. Offset: channel 0 tied to ground. Swing: the bias pad swept. Step response: the mux switched between two DC nodes | opamp rows: `opamp_swing_v` (>= 0.5), `slew_v_per_us` (>= 2), `settling_ns` (<= 1000), `opamp_offset_sigma_mv` (<= 3, over parts) | swing 0.87 V tt (worst 0.755, ss_85_lo); slew 5.68 V/us (worst 3.20, fs_85_lo); settling 143.5 ns (worst 678 ns, fs_27_lo); offset sigma 0.751 mV (worst 0.766, ss_85_lo) (`docs/opamp.md`, "Results", schematic, full forms, 31 corners) |
| mux | Ron from buf_out versus a known source impedance (iref pin driven); break-before-make on the scope while switching | `mux_ron_ohm` (<= 3000), `mux_bbm_gap_ns` (>= 1) | Ron 328.5 ohm tt (worst 2438, ss_m40_lo); bbm 7.84 ns (worst 5.34, ff_m40_hi) (`docs/opamp.md`, "Results") |
| supply current | VDD and IOVDD meters in the reset state and after trim | `opamp_current_ua` (<= 350), `ota_current_ua` (<= 150) | op-amp 248.1 uA tt (worst 252.4, ff_85_hi; `docs/opamp.md`); OTA at most 57.3 uA (ff_85_hi; `docs/ota.md`, 31 corners, no tt figure in that table) |

## 5. What the measurement cannot see

* The op-amp's open-loop gain and the OTA's loop phase margin are internal. They are checked
  through their consequences: settling without ringing on a mux step, and a tail that follows
  the DAC without overshoot.
* The LNA bias nodes g1/g2, the replica node `a` and the IF detector output are **not** brought
  to the mux on this tile. The block layouts do not expose them as pins, so mux channels 0, 2 and
  5-7 are tied to vss. Only vref (ch 1), vtail (ch 3) and iref (ch 4) can be observed.
* trim_sr's `lna_en` bit has no function: the LNA layout has no enable pin.
