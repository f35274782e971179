# twnotch

An open test-chip tile on the IHP SG13G2 kit: a 2.4 GHz inductively degenerated common-source
LNA followed by a source-degeneration image-rejection notch whose low-Q TopMetal2 tank is rescued
by a negative-Gm cell, with a 4-bit switchable capacitor array, a negative-Gm tail current DAC held
by a folded-cascode OTA replica loop, a two-stage op-amp test buffer behind an analog mux, and a
trim shift register. IF 110 MHz, image at f_RF - 220 MHz, 1.2 V.

## Two commands

On a machine with the kit (`PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`) and
ngspice, xschem, magic, klayout, iverilog on PATH:

```
make test        # short forms of every bench at tt and two extreme corners, checks, pytest (CI)
make datasheet   # full forms, all 31 corners, Monte Carlo, layout sign-off -> docs/datasheet.md
```

`make datasheet` takes hours of CPU (the LNA's 3 MHz two-tone alone is ~20 CPU-minutes per input power and
corner). `.venv/bin/twnotch datasheet --blocks ota,opamp` runs the full forms of some blocks now and shows the
others' stored full-form results, dated; a short-form, missing or failed result is a FAIL row.

Both create `.venv` from `python3` on first use and install the package. `PDK` is forced to
`ihp-sg13g2` for every child process. Everything generated goes to `build/` (git-ignored).

## The command line

`twnotch <subcommand>`; every subcommand that measures takes `--json`.

| command | what it does |
|---|---|
| `twnotch preflight` | checks `PDK_ROOT`, the kit and the tools; names what is missing |
| `twnotch spec` | the specification table, the brief's limit beside the milestone-1 limit |
| `twnotch corners` | the corner records (MOS/RES/CAP sections, temperature, supply) and the sets |
| `twnotch hand` | hand analysis from ngspice sweeps of the kit's devices |
| `twnotch bench <block> --corner C [--short] [--view layout]` | runs a block's benches, writes `build/results/<block>/<view>/<corner>.json` |
| `twnotch trim --corner C [--full]` | trim search at one corner: notch/dummy SCA codes and tail DAC code of maximum rejection at the band centre, start-up check at the chosen and all neighbouring codes (src/twnotch/trim.py) |
| `twnotch trim-table [--corner C]` | trim of every 1 MHz channel 2400-2483 MHz -> docs/trim-table.md |
| `twnotch trim-mc [--full]` | trimmed-rejection Monte Carlo (mismatch, seed 5005, 4 / 40 runs, each re-trimmed), histogram docs/img/trim_mc_<form>.png |
| `twnotch check [--corners short|full] [--blocks ...]` | every result against the spec; non-zero exit on any fail or missing figure |
| `twnotch inductor ...`, `spiral-synth` | spiral model (Yue-Wong pi from the kit's stack files) and geometry synthesis |
| `twnotch layout <block>`, `twnotch pex <block>` | Magic Tcl layout into `build/layout/<block>/` with DRC/LVS, and RC extraction (MOS `pre_layout=0`) |
| `twnotch drc`, `twnotch lvs`, `twnotch layout-check` | the kit's KLayout DRC (violations counted from the report DB) and LVS (outcome read from the report), the spirals' guard-ring check |
| `twnotch tile [--steps build,drc,fill,drcd,lvs,lvs_tile] [--blocks-from head]` | the tile (issue 10): pad ring, blocks placed and wired, kit seal ring and fill, full-deck DRC with density, LVS of the tile core, and LVS of the whole tile (pad ring + core against `design/tile/tile.sch`, the kit IO cells as metal-only black boxes) -> `build/tile/` (docs/pad-ring.md) |

Other entry points: `make -C rtl sim|synth|gls|impl` (trim register: Icarus bench, yosys, gate level,
OpenROAD-flow-scripts), `design/tile/layout/io_survey.py` and `padring.py` (kit IO cells under the kit's
deck, pad frame).

## Layout of the repository

- `spec/` the specification, one TOML file per block, one `[[row]]` per figure
- `design/<block>/` xschem schematic and symbol, `tb/` benches, `layout/` layout scripts
- `design/char/tb/` device characterisation decks used by the hand analysis
- `rtl/` trim shift register and its Icarus bench
- `src/twnotch/` the Python package (runner, corners, spec, results, check, hand analysis, inductor model, benches' measurements, sign-off)
- `tests/` pytest; `tests/cases/` inputs we wrote
- `docs/` datasheet, milestone reports, references, small plots

## Packages

Python packages from PyPI: numpy, scipy, scikit-rf, spicelib, matplotlib, klayout (GDS drawing and
reading), pytest, pytest-xdist. The kit's own DRC/LVS scripts run under `$PYTHON_EXE` (or the venv's
python) with its klayout module.

## Status

Each block's design notes are in `docs/<block>.md`; the milestone-1 review of the brief's limits in
`docs/milestone-1-spec.md`; the measurement plan in `docs/measurement-plan.md`; the pad ring in
`docs/pad-ring.md`; the run times of `make test` in `docs/test-times.md`.
