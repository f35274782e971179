"""Tool and kit discovery: every missing piece is named early and clearly."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

PDK_NAME = "ihp-sg13g2"
REPO = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("TWNOTCH_BUILD", REPO / "build"))
TOOLS = ("ngspice", "xschem", "magic", "klayout")


class SetupError(RuntimeError):
    """The machine lacks something the flow needs; the message names it."""


def pdk_root() -> Path:
    """The kit's folder, $PDK_ROOT/ihp-sg13g2, checked down to the ngspice models."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2 "
                         "(e.g. export PDK_ROOT=/opt/pdk)")
    kit = Path(root) / PDK_NAME
    if not kit.is_dir():
        raise SetupError(f"PDK_ROOT={root} has no {PDK_NAME} folder ({kit} is missing)")
    init = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SetupError(f"the kit at {kit} lacks its ngspice set-up file {init}")
    return kit


def child_env() -> dict:
    """Environment for every child process: PDK is always ihp-sg13g2, whatever the shell says."""
    env = dict(os.environ)
    env["PDK"] = PDK_NAME
    env["PDK_ROOT"] = str(pdk_root().parent)
    # ngspice is built with OpenMP and otherwise spins one thread per core in every process: with the
    # process pools already filling the cores, that oversubscribes them (on 2 cores a start-up transient
    # ran past its 900 s timeout). One thread per simulation; the pools give the parallelism.
    env.setdefault("OMP_NUM_THREADS", "1")
    return env


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise SetupError(f"'{name}' is not on PATH ({os.environ.get('PATH', '')!r}); "
                         f"install it or add its folder to PATH")
    return path


def preflight(tools=TOOLS) -> dict:
    """Check the kit and every tool; return what was found. Raises SetupError on the first gap."""
    found = {"PDK_ROOT": str(pdk_root().parent)}
    for t in tools:
        found[t] = tool(t)
    os.environ["PDK"] = PDK_NAME
    return found
