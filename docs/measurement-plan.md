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
| vss | south | sg13g2_IOPadVss | (366, 105) | vss | core ground (ring rail, TopMetal1 ring) |
| iovss | south | sg13g2_IOPadIOVss | (530, 105) | - | IO ground |
| vdd | south | sg13g2_IOPadVdd | (612, 105) | vdd | 1.2 V core supply (TopMetal2 bus) |
| vdd | south | sg13g2_IOPadVdd | (1104, 105) | vdd | 1.2 V core supply, LNA side |
| vss | south | sg13g2_IOPadVss | (1350, 105) | vss | core ground |
| vss | east | sg13g2_IOPadVss | (1695, 858) | vss | RF ground (G) |
| rf_out | east | sg13g2_IOPadAnalog | (1695, 940) | rf_out_c | LNA `out` (S) |
| vss | east | sg13g2_IOPadVss | (1695, 1022) | vss | RF ground (G) |
| rf_in | east | sg13g2_IOPadAnalog | (1695, 1104) | rf_in_c | LNA `in` (S) |
| vss | east | sg13g2_IOPadVss | (1695, 1186) | vss | RF ground (G) |
| vss | north | sg13g2_IOPadVss | (1188, 1695) | vss | core ground |
| ibias | north | sg13g2_IOPadAnalog | (778, 1695) | ibias_c | op-amp `ibias` (10 uA drawn out of the pin) |
| iref | north | sg13g2_IOPadAnalog | (614, 1695) | iref_c | replica loop `iref`, also mux channel 4 |
| iovdd | north | sg13g2_IOPadIOVdd | (450, 1695) | - | 3.3 V IO supply |
| buf_out | west | sg13g2_IOPadAnalog | (105, 1352) | buf_out_c | op-amp test buffer output |
| vss | west | sg13g2_IOPadVss | (105, 1270) | vss | core ground |
| sr_sdo | west | sg13g2_IOPadOut4mA | (105, 860) | sr_sdo_c | trim register serial out |
| sr_rb | west | sg13g2_IOPadIn | (105, 778) | sr_rb_c | readback strobe |
| sr_ld | west | sg13g2_IOPadIn | (105, 696) | sr_ld_c | load strobe |
| sr_sdi | west | sg13g2_IOPadIn | (105, 614) | sr_sdi_c | serial in |
| sr_rst_n | west | sg13g2_IOPadIn | (105, 532) | sr_rst_n_c | asynchronous reset, active low |
| sr_clk | west | sg13g2_IOPadIn | (105, 450) | sr_clk_c | shift clock |

* **RF, probed.** rf_out and rf_in sit on the east side as G-S-G-S-G at an 82 um pitch. One
  G-S-G probe at a time lands on either port (the middle VSS pad is shared). Port-to-port
  isolation relies on the shared ground pads and the on-chip VSS ring. The S12 row is checked
  with both probes down.
* **DC, needles or bonded.** The DC and serial pads sit on the west, north and south sides, away
  from the RF pads. They are reached with a DC needle card, or by bonding into a QFN /
  chip-on-board. A bonded part is modelled with 1 nH and 0.2 ohm per 1 mm wire. The benches use
  two supply wires and three ground wires (`design/lna/tb/lna_board.spice`). When rf_in is
  bonded instead of probed, the bond-wire inductance adds to the off-chip Lg.
* There are two vdd pads. One feeds the west column and one sits below the LNA. Both sit on the
  same TopMetal2 bus, so both are bonded.

## 2. Board

* **Gate inductor.** An off-chip Lg (the value in `docs/lna.md`; 0402 wire-wound, Q about 40 at
  2.4 GHz) in series with rf_in, and a DC block (100 pF, C0G) on the generator side. rf_in has no
  DC on it: the LNA's gate bias is made on chip behind Cin.
* **Output.** A bias tee on rf_out. Its RF port goes to the 50-ohm instrument (VNA port 2 or the
  spectrum analyser) and its DC port is left open. The DC voltage on the LNA's output node is
  then set by the on-chip load RL only, and is not pulled by the instrument. The specified
  voltage gain is into a high-impedance probe (0.1 pF || 100 kohm active FET probe) at the rf_out
  pad, as the spec row defines. S21 into 50 ohm is measured as well, through the bias tee, and
  compared with the simulated `s21_db_centre`.
* **Supplies.** VDD 1.2 V (core) through a current meter, for the LNA current row. IOVDD 3.3 V.
  Decoupling is 100 nF + 10 uF at each supply pad, and 1 nF at the LNA-side vdd pad.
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

The LNA values are the schematic-view short forms at tt, ss_85_lo and ff_m40_hi, with the pad
capacitance extracted from the tile in the board model (365 / 363 fF, `docs/pad-ring.md` section 4;
runs of 2026-12-16: tt 467 s, ss_85_lo 931 s, ff_m40_hi 476 s, each re-trimmed). With the real pads
the LNA misses its gain, S11 and mu rows, and NF at ss_85_lo: its input match was designed for a
31 fF pad, and it has to be redesigned before tape-out (issues 4/8). For the other blocks the values
come from their block notes. `docs/datasheet.md` has all 31 corners. The figures are quoted as
tt [ss_85_lo .. ff_m40_hi].

| measurement | instrument and method | spec rows | expected (simulation) |
|---|---|---|---|
| S11, S21, S12, S22 0.1-10 GHz | 2-port VNA. Calibrate SOLT (or LRRM) on an impedance standard substrate to the probe tips. Pad de-embedding: an open (pads only) structure is not on this tile, so the simulated pad is subtracted in post-processing: the kit IOPadAnalog model plus the pad net's metal extracted from the tile, 365 fF on rf_in and 363 fF on rf_out (bond pad 138.5, IO cell 193.6, route 32.8 / 30.9 fF; `docs/pad-ring.md` section 4), as in the benches, and both raw and de-embedded data are reported. Bonded board: a thru/open board fixture is measured and de-embedded; the board's Lg is included in the simulated comparison | `s11_db` (<= -10), `s12_db` (<= -30), `mu_min` (>= 1) | with the extracted pads: S11 -5.8 [-5.6 .. -6.4] dB (**fails**); S12 -34.2 [-33.6 .. -35.1] dB; mu_min 0.56 [1.15 .. -0.24] (**fails**; at ff_m40_hi \|S11\| is +0.3 dB at 2.10 GHz, so the input reflects with gain below the band); S21 into 50 ohm 7.3 [4.7 .. 9.1] dB. (With the earlier 31 fF pad model: S11 -13.1, mu 1.42.) |
| voltage gain at 2400 / 2441.75 / 2483.5 MHz | Signal generator at -40 dBm into rf_in; active probe + spectrum analyser at the rf_out pad. Probe gain and cable loss are calibrated out. The available source voltage comes from the generator power (EMF/2 into 50 ohm) | `voltage_gain_db` (>= 15, min of the 3 channels) | 12.9 [10.2 .. 14.7] dB (**fails** at all three; 19.8 with the earlier 31 fF pad model) |
| image rejection | As the gain, at f_RF and at f_RF - 220 MHz, after the trim of section 3 | `image_rejection_db` (>= 35) | 42.5 [41.8 .. 40.4] dB (worst channel) |
| noise figure | Y-factor. A calibrated noise source (ENR 5-6 dB, 28 V drive) goes into rf_in through the DC block and Lg. At rf_out: a spectrum analyser with a low-noise preamplifier, or an NF meter. Y = N_hot / N_cold; F_total = ENR / (Y - 1). The second-stage contribution is removed with the measured gain (Friis) | `nf_db` (<= 4) | 3.34 [4.60 .. 2.36] dB (**fails** at ss_85_lo) |
| IIP3 | Two generators 3 MHz apart (2440 / 2443 MHz), each through an isolator into a resistive combiner, then into rf_in; spectrum analyser at rf_out. Use at least three input powers in the weakly non-linear region. Check the IM3 slope is 3 +/- 0.3 before extrapolating. Measure the analyser's own IM3 with the DUT bypassed; it must sit 10 dB below | `iip3_dbm` (>= -16) | -6.1 [-5.2 .. -7.0] dBm (short form, two powers) |
| LNA current | VDD current meter, LNA enabled, tail at its trimmed code | `lna_current_ma` (<= 4) | 3.34 [2.79 .. 3.96] mA |
| negative-Gm start-up | Generator off, spectrum analyser on rf_out. Step through every SCA code at the trimmed tail code and at one code above it: there must be no tone | `osc_decay_ratio` (< 1) | decays at every code simulated (worst decay ratio 0.20 [0.23 .. 0.18]) |
| notch tuning | Swept generator; find the rejection minimum for each SCA code | `notch_tuning_range_mhz`, `notch_step_mhz` | `docs/sca.md` |
| tail current and DAC | Mux to the tail node (ch 3) and the iref pin (ch 4); buf_out on a DMM; step every DAC code | idac rows, ota `tail_error_pct` (<= 2 %) | DAC full scale 67.6 [56.6 .. 81.5] uA, zero scale 29.3 [24.5 .. 35.4] uA, tail = 10 x DAC (`docs/idac.md`, tt [ss_85_lo .. ff_m40_hi], short form); tail error in the LNA 0.074 [0.068 .. 0.019] % (`docs/ota.md`) |
| op-amp buffer | Mux to a DC node, buf_out on the scope. Offset: channel 0 tied to ground. Swing: the bias pad swept. Step response: the mux switched between two DC nodes | opamp rows: `opamp_swing_v` (>= 0.5), `slew_v_per_us` (>= 2), `settling_ns` (<= 1000), `opamp_offset_sigma_mv` (<= 3, over parts) | swing 0.85 V (worst 0.745, ss_85_lo); slew 5.7 V/us (worst 3.1); settling 146 ns (worst 723 ns); offset sigma 0.68 mV |
| mux | Ron from buf_out versus a known source impedance (iref pin driven); break-before-make on the scope while switching | `mux_ron_ohm` (<= 3000), `mux_bbm_gap_ns` (>= 1) | Ron 329 ohm tt (worst 2438, ss_m40_lo); bbm 7.8 ns (worst 5.3) |
| supply current | VDD and IOVDD meters in the reset state and after trim | `opamp_current_ua` (<= 350), `ota_current_ua` (<= 150) | 248 / 79.5 uA tt |

## 5. What the measurement cannot see

* The op-amp's open-loop gain and the OTA's loop phase margin are internal. They are checked
  through their consequences: settling without ringing on a mux step, and a tail that follows
  the DAC without overshoot.
* The LNA bias nodes g1/g2, the replica node `a` and the IF detector output are **not** brought
  to the mux on this tile. The block layouts do not expose them as pins, so mux channels 0, 2 and
  5-7 are tied to vss. Only vref (ch 1), vtail (ch 3) and iref (ch 4) can be observed.
* trim_sr's `lna_en` bit has no function: the LNA layout has no enable pin.
