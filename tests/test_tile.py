"""The tile (issue 10): cheap read-back checks of the built tile GDS.

The tile is built by design/tile/layout/tile.py (ring, blocks, wiring: ~15 s once the block
layouts and the ORFS shift register exist; they are built by the same script if missing). The
full-deck DRC, fill and LVS (~30 min) are the datasheet's (`twnotch tile`), not make test's.
"""
from __future__ import annotations

import pytest

from twnotch import env



@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    from twnotch import tile_cli
    t = tile_cli.load()
    out = env.BUILD / "tile" / "test"     # its own folder: a sign-off run may be reading build/tile/
    info = t.build(out=out)
    return t, info, out


def test_every_net_routed_and_every_pad_reached(tile):
    t, info, out = tile
    assert info["route_failed"] == {}
    # the only open pins are trim_sr outputs with no destination on the tile
    assert set(info["open_pins"]) <= {"lna_en", "idac5", "idac6", "sca9"}, info["open_pins"]
    links = t.pad_links(out / "tile.gds")
    # 11 IO cells with a core-side signal pin (rf_in/out, buf_out, iref, ibias, 5 SR inputs, sdo)
    assert len(links) == 11
    assert all(v >= 0.1 for v in links.values()), links


def test_pinout_read_back_matches_measurement_plan(tile):
    t, info, out = tile
    gds = t.pads_in_gds(out / "tile.gds")
    doc = t.pads_in_doc()
    assert len(gds) == len(info["pads"]) == 22
    assert t.compare_pads(gds, doc) == []
    # the RF pads are ground-signal-ground on the east side
    east = sorted((y, p) for p, x, y in gds if x > t.SIZE - t.O)
    names = [p for _, p in east]
    i, o = names.index("rf_in"), names.index("rf_out")
    assert names[i - 1] == names[i + 1] == names[o - 1] == names[o + 1] == "vss"


def test_planted_pinout_fault_is_caught(tile, tmp_path):
    t, _, out = tile
    doc = t.DOC.read_text()
    # swap two serial-register pads in the documented table
    bad = doc.replace("| sr_ld | west", "| sr_XX | west").replace("| sr_sdi | west", "| sr_ld | west") \
             .replace("| sr_XX | west", "| sr_sdi | west")
    assert bad != doc
    p = tmp_path / "plan.md"
    p.write_text(bad)
    probs = t.compare_pads(t.pads_in_gds(out / "tile.gds"), t.pads_in_doc(p))
    assert len(probs) == 4, probs


def test_planted_open_pad_is_caught(tile, tmp_path):
    """Remove the Metal3 stub that joins the core to the sr_clk pad: pad_links must show it."""
    import klayout.db as db
    t, _, out = tile
    src = out / "tile.gds"
    ly = db.Layout()
    ly.read(str(src))
    core = ly.cell(t.CORE)
    li = ly.layer(30, 0)
    before = t.pad_links(src)
    # the sr_clk pad is the southernmost IOPadIn on the west side
    key = min((k for k in before if k.startswith("sg13g2_IOPadIn@")), key=lambda k: float(k.split(",")[1]))
    x, y = (float(v) for v in key.split("@")[1].split(","))
    # west side: the cell's core edge is at x + 180; drop core Metal3 touching it near the pin
    probe = db.DBox(x + 179.0, y - 80.0, x + 181.0, y).to_itype(ly.dbu)
    for s in list(core.shapes(li).each_touching(probe)):
        core.shapes(li).erase(s)
    bad = tmp_path / "tile_open.gds"
    ly.write(str(bad))
    after = t.pad_links(bad)
    assert after[key] == 0 and all(after[k] > 0 for k in after if k != key)


def test_sr_frame_width_read_from_rtl(tile):
    t, info, out = tile
    n, w = t.sr_width()
    assert n == w["SCA_W"] + w["IDAC_W"] + w["MUX_W"] + 2 == info["sr_frame_bits"]
