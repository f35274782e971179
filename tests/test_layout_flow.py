"""Magic layout flow (issue 9): build -> KLayout DRC/LVS -> Magic RC extraction, and the
pieces of the flow that rewrite netlists."""
from __future__ import annotations

import re

import pytest

from twnotch import magic, signoff

CELLS = [(b, c) for b in sorted(magic.BLOCKS) for c, _ in magic.BLOCKS[b].cells]


class _Built(dict):
    """Each block built on first use (so `-k` selects what is built, and one block's broken build
    fails its own tests, not every block's)."""
    def __missing__(self, b):
        self[b] = magic.build(b)
        return self[b]


@pytest.fixture(scope="module")
def built():
    return _Built()


@pytest.mark.parametrize("block,cell", CELLS)
def test_drc_clean_full_deck(built, block, cell):
    built[block]
    r = signoff.drc(magic.out_dir(block) / f"{cell}.gds", cell, density=False)
    assert r["violations"] == 0, f"{cell}: {r['non_density']}"


@pytest.mark.parametrize("block,cell", CELLS)
def test_lvs_match(built, block, cell):
    r = signoff.lvs(magic.out_dir(block) / f"{cell}.gds", cell, built[block]["netlists"][cell],
                    run_mode=magic.lvs_mode(block))
    assert r["match"], f"{cell}: {r['outcome']}"


def test_lvs_catches_a_wrong_size(built, tmp_path):
    """The comparison is real: one device's width changed in the reference -> mismatch."""
    ref = built["opamp"]["netlists"]["opamp"]
    bad = tmp_path / "opamp_bad.spice"
    text = open(ref).read()
    text2 = re.sub(r"^(MM6 .* w=)4u", r"\g<1>5u", text, flags=re.M)
    assert text2 != text
    bad.write_text(text2)
    r = signoff.lvs(magic.out_dir("opamp") / "opamp.gds", "opamp", bad)
    assert not r["match"]


@pytest.mark.parametrize("block", sorted(magic.BLOCKS))
def test_extraction(built, block):
    built[block]
    r = magic.extract(block)
    text = open(r["netlist"]).read()
    for cell, _ in magic.BLOCKS[block].cells:
        want = magic.subckt_ports(built[block]["netlists"][cell], cell)
        m = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
        assert m and m.group(1).split() == want, f"{cell}: ports {m and m.group(1)} != {want}"
    mos = [l for l in text.splitlines() if re.search(r"\bsg13_lv_[np]mos\b", l) and l.startswith("X")]
    assert mos and all("pre_layout=0" in l for l in mos)
    assert r["parasitic_r"] > 0 and r["parasitic_c"] > 0
    # no capacitor left on a node that only capacitors touch (no DC path: singular DC matrix)
    for sub in re.findall(r"^\.subckt .*?^\.ends", text, re.M | re.S):
        lines = sub.splitlines()
        dc = set(lines[0].split()[2:]) | {"0"}
        for l in lines[1:]:
            t = l.split()
            if t and t[0][0] in "XRM":
                dc.update(x for x in t[1:] if "=" not in x)
        for l in lines[1:]:
            t = l.split()
            if t and t[0][0] == "C":
                assert t[1] in dc and t[2] in dc, f"capacitor on a DC-floating node: {l}"


def test_magic_error_names_file_and_line(tmp_path):
    script = tmp_path / "bad.tcl"
    script.write_text("set a 1\nset b 2\nno_such_command 3\n")
    with pytest.raises(magic.MagicError, match=r"bad\.tcl:3: invalid command name"):
        magic.run_magic(f"source {script}", tmp_path, "bad")


def test_postprocess_adds_pre_layout_and_drops_floating_caps():
    src = (".subckt c a b\nX0 a g b b sg13_lv_nmos w=1u\n+ l=1u\nR0 g a 10\n"
           "C0 a b 1f\nC1 fl b 2f\n.ends\n")
    out = magic._postprocess_spice(src)
    assert "X0 a g b b sg13_lv_nmos w=1u l=1u pre_layout=0" in out
    assert "C0 a b 1f" in out and "C1" not in out


def test_lvs_netlist_rewrites_rppd_and_flattens(tmp_path):
    src = tmp_path / "x.spice"
    src.write_text(".subckt top a b gnd\nXS a n gnd sub\nMM1 a n b b sg13_lv_nmos w=1u l=1u ng=1 m=1\n"
                   ".ends\n.subckt sub p q vss\nRR1 p q expr_eng( 1 / 2\n+ ) $SUB=vss $[rppd] w=0.5e-6 "
                   "l=3e-6 b=0 m=1\nRR2 q x expr_eng( 1 ) $SUB=vss $[rppd] w=0.5e-6 l=3e-6 b=0 m=1\n.ends\n")
    out = magic.klayout_lvs_netlist(src, tmp_path / "y.spice").read_text()
    assert "RS_R1 a n gnd rppd w=0.5e-6 l=3e-6 m=1" in out
    assert "RS_R2 n S/x gnd rppd w=0.5e-6 l=3e-6 m=1" in out     # internal net of the instance
    assert "XS" not in out and out.count(".subckt") == 1
