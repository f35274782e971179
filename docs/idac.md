# Negative-Gm tail current DAC (issue 5)

`design/idac/idac.sch` (symbol `idac.sym`; ports `d0..d4`, `iout`, `vdd`, `vss`): a 5-bit binary NMOS
mirror DAC that **sinks** its current from the OTA replica loop's `iref` pin (design/ota/replica_loop.sch
mirrors it 1:8 into the negative-Gm tail). Reference: RREF (rppd) from vdd into diode MREF (2 units).
Output: an always-on offset branch of 6 units (MF, with an always-on series switch MSF so its drop
matches the others) plus branches of 2^k units (MBk) each through a series switch MSk (gate dk, 0 / 1.2 V)
to `iout`: I = (6 + code) units, code 0..31 -> 37:6 full-scale/zero ratio, so the loop is never starved.
No ideal element. Regenerate with `python -m twnotch.benches.issue5_doc`.

| device | type | W / L (um) | m | role |
|---|---|---|---|---|
| RREF | rppd | 0.5 / 228 (~120 kohm) | 1 | reference, ~8 uA at tt |
| MREF | sg13_lv_nmos | 8 / 2 | 2 | diode (2 units) |
| MF / MB0..MB4 | sg13_lv_nmos | 8 / 2 | 6 / 1,2,4,8,16 | mirror units (~4 uA each, weak/moderate inversion, VDS,sat ~0.1 V) |
| MSF / MS0..MS4 | sg13_lv_nmos | 1 / 0.13 | 6 / 1,2,4,8,16 | series switches (drop < 5 mV) |

Benches (design/idac/tb/): `dac_loop.spice` the DAC on the real replica loop's iref pin (the pin at its own
voltage, which falls from ~0.7 V at code 0 to ~0.3 V at code 31) with the 8x tail copy;
`dac_mc.spice` the same with the kit's mismatch sections (fixed seed, 10 short / 40 full draws) for
DNL/INL; `dac.spice` output held at 0.48 V (the pin at 100 uA, tt): supply current, and the full-code
output swept 0..0.48 V for compliance (lowest voltage with I >= 95 % of the saturated line).

![idac](img/idac_code.png)

## Figures (full form)

| figure | tt | ss_85_lo | ff_m40_hi |
|---|---|---|---|
| idac_full_scale_ua | 155.2 | 128.2 | 189.7 |
| idac_zero_scale_ua | 28.89 | 23.74 | 35.5 |
| idac_lsb_ua | 4.074 | 3.369 | 4.974 |
| idac_dnl_lsb | 0.254 | 0.2348 | 0.2865 |
| idac_inl_lsb | 1.514 | 1.468 | 1.592 |
| idac_supply_ua | 8.108 | 6.863 | 9.622 |
| idac_compliance_v | 0.1075 | 0.125 | 0.09 |


## I(code), tail current, iref pin voltage

| code | I tt (uA) | tail tt (mA) | pin tt (V) | I ss_85_lo (uA) | tail ss_85_lo (mA) | pin ss_85_lo (V) | I ff_m40_hi (uA) | tail ff_m40_hi (mA) | pin ff_m40_hi (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 28.9 | 0.231 | 0.703 | 23.7 | 0.189 | 0.643 | 35.5 | 0.284 | 0.770 |
| 1 | 33.7 | 0.269 | 0.685 | 27.7 | 0.220 | 0.625 | 41.4 | 0.331 | 0.752 |
| 2 | 38.4 | 0.306 | 0.668 | 31.6 | 0.252 | 0.609 | 47.2 | 0.377 | 0.735 |
| 3 | 43.1 | 0.344 | 0.652 | 35.4 | 0.282 | 0.593 | 53.0 | 0.423 | 0.718 |
| 4 | 47.8 | 0.381 | 0.636 | 39.3 | 0.313 | 0.578 | 58.7 | 0.469 | 0.702 |
| 5 | 52.4 | 0.418 | 0.621 | 43.1 | 0.343 | 0.563 | 64.4 | 0.514 | 0.686 |
| 6 | 57.0 | 0.455 | 0.607 | 46.9 | 0.374 | 0.549 | 70.0 | 0.559 | 0.671 |
| 7 | 61.5 | 0.491 | 0.592 | 50.6 | 0.403 | 0.535 | 75.5 | 0.603 | 0.656 |
| 8 | 66.0 | 0.526 | 0.578 | 54.3 | 0.433 | 0.522 | 81.0 | 0.647 | 0.642 |
| 9 | 70.4 | 0.562 | 0.565 | 57.9 | 0.462 | 0.509 | 86.4 | 0.690 | 0.628 |
| 10 | 74.7 | 0.596 | 0.551 | 61.6 | 0.491 | 0.496 | 91.7 | 0.733 | 0.614 |
| 11 | 79.0 | 0.631 | 0.538 | 65.1 | 0.519 | 0.484 | 97.0 | 0.775 | 0.600 |
| 12 | 83.3 | 0.665 | 0.526 | 68.6 | 0.547 | 0.471 | 102.2 | 0.816 | 0.587 |
| 13 | 87.5 | 0.698 | 0.513 | 72.1 | 0.575 | 0.460 | 107.3 | 0.857 | 0.574 |
| 14 | 91.6 | 0.731 | 0.501 | 75.5 | 0.602 | 0.448 | 112.4 | 0.898 | 0.561 |
| 15 | 95.7 | 0.764 | 0.489 | 78.9 | 0.629 | 0.436 | 117.4 | 0.938 | 0.549 |
| 16 | 99.8 | 0.797 | 0.477 | 82.3 | 0.656 | 0.425 | 122.3 | 0.977 | 0.536 |
| 17 | 103.8 | 0.828 | 0.466 | 85.6 | 0.682 | 0.414 | 127.2 | 1.016 | 0.524 |
| 18 | 107.7 | 0.860 | 0.454 | 88.9 | 0.708 | 0.403 | 132.0 | 1.055 | 0.512 |
| 19 | 111.6 | 0.891 | 0.443 | 92.1 | 0.734 | 0.393 | 136.8 | 1.093 | 0.501 |
| 20 | 115.5 | 0.922 | 0.432 | 95.3 | 0.760 | 0.382 | 141.5 | 1.130 | 0.489 |
| 21 | 119.3 | 0.952 | 0.421 | 98.5 | 0.785 | 0.372 | 146.1 | 1.167 | 0.478 |
| 22 | 123.1 | 0.982 | 0.411 | 101.6 | 0.810 | 0.362 | 150.7 | 1.204 | 0.467 |
| 23 | 126.8 | 1.012 | 0.400 | 104.7 | 0.834 | 0.352 | 155.3 | 1.240 | 0.456 |
| 24 | 130.5 | 1.041 | 0.390 | 107.7 | 0.858 | 0.342 | 159.8 | 1.276 | 0.445 |
| 25 | 134.2 | 1.070 | 0.380 | 110.8 | 0.882 | 0.333 | 164.2 | 1.311 | 0.435 |
| 26 | 137.8 | 1.099 | 0.370 | 113.7 | 0.906 | 0.323 | 168.6 | 1.346 | 0.424 |
| 27 | 141.3 | 1.127 | 0.360 | 116.7 | 0.929 | 0.314 | 172.9 | 1.380 | 0.414 |
| 28 | 144.9 | 1.155 | 0.350 | 119.6 | 0.952 | 0.304 | 177.2 | 1.414 | 0.404 |
| 29 | 148.3 | 1.182 | 0.341 | 122.5 | 0.975 | 0.295 | 181.4 | 1.447 | 0.394 |
| 30 | 151.8 | 1.209 | 0.331 | 125.4 | 0.997 | 0.286 | 185.6 | 1.480 | 0.384 |
| 31 | 155.2 | 1.236 | 0.322 | 128.2 | 1.019 | 0.278 | 189.7 | 1.513 | 0.374 |

All 31 corners pass the short form (worst: full scale 116 uA at ss_m40_lo, zero scale 37.3 uA at
ff_85_hi, DNL 0.28 / INL 1.57 LSB at fs_m40_lo, compliance 0.13 V at tt_85_lo).

**Spread.** The rppd + VGS reference follows supply and resistor corners: full scale 116-200 uA over the
corners (tail 0.93-1.6 mA). The trim searches the code, so the spread costs only range at the slow corners:
tail >= 0.93 mA there, below the 1.1 mA typical hand estimate if the slow corner also needs it. A
supply-independent reference (beta multiplier) or a 6th bit are the remedies if the LNA needs more.
INL (~1.5 LSB) is systematic: the pin voltage falls with current and the mirror's output conductance bends
the curve; monotonicity (DNL < 0.3 LSB) is what the trim needs.

The earlier planned rows idac_full_scale_ma (>= 1.5 mA) and idac_current_ma were restated as
idac_full_scale_ua (the DAC's own output, 1/8 of the tail) and idac_supply_ua; see spec/idac.toml.

## What the LNA needs (issue 5 hand analysis; not yet in this schematic)

The LNA bench still drives lna_core's `itail` pin (current *into* the Mtd diode, tail = 20 x itail) from
an ideal stand-in (twnotch.benches.lna TAIL_I0/TAIL_LSB). Measured with the trim search (docs/sca.md):
* resolution: the notch depth needs the tail within ~0.8 code of the zero's tail at 0.25 uA per code
  (one pair at codes 24/25/26: 34.9 / 47.7 / 31.6 dB), i.e. **0.25 uA (1.8 % of ~14 uA)** or finer;
* range: codes used 16-28 at tt, 19-33 at ss_85_lo, 11-18 at ff_m40_hi (11-16.25 uA), with the pairs near
  the band edges needing ~4 codes either side: **8-24 uA -> 64 codes -> 6 bits**.
This DAC (5 bits, 4.07 uA LSB, 28.9-155 uA, sinking into the replica loop's iref pin) does not meet that:
its step is 16x too coarse relative to range and its output sinks. Needed: a 6-bit output branch sourcing
into `itail` (PMOS mirror from the same reference, offset 32 units + code x 1 unit of 0.25 uA, i.e. range
ratio 3:1 as here 5.4:1), or the replica loop's tail mirror feeding lna_core instead of Mtd. Not done in
this change (time); the LNA's rows are measured with the ideal stand-in, as stated in spec/lna.toml.

Tests: `.venv/bin/python -m pytest -q tests/test_idac.py` (~5 s). Layout view: not yet.
