# Pad ring: IO cell survey and tile frame (issue 10)

Scripts: `design/tile/layout/io_survey.py` (per-cell DRC) and
`design/tile/layout/padring.py` (frame + DRC). Everything they write goes under
`build/tile/`. No kit cell is copied into the repo. The frame GDS only references
the kit cells by name; a merged copy is made for DRC only.

```
.venv/bin/python design/tile/layout/io_survey.py --jobs 2   # ~4.5 min, build/tile/io_drc/survey.json
.venv/bin/python design/tile/layout/padring.py              # frame + full deck without density, ~5 min
.venv/bin/python design/tile/layout/padring.py --density    # the same plus the deck's density rules
```

## 1. Kit IO cells under the kit's own deck

Method: for each cell, a wrapper top cell `<cell>_top` holds one instance of the cell at
the origin. The cell's geometry is read from
`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds` at run time into
`build/tile/io_drc/<cell>/`. Then `twnotch.signoff.drc` runs the kit's full KLayout deck,
with density included, and violations are counted from the .lyrdb. No rule is waived.

**Bond pad.** `libs.ref` has no bond-pad cell, and the IO GDS has no passivation
opening. The pad is therefore made with the kit's own generator,
`libs.tech/klayout/tech/scripts/bondpad.py`, which runs PCell `bondpad` of library
SG13_dev in KLayout batch mode with `KLAYOUT_PATH` set to the kit's klayout folder. The
result goes into `build/tile/bondpad/`. Two shapes were built: octagon, which is the
generator's default, and square.

Results (kit deck as installed, KLayout 0.30.8; the density column lists the global
density rules the lone cell misses):

| cell | size (um) | DRC, non-density | global density rules hit (1 each) | used? why |
|---|---|---|---|---|
| sg13g2_IOPadAnalog | 80 x 180 | clean | GFil.g, M2.j, M3.k, M4.k, M5.k, TM1.d | **yes**: rf_in, rf_out, buf_out, bias |
| sg13g2_IOPadIOVdd | 80 x 180 | clean | M1.j, M2.j, M3.k, M4.k, M5.k, TM1.d | **yes**: iovdd |
| sg13g2_IOPadIOVss | 80 x 180 | clean (AFil.g1: 1, see note) | GFil.g, M1.k, M3.k, M4.k, M5.k, TM1.d | **yes**: iovss |
| sg13g2_IOPadVdd | 80 x 180 | clean | M1.j, M2.j, M3.k, M4.k, M5.k, TM1.d | **yes**: vdd (core 1.2 V) |
| sg13g2_IOPadVss | 80 x 180 | clean (AFil.g1: 1, see note) | GFil.g, M1.k, M2.k, M3.k, M4.k, M5.k, TM1.d | **yes**: vss, plus 2 extra VSS pads that flank the RF pads |
| sg13g2_IOPadIn | 80 x 180 | clean (AFil.g1: 1, see note) | GFil.g, M1.k, M2.j, M3.k, M4.k, M5.k, TM1.d | **yes**: SR inputs (level shift 3.3 V pad to 1.2 V core, `p2c`) |
| sg13g2_IOPadOut4mA | 80 x 180 | clean | GFil.g, M2.j, M3.k, M4.k, M5.k, TM1.d | **yes**: sr_sdo (`c2p`), the smallest driver |
| sg13g2_Corner | 180 x 180 | clean (AFil.g1: 1, see note) | GFil.g, M1.k, M2.j, M3.k, M4.k, M5.k, TM1.d | **yes**: 4 corners |
| sg13g2_Filler200 | 1 x 180 | clean | AFil.g, GFil.g, M2.j | yes, to close gaps |
| sg13g2_Filler400 | 2 x 180 | clean | GFil.g, M2.j | yes, to close gaps |
| sg13g2_Filler1000 | 5 x 180 | clean | GFil.g, M2.j, M3.k, M4.k, M5.k | yes, to close gaps |
| sg13g2_Filler2000 | 10 x 180 | clean (AFil.g1: 1, see note) | GFil.g, M1.k, M2.j, M3.k, M4.k, M5.k, TM1.d | available; the 1 mm frame's gaps (6-7 um) do not need it |
| sg13g2_Filler4000 | 20 x 180 | clean (AFil.g1: 1, see note) | GFil.g, M1.k, M2.j, M3.k, M4.k, M5.k, TM1.d | available, not needed at 1 mm |
| sg13g2_Filler10000 | 50 x 180 | clean (AFil.g1: 1, see note) | GFil.g, M1.k, M2.j, M3.k, M4.k, M5.k, TM1.d | available, not needed at 1 mm |
| bond pad, SG13_dev/bondpad octagon 70 um (`bondpad_70x70`) | 70 x 70 | clean alone | AFil.g, GFil.g, M1..M5.j, TM1.c, TM2.d | **no**: where it meets a pad cell, its 45-degree edges leave notches against the cell metal (frame run 1: M3/M4/M5.b 28, M3/M4/M5.i 32, TM1.b 28, TM2.b 28) |
| bond pad, SG13_dev/bondpad square 70 um (`bondpad_sq_70x70`) | 70 x 70 | clean | AFil.g, GFil.g, M1..M5.j, TM1.c, TM2.d | **yes**: one per pad cell, 4 um stand-off (see section 2) |

Run time per cell: 11-89 s; the whole survey took 4 min 29 s with 2 jobs.

**Note on AFil.g1.** AFil.g1 is "Max. global Activ density 55 %". It is defined in the
deck's `rule_decks/density.drc`, and the deck's own `--no_density` switch turns it off
along with the other global density rules. A lone ESD-heavy pad cell is above 55 %
Activ by itself. That says nothing about a chip.

`twnotch.signoff.DENSITY_RE` matches `AFil.g` but not `AFil.g1`/`g2`/`g3`. So
`signoff.drc()` counts AFil.g1 as a non-density violation, and returns
`clean=False` for these 7 cells. I did not edit `signoff.py` because it is not mine.
The regex should be widened to `AFil\.g\d?`. The rule is not waived: it is checked where
it applies, on the whole tile. The frame run with density enabled is in section 2.

**Cnt.b.** An earlier run on this machine reported Cnt.b errors on IOPadIOVdd and
IOPadIOVss. With the deck as installed now (default `run_drc.py` options, flat, full
rule set) neither cell has a Cnt.b hit, and neither does the frame.

Nothing was rejected for a failure of the kit's own deck. The octagonal bond pad was
left out for what it does at the interface with the pad cell.

## 2. Tile frame

`padring.py` builds `build/tile/padframe.gds` with top cell `twnotch_padframe`:

* The frame is 1000 x 1000 um, tile origin at the lower left.
* IO cells are 80 x 180 um and the corners 180 x 180 um. The pad edge (cell y = 0)
  faces out, as in the ORFS IHP platform's `pad.tcl`.
* Each pad cell has a square 70 um bond pad 4 um outside its pad edge. A 70 um wide
  Metal3..TopMetal2 bridge (cell x 5..75) joins the two. Why not abut them, as ORFS
  does? Abutting breaks two recommended rules of the deck: Pad.d1R (passivation opening
  to Activ >= 11.2 um; only 8.1 um when abutted) and Pad.fR_M3..TM2 (metal exit length
  >= 7 um). A probe with one pair of pad cells was clean at a 4 um gap and failed at
  0 um.
* There are 70 um from the tile edge to the bond pads, for a seal ring or spacing to
  the neighbour (ORFS `IO_SEALRING_OFFSET`). Together with the 4 um stand-off, that
  puts the IO cells' outer edge 144 um in from the tile edge.
* Each side has 4 pad slots in 352 um between the corners: 320 um of pads and 32 um of
  gaps (6 or 7 um each). The gaps are closed with Filler1000/400/200, so the IO rails
  (vdd, vss, iovdd, iovss) run unbroken around the ring by abutment.
* The core area is left empty: 352 x 352 um, from (324, 324) to (676, 676).
* Pin names are TopMetal2 texts (134/25) at the bond pad centres. The tile outline is
  on prBoundary (189/4).
* The kit cells and the bond pad appear only as ghost cells, i.e. by name with no
  geometry. `padframe_merged.gds` fills them in from the kit's `sg13g2_io.gds` and
  `build/tile/bondpad/bondpad_sq_70x70.gds`, and is what DRC reads.

### Pin-out (16 slots: 14 signals/supplies + 2 extra VSS)

| side | order | pads | cell |
|---|---|---|---|
| south | W -> E | sr_rb, sr_rst_n, sr_sdo, iovss | In, In, Out4mA, IOVss |
| east | S -> N | vss_rfo, rf_out, vdd, buf_out | Vss, Analog, Vdd, Analog |
| north | E -> W | sr_ld, sr_sdi, sr_clk, iovdd | In, In, In, IOVdd |
| west | N -> S | bias, vss_rfi2, rf_in, vss | Analog, Vss, Analog, Vss |

Reasons:

* rf_in sits between two VSS pads (ground-signal-ground) for an RF probe. The pad pitch
  is 86-87 um.
* rf_out sits between vss_rfo and vdd (AC ground), on the opposite side from rf_in, for
  isolation.
* The serial-register pads are grouped on north and south, away from the RF pads. Their
  inputs come through IOPadIn (3.3 V IO, level-shifted to the core's `p2c`). sr_sdo uses
  the 4 mA output.
* iovdd and iovss are at opposite corners: iovdd at the north-west end of its row,
  iovss at the south-east end.
* The analog pads use the IOPadAnalog `pad` pin, which connects straight to the pad.
  `padres` (the series resistor) is for the bias pin if the block wants it. The ESD
  diodes of IOPadAnalog load rf_in/rf_out; the LNA match has to include them.

`build/tile/padframe.json` holds the bond-pad centres.

### DRC of the frame (kit full deck on `padframe_merged.gds`)

| run | result | time |
|---|---|---|
| 1: octagonal bond pads abutting the pad edge | M3.b 28, M4.b 28, M5.b 28, TM1.b 28, TM2.b 28, M3.i 32, M4.i 32, M5.i 32, Pad.d1R 12, Pad.fR_M3/M4/M5/TM1 48 each, Pad.fR_TM2 46 | 432 s |
| 2: square bond pads, 4 um bridged stand-off (current), no density | **clean (0)** | 296 s |
| 3: as 2, with the deck's density rules | non-density **clean (0)**. Density: only the minimum-density rules are missed by the unfilled tile (AFil.g, GFil.g, M1..M5.j: 1 each; M2Fil.h 800x800 window: 3). **AFil.g1 (max Activ 55 %) passes at tile level**, like every other maximum-density rule | 411 s |

## 3. The tile (issue 10)

`design/tile/layout/tile.py` builds it, and `twnotch tile` (or `make datasheet`) runs it with
its sign-off. Everything it writes goes under `build/tile/`. The steps are:

```
twnotch tile --steps build,drc,fill,drcd,lvs,lvs_tile   # default: all steps; per-step records build/tile/signoff_<step>.json
```

![tile](img/tile_layout.png)

(`tile.picture()`: `tile_merged.gds` of the build of 2026-12-16 19:39, blocks from the tree at 2afd06f (final LNA
layout 34ca873, coarse SCA 7.6 um), kit layer properties, texts off.)

**Size.** 1800 x 1800 um, with 14 pad slots per side. The LNA cell is 592 x 1021 um, so the
1 mm frame was too small for it. The frame code is `padring.draw_ring`, the same as section 2:
70 um seal margin, square bond pads on a 4 um bridged stand-off, and kit fillers in the gaps and
in the empty slots. The pin-out table is in `docs/measurement-plan.md` section 1. `tests/test_tile.py`
reads it back from the GDS.

**Blocks.** The tile places the four Magic blocks (`lna`, `replica_loop`, `mux`, `opamp`) from
their own flow (`twnotch.magic.build`). The trim register comes from its ORFS run: `rtl/impl`,
with all pins on the east edge via `rtl/impl/io.tcl`. The tile is built from the blocks of this
working tree (`BLOCKS_REF = "tree"`): the Magic blocks are rebuilt on every build (a few seconds
each), and the trim register is the ORFS run in `build/rtl/impl/` that `tests/test_sr_impl.py` also
uses. `rtl/impl/run.py ensure_orfs` runs it at most once per test run, under a file lock in
`build/rtl/`, whichever test file or xdist worker asks first, and copies the result into
`build/tile/blocks/trim_sr/` while it still holds the lock. `--blocks-from <rev>` still builds a
`git archive` snapshot of a committed revision.

**Wiring to the blocks (issue 10, 2026-12-16).** The LNA layout (`twnotch layout lna`, since
cda1059) holds the core, the 5-bit fine SCA segment `sca_fine` (b0..b4) and the 4-bit coarse segment
`sca` (bd0..bd3), both on the dummy tank ntankd, and the 6-bit tail DAC (d0..d5, its output is the
LNA pin `iref`). The replica loop is **not** inside the LNA layout, so it stays a block of its own:
its `vtail` drives the LNA's `vtail`, its `vref` input is the LNA's tail node `vtn`, and its `iref`
is the DAC output (net iref_c, also the iref pad and mux channel 4). Every bit of the 20-bit frame
(`rtl/trim_sr.v`, word `{lna_en, mux_en, mux_sel, idac, sca}`) is wired: sca[4:0] -> b0..b4,
sca[8:5] -> bd0..bd3, idac[i] -> d<i>, mux_sel/mux_en to the mux and the op-amp enable. Only
`lna_en` stays open (`SR_UNUSED` in tile.py, checked by the test): the LNA has no enable input.

**Floor plan (um).**

| part | where (lower left - upper right) |
|---|---|
| LNA | (770, 399) - (1365, 1450). Pins on its east edge face the east pads |
| west column, right-aligned at x = 636 | trim_sr (536, 354); mux (481, 734); op-amp (530, 994); replica_loop (338, 1160) - (636, 1330), at the top: it is ~300 um wide now and would block the west pads' routes lower down; x = 636 keeps its TopMetal1 plate 6 um off the VSS ring (at x = 600 the plate sat on the ring and shorted vtail to vss, found by the tile LVS) |
| routing field | x 668-770 between the west column and the LNA, plus a channel under the LNA (y 352-399) |

**Power.**
* **VSS ring.** A TopMetal1 ring runs inside the pad ring. It overlaps the IO cells' inner
  TopMetal1 rail, which is vss in every cell, so no via is needed. The merged width stays at
  28 um, below the 30 um slit limit (Slt.c). The ring stops 4 um short of the corner cells,
  whose rail is chamfered (TM1.b).
* **VDD bus.** A TopMetal2 VDD bus runs along the south side. It is tied by three 20 um fingers
  to the TopMetal2 of each south IOPadVdd cell (that metal is vdd). One 65 um plate would need
  slits.
* **Block supplies.** From each block's Metal4 supply trunks, Metal5 strips run on every free
  2 um row. They end on a TopMetal1 VSS stripe (TopVia1) and on a TopMetal2 VDD stripe (TopVia1
  + TopVia2 through a TopMetal1 bar). The stripes go down into the ring and onto the bus. There
  is one pair for the west column and one for the LNA.
* **trim_sr supplies.** The register's supplies are found from its own ring texts. VDD: two
  TopMetal2 fingers from the bus into its outer ring. VSS: its inner TopMetal1 ring is reached by
  Metal5 under the outer ring, then TopVia1 and a TopMetal1 stripe down to the ring.

**Signals.**
* **Escapes.** Every block pin gets a Metal5 escape on the 2 um routing grid. Where the block's
  own jumpers leave no room on the grid (the LNA's control stubs), the escape is a 0.2 um strip
  between the jumpers with a Metal4 jog onto a grid row.
* **Router.** A maze router joins the pins of each net: breadth-first, Metal4 vertical, Metal5
  horizontal, Via4 at the turns.
* **Pads.** IO core pins (Metal3 at the cell's inner edge) are reached by a Metal3 stub and a
  Via3.
* **RF.** rf_in and rf_out take a straight Metal5 escape, a via stack to a 10 um TopMetal2
  line, and a via stack back down to the pad pin inside the ring.
* **Result.** All 31 signal nets are routed (build of 2026-12-16 with the blocks at 13258df). One
  trim_sr output is left open: `lna_en` (the LNA layout has no enable pin). Mux channels 0, 2 and 5-7 are tied to vss, because the LNA bias nodes, the
  replica node and an IF detector are not pins of the block layouts.

**LVS.** Two comparisons, both by the kit's KLayout LVS deck as installed (`run_lvs.py`, default switches,
deep mode; the outcome is read from the report, because `run_lvs.py` exits 0 on a mismatch):

**(a) `lvs`: cell `tile_core`** (blocks, wiring, power; every pad connection labelled on its Metal3
stub) against `design/tile/tile_core.sch`:

* The laid-out LNA (core + 2 SCA + DAC) has no schematic of its own. `design/tile/lna.sym`
  stands for it, and its netlist is the LNA flow's own LVS netlist. That netlist is inlined into
  tile_core for the comparison. The reason: the kit deck extracts the spiral inductors in the
  top circuit of the run, so with the LNA as a subcircuit, the layout's inductors would sit in
  tile_core and the schematic's inside the LNA.
* trim_sr's netlist is its routed netlist (`rtl/impl/v2spice.py`). Its instance is re-ordered
  by pin name. If the frame no longer matches `design/tile/trim_sr.sym`, the build stops with
  an error.

**(b) `lvs_tile`: the whole tile** (pad ring + tile_core, `tile_merged.gds`) against its xschem top level
`design/tile/tile.sch`, with the kit IO cells as black boxes (`tile.run_lvs_tile`; ~20 s on the tile of
this section, 16 s of it in the deck). How:

* **Layout.** Every kit IO library cell in the ring (the 22 pad cells, the corners, the fillers and their
  sub-cells) is reduced to its interconnect: Metal1..TopMetal2 and the vias between them. Everything
  below Metal1 (Activ, GatPoly, Cont, implants, wells, markers) is removed, so no device is extracted
  inside a pad, and every metal shape that our wiring could touch is still there. The kit cells' own pin
  texts are removed too. In their place the top cell gets one text per kit pin text, at the same position and
  on the same metal, naming the net that `tile.sch` puts on that pin of that pad instance. A pad of the
  layout is paired with its `tile.sch` instance by cell and by the net on its bond-pad pin, which is the
  bond pad's own label (rf_in, sr_clk, ...). The supply pads (all alike) are paired by cell. The bond-pad
  pin itself gets no extra text: its net is named by the bond pad's label, so the bond pad, its bridge
  and the IO cell's pad metal lie on the path that names the net. If a pad of the layout has no
  partner in `tile.sch`, or the other way round, the step stops with an error (22 of 22 paired).
* **Reference.** `tile.sch` (xschem, LVS form) as subcircuit `twnotch_tile`. The IO instances are taken
  out, and every net on an IO pin becomes a port of the top circuit. The `tile_core` instance is replaced
  by tile_core's contents, the same netlist as in (a), because the deck extracts the spirals in the top
  circuit of the run. The symbols `design/tile/io/*.sym` must list the kit's pins in the kit's order
  (the `.subckt` lines of `sg13g2_io.spi`); if they do not, it is an error.
* **What is compared.** tile_core in full, as in (a), now inside the whole tile. Also every net that
  joins a pad to the core: the net that touches pin *p* of pad *k* must be the net that `tile.sch`
  puts there. The deck checks this by topology, and by the top-level port names in its strict port mode.
  On this tile that covers 13 ports: vdd, vss (over the pad rails, the VSS ring, the VDD bus and its
  fingers), rf_in, rf_out, buf_out, iref, ibias (bond pad -> bridge -> IOPadAnalog `pad` metal ->
  route -> block) and the six core-side serial pins sr_*_c (IOPadIn `p2c`, IOPadOut4mA `c2p`). Because
  every pin of a pad carries its own name, a core wire on `padres` instead of `pad`, or on the wrong pad,
  would carry the wrong name. That follows from the labelling; it is not one of the planted faults. A short from our wiring onto the pin metal of another net would join two names,
  so it is compared too. The kit extraction of a real IO cell could not show this for pad and padres,
  because it joins them (point 2 below). A short onto IO-cell metal that belongs to no pin is **not**
  compared: that metal carries neither a name nor a device.
* **What is not compared.** The inside of the IO cells: their devices, and what joins their pins through
  FEOL (the secondary-protection rppd, the level shifters, the clamps). Also every net that reaches no
  device on either side. The deck purges such nets before the comparison: the bond-pad side of the
  IOPadIn / IOPadOut4mA pads (sr_clk ... sr_sdo: bond pad, bridge, pad metal), iovdd and iovss (rails
  and pads), and the `padres` nets. Their geometry is checked by the full-deck DRC only. Corners and
  fillers are metal, and count only as part of the rails.
* **Why not empty subcircuits.** First tried: the IO cells as empty subcircuits in the reference, and
  metal-only cells in the layout. The deck reported PASS, but the .lvsdb held no IO circuit on either
  side. The layout's top circuit had 7 ports (vss, vdd, rf_out, rf_in, buf_out, ibias, iref); the
  sr_* pads and iovdd/iovss were gone. The cause is in the kit deck: `rule_decks/rfmos_model_mapping.lvs`
  ends with `target_netlist.purge_devices` and `target_netlist.purge` whatever `--purge` says (lines
  119-120 as installed), and `purge` deletes every circuit that holds no device. Even a `blank_circuit`
  would need an edit of the deck. A short KLayout script with the same metal connectivity but no purge
  keeps all 7 IO pad cell types as circuits through extraction and `align`, on both sides. Upstream IHP-Open-PDK
  made the purge conditional in pull request #1105 (merged); the kit installed here predates it.
  Once a kit with that change is installed, the IO cells can be compared as real
  subcircuit black boxes (`blank_circuit`).
* **Planted faults** (`tests/test_tile.py::test_whole_tile_lvs_matches_and_planted_pad_faults_fail`; each
  fault alone, each must read FAIL from the report): (1) layout: the Metal3 stub from the core to the
  sr_clk pad's `p2c` removed; (2) `tile.sch`: the core-side nets of the sr_ld and sr_sdi pads swapped;
  (3) layout: the rf_in bond pad's Metal3..TopMetal2 bridge removed; (4) layout: the six TopMetal2
  fingers from the VDD bus to the two IOPadVdd cells removed. All four fail (18.5-20 s wall per run, abstract and netlists included,
  measured on the 16:56 tree build). In (1), (3) and (4) the deck's topology still pairs the nets. The failure
  comes from the strict port check: the net loses its port, or carries another name. In (2) the two
  nets swap names.

* **Why the IO cells' insides are not compared.** The kit's deck cannot LVS its own IO cells.
  `design/tile/layout/io_lvs.py` measures why (~65 s; `build/tile/io_lvs/io_lvs.json`;
  `tests/test_tile_io.py` repeats the measurements, so a kit release that fixes them fails the test).
  For IOPadAnalog and IOPadIn, each in a wrapper cell, compared by the kit deck (flat):
  1. **The kit's SPICE is not read.** With `sg13g2_io.spi` as the reference (a wrapper subcircuit
     plus the file's text), the deck's reader returns an empty reference netlist: no circuit in the
     .lvsdb reference, so nothing is compared. The `.cdl` does not load at all ("Can't find a value
     for a R, C or L device", on its `R... 5.239K $SUB=sub! $[res_rppd]` lines).
  2. **The secondary-protection resistor is not extracted.** The 2 x 1 um rppd of
     `sg13g2_SecondaryProtection` (inside IOPadAnalog and IOPadIn, between the pad and the core
     side) is drawn with GatPoly, pSD, SalBlock and ExtBlock but **no PolyRes (128/0)**. The deck's
     rppd derivation needs PolyRes (`res_derivations.lvs`: `polyres_mk = polyres_drw.and(extblock_drw)...`).
     So the deck reads the resistor's poly as a wire, and the extracted pad net and the core side
     (IOPadAnalog pin `padres`, IOPadIn's level-shifter input) are **one net**. Flattened into the
     deck's element form, `sg13g2_io.spi` is read (1 reference circuit) but does not match. On a
     scratch copy of the cell with PolyRes drawn on ExtBlock and SalBlock (for diagnosis only, never in
     the tile), the deck extracts the resistor between pad and padres and the short is gone.
  3. **Guard rings are tap devices.** The cells' guard rings are extracted as ptap1/ntap1 devices
     (2 in IOPadAnalog, 3 in IOPadIn), which the kit's SPICE (empty guard-ring subcircuits) does not
     contain. This still fails on the marked copy.

  The tile uses the IOPadAnalog `pad` pin for every analog net. The whole-tile LVS (b) compares which
  pad pin each core net touches, but it cannot compare the kit cells' insides.

**Fill and density.** First the kit's seal ring: `libs.tech/klayout/tech/scripts/sealring.py`,
PCell SG13_dev/sealring, at the tile size. Then the kit's filler, `scripts/filler.py`: Activ/GatPoly,
Metal1-5, TopMetal1-2 inside the seal ring. It keeps off every `*.nofill`, TRANS and
NoMetFiller area, for example the LNA's spirals. The kit's full deck is then run with density
on `tile_filled.gds`.

**Sign-off of the final blocks (2026-12-16, 19:39-20:44 UTC; blocks from the tree at 2afd06f, clean: the LNA layout
of 34ca873 (SCA cells with one top-plate riser, 6 um SCA vss, doubled notch-row vdd band), the LNA schematic with
Lg 6.2 nH / Cd 21 um on the board and the coarse SCA at 7.6 / 20.3 um (LVS compares the drawn sizes), the OTA of
d9e30a3).** `.venv/bin/twnotch tile` (all steps, 3883 s wall, machine shared with the datasheet run, load ~25):
the build first failed on the new LNA layout - the rf_out escape's one grid row inside the LNA's `out` pin trunk
lay 0.3 um from the LNA's own vtn Metal5 jumper ("no free grid row for the straight escape of rf_out_c") - and
tile.py now lets the two RF escapes run straight at a free y off the routing grid (the RF line takes its y from
the escape; 2afd06f). Records in `build/tile/signoff_<step>.json`; `build/tile/signoff.json` **PASS**:

| step | result | time |
|---|---|---|
| build | 31 nets routed, none unrouted; 11 pad links; open pin `lna_en` only; pin-out agrees with the measurement plan | 22 s (blocks already built) |
| DRC, kit full deck, no density, `tile_merged.gds` | **0 violations** | 718 s |
| seal ring + kit filler -> `tile_filled.gds` | done | 1225 s |
| DRC, kit full deck **with density**, `tile_filled.gds` | **0 violations**, no density rule hit | 1881 s |
| LVS `tile_core` vs `tile_core.sch` (deep) | **PASS (netlists match)** | 17.2 s |
| LVS whole tile vs `tile.sch`, IO cells as black boxes (`lvs_tile`, deep) | **PASS (netlists match)** | 23.4 s |
| pad capacitance (`padcap.py`) on this build | rf_in 365.4 fF, rf_out 363.6 fF (route 33.4 / 31.5 fF); the bench's 365 / 363 fF agree within 5 % | 27 s |

**Sign-off of the earlier blocks (2026-12-16, 16:53-17:45 UTC; blocks from the working tree at 0c31af7, clean,
= main at that time: the re-centred LNA with Cd 22 um, RREF 380 um).** `taskset -c 2-7 .venv/bin/twnotch tile`
(all steps of 0c31af7's tile.py, 50 min 18 s wall), then `twnotch tile --steps lvs_tile` on the same build
with a29437f's tile.py. The machine was shared: load average 19-74 on 8 cores. Records are in
`build/tile/signoff_<step>.json`, keyed on the SHA-1 of the GDS each step read; `build/tile/signoff.json`
is **PASS** for every step.

| step | result | time |
|---|---|---|
| build (ORFS trim_sr, the Magic blocks rebuilt from the tree, ring, power, routing) | 31 nets routed, none unrouted; 11 pad links; open pin `lna_en` only; the pin-out agrees with the measurement plan | 156 s |
| DRC, kit full deck, no density, `tile_merged.gds` | **0 violations** | 827 s |
| seal ring + kit filler -> `tile_filled.gds` | done | 519 s |
| DRC, kit full deck **with density**, `tile_filled.gds` | **0 violations**, no density rule hit | 1496 s |
| LVS `tile_core` vs `tile_core.sch` (deep) | **PASS (netlists match)** | 18.4 s |
| LVS whole tile vs `tile.sch`, IO cells as black boxes (`lvs_tile`, deep) | **PASS (netlists match)**; 22 of 22 pads paired, 699 pin texts, 13 ports compared | 25.9 s |
| pad capacitance (`padcap.py`) on this build | rf_in 364.5 fF, rf_out 362.6 fF (route 32.4 / 30.5 fF); the bench's 365 / 363 fF agree | 30 s |

`taskset -c 2-7 .venv/bin/python -m pytest -q tests/test_tile.py tests/test_tile_io.py`: 10 passed, in 163 s
(17:11) and 226 s (17:49, load ~70). The whole-tile LVS test (one match, then four planted faults run side by
side) took 60 s and 100 s of that.

**Sign-off at 5444cc1 (2026-12-16, 15:42; the LNA with the SCA segments redrawn, bb1cc2b).** The same
steps with `--blocks-from 5444cc1`: build 31 nets routed, 11 pad links, open pin `lna_en` only, pin-out
agrees; DRC no density **0** (1145 s); fill 633 s; DRC with density on `tile_filled.gds` **0** (1483 s);
tile_core LVS **match** (16 s); `build/tile/signoff.json` PASS. Pad capacitance on this build: rf_in
364.5 fF, rf_out 362.6 fF (the bench's 365 / 363 fF agree). The 13258df run below is kept for the record.

**Sign-off of the current tile (2026-12-16, blocks at 13258df).** Run with
`twnotch tile --steps build --blocks-from 13258df`, then `twnotch tile --steps drc` beside
`twnotch tile --steps fill,drcd,lvs`. Both used 2 DRC threads, on this machine shared with other
engineers' runs. The records are `build/tile/signoff_<step>.json`, each keyed on the SHA-1 of the
GDS it read; `build/tile/signoff.json` says PASS for this build. The blocks come from a committed
revision, not the working tree. At 13:18 the working tree's LNA (uncommitted edits to
`design/lna/layout/lna.tcl` and `design/ota/layout/twlib.tcl`) had M2.a 4, M2.b 9 and V2.b 1
inside `sca_fine` and `sca`. At 13258df both cells are clean alone (kit deck, no density: 0 each),
and so is the whole tile:

| step | result | time |
|---|---|---|
| build (ring, 5 blocks from 13258df incl. their Magic flows and the ORFS snapshot, power, 31 nets routed, 11 pad links, pin-out read back = measurement plan) | pass; open pin `lna_en` only | 416 s (blocks built from the snapshot); ~20 s from built blocks |
| DRC, kit full deck, no density, unfilled `tile_merged.gds` | **0 violations** (main 603 s, then sg13g2_maximal) | 1311 s |
| seal ring + kit filler -> `tile_filled.gds` | done | 747 s |
| DRC, kit full deck **with density**, `tile_filled.gds` | **0 violations**, density rules included (main 696 s: 0, density 54 s: 0, sg13g2_maximal: 0) | 1828 s |
| LVS `tile_core` vs `tile_core.sch` (deep), every frame bit wired | **PASS (netlists match)** | 16 s |
| pad capacitance (`padcap.py`) on this build | rf_in 363.5 fF, rf_out 361.6 fF (route 31.5 / 29.6 fF); the bench's 365 / 363 fF agree within 5 % | 22 s |

An earlier fill on the tree build of 12:38, with the fine SCA still open, took 689 s. Its density
DRC was clean in the main and density tables, and was stopped in sg13g2_maximal when the tile was
rewired.

**Earlier results (blocks at b83d312, before the rewiring above).** Measured on this machine while it was shared with other runs (2 DRC threads), on
one build: blocks at BLOCKS_REF b83d312, records in `build/tile/signoff_<step>.json`, each
keyed on the SHA-1 of the GDS it read.

| step | result | time |
|---|---|---|
| build (ring, 5 blocks, power, 29 nets routed, 11 pad links, pin-out read back = measurement plan) | pass; open pins idac5, lna_en (see above) | ~15 s once the blocks exist |
| DRC, kit full deck, no density, unfilled `tile_merged.gds` | **0 violations** | 1540 s |
| seal ring + kit filler | `tile_filled.gds` | 969 s |
| DRC, kit full deck **with density**, `tile_filled.gds` | **0 violations** (density rules included) | 2152 s |
| LVS `tile_core` vs `tile_core.sch` (deep) | **PASS (netlists match)** | 22 s |

The same revision's trim_sr (ORFS with the east-edge pins) on its own: DRC 0 non-density, LVS
match, and the gate-level bench on the routed netlist gives 31198 checks passed and 0 failed.

Earlier DRC rounds on the unfilled tile, for the record:

| round | violations | what was fixed |
|---|---|---|
| 1 | V3.b1 4858, V4.b1 1622, M3.b 31, M5.c1 24, TM1.b 16, M4.b 10, M3.e 5, Slt.c.TM1 4, Slt.c.TM2 2, TM2.bR 1 (1122 s) | via arrays at 0.29 um spacing (Vn.b1); 0.05 um Metal5 endcaps on the 0.2 um escapes; ring kept off the corner cells; router told about every Metal4/Metal5 shape; ring 28 um and VDD fingers (slits); trim_sr VDD joined by fingers |
| 2 | M4.b 8, TM2.bR 1 (1687 s) | no Metal4 pad on the pin trunks (the 0.4 um pad on a 0.3 um trunk left 0.05 um notches) |
| 3 | TM2.b 10 (1769 s) | trim_sr moved 4 um up, away from the VDD bus |
| 4 | 0 (1540 s) | |

No kit cell failed its own deck here. The IO cells, the corner, the fillers, the bond pad
generator, the seal ring and the filler were all used as the kit provides them.


## 4. RF pad and route capacitance in the LNA benches

The kit's `sg13g2_IOPadAnalog` SPICE has the ESD clamps, diodes and the secondary protection, with
their junction capacitances in the device models, but no metal. The LNA benches had one 31 fF
capacitor per pad for it (a bare 80 x 80 um TopMetal2 plate). `design/tile/layout/padcap.py`
extracts the real pad nets from the built tile:

```
.venv/bin/python design/tile/layout/padcap.py     # ~25 s, build/tile/padcap/padcap.json; exit 1 if the bench disagrees
```

Method: for rf_in_c and rf_out_c, a window of `tile_merged.gds` (kit IO cells and bond pads merged
in) is clipped and flattened with KLayout. The window runs from the LNA cell's east edge to the seal
margin, and in y from the LNA pin's escape row to the pad cell. All texts are removed, so the IO
cells' own labels cannot make ext2spice merge nets by name. One label is put on the bond pad.
Magic then extracts it with the kit's extraction rules (`extract do capacitance`, as
`twnotch.magic` does for the blocks): area and fringe capacitance to substrate, with shielding by
lower layers, and no net-to-net coupling. Device junction capacitance is left to the device models,
as the kit's tech file says. Three windows separate the parts:

| part | rf_in_c | rf_out_c |
|---|---|---|
| bond pad (kit PCell, 70 um square, TopMetal2 with Metal3..TopMetal1 rings) + 4 um Metal3..TopMetal2 bridge | 138.5 fF | 138.5 fF |
| IOPadAnalog pad-net metal (not in the kit SPICE) | 193.6 fF | 193.6 fF |
| route: Metal5 escape from the LNA pin, via stacks, 10 um TopMetal2 line, Metal3/Metal4 under the VSS ring | 32.8 fF | 30.9 fF |
| **total** (bench `cpadi` / `cpado`) | **364.9 fF** | **363.0 fF** |

Checks of the method: a lone 100 x 100 um TopMetal2 square extracts to 44.8 fF, which is the kit
table's 3.233 aF/um^2 x 10^4 + 31.175 aF/um x 400 exactly. The bare bond pad alone gives 126.9 fF.
That is more than a TopMetal2 plate (~25 fF) because of its Metal3..TopMetal1 rings: Metal3 alone
is 12.9 fF of area plus 16.5 fF of fringe, and Magic also counts the fringe of each stacked ring.
So the bond-pad figure is an upper estimate. With `extract do coupling` this Magic build gives
127 pF on the pad net (the known coupling fault noted in `twnotch.magic`), so coupling is left out,
as it is for the blocks.

`src/twnotch/benches/lna.py` `BOARD` now has `cpadi = 365 fF` and `cpado = 363 fF` in place of
`cpad = 31 fF`, and `design/lna/tb/lna_board.spice` uses them, outside the signed-off block.
`tests/test_tile.py::test_lna_bench_pad_capacitance_is_the_extracted_one_and_a_cut_route_fails`
re-extracts the totals from the test's tile build. It fails if the bench values are more than 5 %
off. It has three planted faults: the old 31 fF, the route's TopMetal2 cut (the value drops by
more than 2 fF), and a 60 x 60 um Metal3 plate on the rf_in route (+50 fF, which fails).

**Effect on the LNA before its re-centring** (kept for the record. The LNA was then re-centred on the board, see
`docs/lna.md` "Re-centring" and `docs/measurement-plan.md`; the tables below are for Lg 6 nH, three ground wires
and Cd 21 um). Short form, tt, schematic view, with the trim at each channel re-run:

| figure | cpad 31 fF (before) | extracted 365 / 363 fF | limit |
|---|---|---|---|
| voltage_gain_db (min of 3 channels) | 19.97 | **12.88** | >= 15 **FAIL** |
| s11_db | -12.59 | **-5.80** | <= -10 **FAIL** |
| mu_min (0.1-10 GHz) | 1.419 | **0.562** (at 2.10 GHz) | >= 1 **FAIL** |
| k_min | 2.45 | 0.70 | - |
| s21_db_centre | 10.31 | 7.29 | - |
| s12_db | -42.37 | -34.16 | <= -30 |
| nf_db | 2.68 | 3.34 | <= 4 |
| image_rejection_db | 37.64 | 42.51 | >= 35 |
| iip3_dbm | -9.71 | -6.07 | >= -16 |
| lna_current_ma | 3.34 | 3.34 | <= 4 |
| osc_decay_ratio | 0.268 | 0.203 | < 1 |

(`twnotch bench lna --corner tt --short`, 467 s; the "before" record is the 11:09 record of the same bench.)

The extreme corners with the extracted pads (`build/tile/lna_pad/corners.py`, the same bench with
2 ngspice processes beside the DRC; records in build/results as `twnotch bench` writes them):

| figure | tt | ss_85_lo (931 s) | ff_m40_hi (476 s) |
|---|---|---|---|
| voltage_gain_db | 12.88 | 10.23 | 14.72 |
| nf_db | 3.34 | **4.60** | 2.36 |
| s11_db | -5.80 | -5.57 | -6.39 |
| mu_min | 0.56 | 1.15 | **-0.24** |
| image_rejection_db | 42.51 | 41.80 | 40.37 |
| iip3_dbm | -6.07 | -5.17 | -6.99 |
| lna_current_ma | 3.34 | 2.79 | 3.96 |

`twnotch check --blocks lna --corners short --views schematic`: 18 pass, 9 fail. The failures are
gain at all three corners, s11 at all three, mu_min at tt and ff_m40_hi, and nf at ss_85_lo.
At ff_m40_hi, |S11| is +0.3 dB at 2.10 GHz: the input port reflects with gain just below the band.
The start-up bench (`osc_decay_ratio`, 50-ohm source) still decays, at 0.18.

To see which pad does what, the S-parameter bench alone was run at the centre-channel trim (11, 7, 24),
with `build/tile/lna_pad/lgsweep.py`:

| Lg | cpadi | cpado | S11 dB | S21 dB | S12 dB | mu_min | k_min |
|---|---|---|---|---|---|---|---|
| 6 nH | 31 fF | 31 fF | -12.5 | 10.3 | -42.3 | 1.42 | 2.50 |
| 6 nH | 365 fF | 31 fF | -5.7 | 7.9 | -43.7 | 0.75 | 0.88 |
| 6 nH | 31 fF | 363 fF | -12.7 | 9.9 | -39.6 | 1.21 | 1.82 |
| 6 nH | 365 fF | 363 fF | -5.8 | 7.3 | -34.2 | 0.56 | 0.70 |
| 4.5 nH | 365 fF | 363 fF | -8.1 | 8.0 | -33.5 | 0.32 | 0.57 |
| 3.5 nH | 365 fF | 363 fF | -7.7 | 8.0 | -33.5 | 0.16 | 0.49 |
| 6 nH | 250 fF | 250 fF | -8.6 | 8.7 | -37.4 | 0.92 | 0.94 |
| 6 nH | 150 fF | 150 fF | -13.0 | 9.7 | -40.3 | 1.29 | 1.40 |

The input pad costs the match: ~365 fF across the pad is -j180 ohm at 2.44 GHz, in parallel with
the gate network. A shorter off-chip Lg alone does not restore it (best -8.1 dB) and makes mu worse.
mu_min drops below 1 only in a narrow band at 2.10-2.15 GHz, below the image band. The start-up
bench (50-ohm ports) still decays. Even the lower bound of the estimate (~250 fF, if Magic's stacked
fringes are all counted away) leaves S11 at -8.6 dB and mu at 0.92. **The LNA's input match has to be
redesigned with the pad in it (issue 4/8: the match network, Lg and Ls, or a lower-capacitance RF pad).
Only a changed design can close this, not the tile.** Until then the LNA rows voltage_gain_db, s11_db
and mu_min fail at tt.

## What remains

* **The LNA with the real pads.** Section 4 is the state before the re-centring. The LNA was then
  re-centred on the board for the ~365 fF pads (`docs/lna.md`, "Re-centring": final state Lg 6.2 nH with a
  1.2 pF shunt at the connector, a 4.7 nH shunt with a DC block at the output, six ground wires, Cd 21 um).
  In the short forms every row passes at tt, ss_85_lo and ff_m40_hi (NF 3.97 dB at ss_85_lo). **Open: the
  LNA is not unconditionally stable at the high-supply corners** (mu < 1 at ~2.1 GHz at the 2400 MHz trim of
  every VDD 1.26 V corner, and at the centre trim of the cold / room-temperature ones; `docs/lna.md`, what-if
  table): the pad net's capacitance and ESD return through the chip ground that the unbalanced notch-tank
  currents move; the lever is the ground plan. The LNA's layout view was last run on the board of 0c31af7.
  The board and the bonding are in `docs/measurement-plan.md`, sections 1-2.
* **The inside of the IO cells** cannot be compared with the kit's deck (section 3: no PolyRes on the
  secondary-protection resistor, the kit SPICE reads as an empty reference, guard-ring tap devices).
  The whole-tile LVS (`lvs_tile`) compares the pads as black boxes, with their pins as named ports. It
  does not compare nets that reach no device on either side, because the deck purges them: the
  bond-pad side of the IOPadIn/IOPadOut4mA pads, iovdd, iovss and padres. Those are covered by the
  full-deck DRC only. The deck's unconditional `purge` (`rfmos_model_mapping.lvs`) also rules out
  `blank_circuit` subcircuit black boxes. With a kit that has IHP-Open-PDK #1105 (the purge made
  conditional), switch `lvs_tile` to real subcircuit black boxes.
* **Blocks from the working tree.** A working-tree build (the default `BLOCKS_REF = "tree"`) signs off
  whatever the block owners have on disk. The sign-off below records the commit it was built from.
