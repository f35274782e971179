"""Why the kit's IO cells are not in the tile LVS (issue 10, design/tile/layout/io_lvs.py, docs/pad-ring.md).

Measured here with the kit's own GDS and LVS deck, so a kit release that fixes either point fails these
tests (and the IO cells should then go into the tile LVS):
- the secondary protection resistor of sg13g2_SecondaryProtection (in IOPadAnalog, IOPadIn) has no PolyRes
  marker, which the deck's rppd derivation needs;
- the deck therefore extracts the pad and the resistor's core side (IOPadAnalog pin padres) as one net; the
  same cell with the marker drawn on a scratch copy extracts them apart (the check can tell the two);
- the kit's sg13g2_io.spi gives the deck's reader an empty reference netlist.
"""
from __future__ import annotations

import importlib.util

import pytest

from twnotch import env


@pytest.fixture(scope="module")
def io_lvs():
    path = env.REPO / "design" / "tile" / "layout" / "io_lvs.py"
    spec = importlib.util.spec_from_file_location("twnotch_tile_io_lvs", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    if not mod.IO_GDS.is_file():
        pytest.fail(f"kit IO GDS missing: {mod.IO_GDS} (PDK_ROOT)")
    return mod


def test_secondary_protection_resistor_has_no_polyres_marker(io_lvs):
    a = io_lvs.polyres_in_secondary()
    assert a["GatPoly"] > 0 and a["SalBlock"] > 0 and a["ExtBlock"] > 0 and a["pSD"] > 0, a
    assert a["PolyRes"] == 0, a


def test_kit_deck_shorts_pad_to_padres_and_the_marked_copy_does_not(io_lvs, tmp_path):
    r = io_lvs.run(["sg13g2_IOPadAnalog"], out=tmp_path)["cells"]["sg13g2_IOPadAnalog"]
    assert r["kit_spi"]["reference_circuits"] == 0 and not r["kit_spi"]["match"]
    assert r["flat"]["reference_circuits"] == 1
    assert r["flat"]["pad_shorted_to_core_side"] is True
    assert r["flat_marked"]["pad_shorted_to_core_side"] is False
    assert not r["flat"]["match"] and not r["flat_marked"]["match"]
    assert r["flat"]["tap_devices"] > 0
