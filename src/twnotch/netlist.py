"""xschem netlisting with the kit's xschemrc, into build/netlist/<block>/."""
from __future__ import annotations

import fcntl
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import env


class NetlistError(RuntimeError):
    pass


def xschemrc() -> Path:
    rc = env.pdk_root() / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise env.SetupError(f"the kit's xschemrc is missing: {rc}")
    return rc


def xschem_netlist(sch: Path | str, *, lvs: bool = False, out_dir: Path | None = None) -> Path:
    """Netlist a schematic (as a subcircuit when it has a symbol's pins, top level otherwise).
    lvs=True sets xschem's lvs_netlist so devices carry M/C/R/L prefixes for KLayout LVS."""
    sch = Path(sch).resolve()
    if not sch.is_file():
        raise NetlistError(f"schematic {sch} does not exist")
    block = sch.parent.name if sch.parent.name != "tb" else sch.parent.parent.name
    out_dir = out_dir or env.BUILD / "netlist" / block / ("lvs" if lvs else "sim")
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{sch.stem}.spice"
    # netlist into a private folder, then rename: parallel jobs netlisting one schematic must
    # never read each other's half-written file
    tmp = Path(tempfile.mkdtemp(prefix=f".{sch.stem}-", dir=out_dir))
    # xschem 3.4 reads top_is_subckt (top_subckt alone leaves **.subckt commented out)
    tcl = "set top_is_subckt 1" + ("; set lvs_netlist 1" if lvs else "")
    cmd = [env.tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc()),
           "-o", str(tmp), "-N", out.name, "--tcl", tcl, str(sch)]
    try:
        # one xschem at a time: on a machine where ~/.xschem does not exist yet, concurrent first runs race
        # to create it and one exits 1 silently (measured: 2 of 80 runs of 4 at once on a fresh HOME)
        with open(env.BUILD / ".xschem.lock", "a") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            p = subprocess.run(cmd, env=env.child_env(), capture_output=True, text=True, timeout=120,
                               cwd=sch.parent)
        made = tmp / out.name
        text = made.read_text() if made.is_file() else ""
        if text.strip():
            os.replace(made, out)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    if p.returncode != 0 or not text.strip():
        raise NetlistError(f"xschem failed on {sch} (exit {p.returncode}):\n{p.stdout[-1500:]}\n{p.stderr[-1500:]}")
    bad = [l for l in (p.stdout + p.stderr).splitlines() if "error" in l.lower() or "not found" in l.lower()]
    if bad:
        raise NetlistError(f"xschem reported problems on {sch}:\n" + "\n".join(bad[:10]))
    return out
