"""Common-centroid placement of the matched devices, read back from the layout (issue 9).

The layout is rebuilt by its Magic script; the kit's KLayout LVS then says which drawn finger
belongs to which schematic device (each combined layout device keeps its fingers' positions).
The fingers themselves are taken from the GDS (GatPoly over Activ), the dummies too (GatPoly
stripes with no Activ under them).  For each matched pair the test checks, along the row:
equal finger counts, equal centroids, a mirror-symmetric order (ABBA..., the 1-D common
centroid), dummies at both ends of the strip, and that the order is the one the script wrote
in build/layout/<block>/<cell>_fingers.txt.
"""
from __future__ import annotations

import pytest

kdb = pytest.importorskip("klayout.db")

from twnotch import magic, signoff  # noqa: E402

# (cell, pair A, pair B) -- schematic device names as KLayout reports them (element letter off)
PAIRS = {
    "ota": [("ota", "M1", "M2"), ("ota", "MP1", "MP2"), ("ota", "MN1", "MN2"),
            ("ota", "MPC1", "MPC2"), ("ota", "MNC1", "MNC2"),
            ("ota", "MPB", "MP3"),                    # bias mirror of the folding sources
            ("replica_loop", "MR1", "MR2"), ("replica_loop", "MR1C", "MR2C")],
    # both input pairs, the first-stage mirror load, and the two folding mirrors (each mirror and
    # each side: A C B D D B C A)
    "opamp": [("opamp", "M1", "M2"), ("opamp", "M9", "M10"), ("opamp", "M3", "M4"),
              ("opamp", "MPA", "MPB"), ("opamp", "MPC", "MPD"), ("opamp", "MPA", "MPC"),
              ("opamp", "MPB", "MPD")],
}
# devices whose centroids must coincide though finger counts differ (tail x2 around the diode)
CENTRED = {"ota": [("ota", "MT", "MB0")], "opamp": [("opamp", "M5", "M8")]}
# mirrors whose two sides may have different finger counts (the replica loop's reference mirror
# follows the schematic's ratio; LVS checks the sizes)
RATIOED = {("replica_loop", "MR1", "MR2"), ("replica_loop", "MR1C", "MR2C")}
TOL = 0.005     # um
GAP = 1.5       # um: largest channel-to-channel gap inside one stack


def is_common_centroid(seq: str) -> bool:
    """1-D common centroid of the two devices 'A' and 'B' in a row of fingers ('.' = another
    device): the order reads the same from both ends and both have fingers (a ratioed mirror, e.g.
    1:2, too: BABBAB BABBAB)."""
    return "A" in seq and "B" in seq and seq == seq[::-1]


def test_checker_rejects_non_centroid_orders():
    assert is_common_centroid("ABBA")
    assert is_common_centroid("ABBAABBA")
    assert is_common_centroid("AB....BA")
    assert is_common_centroid("BABBABBABBAB")   # 1:2 mirror
    assert not is_common_centroid("ABBBBB")
    assert not is_common_centroid("AABB")
    assert not is_common_centroid("ABAB")       # interleaved but centroids one pitch apart
    assert not is_common_centroid("ABBAAB")
    assert not is_common_centroid("AAAA")


def _region(ly, cell, l, d=0):
    li = ly.find_layer(l, d)
    return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))


class Layout:
    def __init__(self, gds, lvsdb):
        ly = kdb.Layout()
        ly.read(str(gds))
        top = ly.top_cell()
        dbu = ly.dbu
        act, poly = _region(ly, top, 1), _region(ly, top, 5)
        poly.merge()
        self.channels = []           # (x0, x1, y0, y1) in um
        for p in (poly & act).each():
            b = p.bbox()
            self.channels.append((b.left * dbu, b.right * dbu, b.bottom * dbu, b.top * dbu))
        self.dummies = []
        for p in poly.each():
            if kdb.Region(p).interacting(act).is_empty():
                b = p.bbox()
                self.dummies.append((b.left * dbu, b.right * dbu, b.bottom * dbu, b.top * dbu))
        # schematic device of every channel, from the LVS cross-reference
        lvs = kdb.LayoutVsSchematic()
        lvs.read(str(lvsdb))
        xref = lvs.xref()
        self.owner = {}
        for cp in xref.each_circuit_pair():
            for dp in xref.each_device_pair(cp):
                a, b = dp.first(), dp.second()
                if a is None or b is None or "mos" not in a.device_class().name.lower():
                    continue
                pts = [a.trans.disp]
                pts += [(a.trans * r.trans).disp for r in a.each_combined_abstract()]
                for pt in pts:
                    self.owner[self._channel_at(pt.x, pt.y)] = b.name.upper()

    def _channel_at(self, x, y):
        hits = [c for c in self.channels if c[0] - 0.3 <= x <= c[1] + 0.3 and c[2] - 0.3 <= y <= c[3] + 0.3]
        assert len(hits) == 1, f"LVS device position ({x:.3f}, {y:.3f}) matches {len(hits)} channels"
        return hits[0]

    def fingers(self, name):
        return sorted(c for c, o in self.owner.items() if o == name)


def _read_back(block):
    """Build `block`, LVS each cell, and read the fingers back: {cell: Layout}."""
    b = magic.build(block)
    nets = {c: p for c, p in b["netlists"].items()}
    out = {}
    for cell, _ in magic.block(block).cells:
        gds = magic.out_dir(block) / f"{cell}.gds"
        r = signoff.lvs(gds, cell, nets[cell])
        assert r["match"], f"{block}/{cell}: LVS {r['outcome']}"
        out[cell] = Layout(gds, r["report"])
    return out


@pytest.fixture(scope="module", params=sorted(PAIRS))
def built(request):
    block = request.param
    return block, _read_back(block)


def _script_order(block, cell):
    """Finger order the layout script recorded: {stack label: [(device, x), ...]}."""
    rows = {}
    for ln in (magic.out_dir(block) / f"{cell}_fingers.txt").read_text().splitlines():
        label, devs, xs, _, _ = ln.split("|")
        rows[label] = list(zip(devs.split(","), map(float, xs.split(","))))
    return rows


def test_pairs_common_centroid(built):
    block, lays = built
    for cell, a, b in PAIRS[block]:
        check_pair(block, lays[cell], cell, a, b)


def test_planted_fault_aabb_mirror_fails(tmp_path, monkeypatch):
    """Planted fault: the op-amp's mirror load drawn AABB (the real script with that one change,
    built in its own folder) -> LVS still matches, the common-centroid check fails."""
    src = (magic.env.REPO / magic.block("opamp").script).read_text()
    bad = src.replace("{nload  {D MM3 MM4 MM4 MM3 D}}", "{nload  {D MM3 MM3 MM4 MM4 D}}")
    assert bad != src, "the op-amp script no longer has the ABBA mirror row this fault edits"
    script = tmp_path / "opamp_aabb.tcl"
    script.write_text(bad)
    name = "opamp_fault_aabb"
    monkeypatch.setitem(magic.BLOCKS, name, magic.Block(name, magic.block("opamp").cells, str(script)))
    lays = _read_back(name)
    check_pair(name, lays["opamp"], "opamp", "M1", "M2")          # the untouched pair still passes
    with pytest.raises(AssertionError, match="M3"):
        check_pair(name, lays["opamp"], "opamp", "M3", "M4")


def check_pair(block, lay, cell, a, b):
    """Assert that devices a and b of `cell` are drawn common-centroid with dummies at the stack ends,
    in the order the script recorded."""
    fa, fb = lay.fingers(a), lay.fingers(b)
    assert fa and fb, f"{cell}: no fingers found for {a} / {b}"
    if (cell, a, b) not in RATIOED:
        assert len(fa) == len(fb), f"{cell}: {a} has {len(fa)} fingers, {b} {len(fb)}"
    rows = {(round(c[2], 3), round(c[3], 3)) for c in fa + fb}
    assert len(rows) == 1, f"{cell}: {a}/{b} fingers are not in one row: {rows}"
    ca = sum((c[0] + c[1]) / 2 for c in fa) / len(fa)
    cb = sum((c[0] + c[1]) / 2 for c in fb) / len(fb)
    assert abs(ca - cb) < TOL, f"{cell}: centroid {a} {ca:.3f} um != {b} {cb:.3f} um"
    # order along the row over the span of the pair (other devices' fingers as '.')
    x0, x1 = min(c[0] for c in fa + fb), max(c[1] for c in fa + fb)
    y0, y1 = rows.pop()
    span = sorted(c for c in lay.channels if c[0] >= x0 - 1e-6 and c[1] <= x1 + 1e-6
                  and abs(c[2] - y0) < 1e-3)
    seq = "".join("A" if c in fa else "B" if c in fb else "." for c in span)
    assert is_common_centroid(seq), f"{cell}: {a}/{b} order {seq} is not common-centroid"
    # dummies: a poly-only stripe of the same length right beyond each end of the strip
    strip = sorted(c for c in lay.channels if abs(c[2] - y0) < 1e-3 and abs(c[3] - y1) < 1e-3)
    i0, i1 = strip.index(span[0]), strip.index(span[-1])
    # same stack: neighbouring channels 0.42 um apart, 1.34 um across a diffusion break; a
    # dummy (>= 0.13 um poly plus spacing) or another stack lies further
    while i0 > 0 and strip[i0][0] - strip[i0 - 1][1] < GAP:
        i0 -= 1
    while i1 < len(strip) - 1 and strip[i1 + 1][0] - strip[i1][1] < GAP:
        i1 += 1
    left, right = strip[i0], strip[i1]
    lg = span[0][1] - span[0][0]
    for end, side in ((left, "left"), (right, "right")):
        near = [d for d in lay.dummies if abs((d[1] - d[0]) - lg) < TOL and d[2] < y0 and d[3] > y1
                and (0 < end[0] - d[1] < 1.0 if side == "left" else 0 < d[0] - end[1] < 1.0)]
        assert near, f"{cell}: no dummy finger at the {side} end of the {a}/{b} strip"
    # the script's recorded order is what is drawn
    script = _script_order(block, cell)
    want = {f"M{a}": "A", f"M{b}": "B"}
    found = False
    for label, fl in script.items():
        fl = [(n.upper(), x) for n, x in fl]
        names = [n for n, _ in fl]
        if f"M{a}" in names and f"M{b}" in names:
            found = True
            drawn = {round((c[0] + c[1]) / 2, 3): ("A" if c in fa else "B") for c in fa + fb}
            for n, x in fl:
                if n in want:
                    assert drawn.get(round(x, 3)) == want[n], \
                        f"{cell}/{label}: script put {n} at x={x}, the layout has {drawn.get(round(x, 3))}"
    assert found, f"{cell}: the script recorded no stack with {a} and {b}"


def test_mirror_centred(built):
    block, lays = built
    for cell, a, b in CENTRED.get(block, []):
        lay = lays[cell]
        fa, fb = lay.fingers(a), lay.fingers(b)
        assert fa and fb
        ca = sum((c[0] + c[1]) / 2 for c in fa) / len(fa)
        cb = sum((c[0] + c[1]) / 2 for c in fb) / len(fb)
        assert abs(ca - cb) < TOL, f"{cell}: {a} centroid {ca:.3f} um, {b} {cb:.3f} um"
