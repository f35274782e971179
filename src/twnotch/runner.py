"""The one ngspice runner: fresh run folder, the kit's .spiceinit, corner lines, spicelib,
raw files, and loud failures (non-convergence, missing vector, timeout, NaN)."""
from __future__ import annotations

import os
import re
import resource
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import env, results
from .corners import Corner

# ngspice prints these when an analysis fails but still exits 0 in batch mode.
FAIL_PATTERNS = [
    (re.compile(r"no convergence", re.I), "did not converge"),
    (re.compile(r"timestep too small", re.I), "did not converge (timestep too small)"),
    (re.compile(r"iteration limit reached", re.I), "did not converge (iteration limit)"),
    (re.compile(r"simulation\(s\) aborted", re.I), "simulation aborted"),
    (re.compile(r"^\s*error\b.*", re.I | re.M), "ngspice error"),
    (re.compile(r"could not find (?:include|library) file", re.I), "missing include"),
    (re.compile(r"unknown subckt", re.I), "unknown subcircuit"),
]
BENIGN = re.compile(r"error on line .*\.option|Error: unknown parameter pre_layout", re.I)


# ngspice built with OpenMP sets its own thread count from the variable num_threads (default 2 when unset,
# whatever OMP_NUM_THREADS says): two threads per simulator, spin-waiting for each other at every device-load
# barrier. With the pools filling the cores (several simulators per core) the spinning thread burns the CPU
# its partner needs: measured 2026-12-16 on 2 cores with 6 simulators, an lna_osc deck that takes 16 CPU-s
# alone took 60-90 CPU-s for 2 of its 16 states (~30x); with num_threads=1, 16 CPU-s (docs/test-times.md).
# The kit's .spiceinit is copied into each run folder with this line after it.
SINGLE_THREAD = "\n* twnotch (src/twnotch/runner.py): one simulator thread; the process pools give the parallelism\nset num_threads=1\n"


class SimulationError(RuntimeError):
    """A bench failed; the message names the deck, the run folder and the log line."""


@dataclass
class RunResult:
    name: str
    run_dir: Path
    log: str
    seconds: float
    _raws: dict = field(default_factory=dict)

    def raw(self, fname: str) -> dict[str, np.ndarray]:
        """Vectors of a raw file the deck wrote (lower-case names); checks for NaN."""
        if fname not in self._raws:
            self._raws[fname] = read_raw(self.run_dir / fname, self.name)
        return self._raws[fname]

    def vec(self, fname: str, name: str) -> np.ndarray:
        vecs = self.raw(fname)
        key = name.lower()
        if key not in vecs:
            raise SimulationError(f"{self.name}: vector '{name}' missing from {self.run_dir / fname}; "
                                  f"it holds {', '.join(sorted(vecs))}")
        return vecs[key]


def read_raw(path: Path, name: str = "") -> dict[str, np.ndarray]:
    from spicelib import RawRead
    if not path.is_file():
        raise SimulationError(f"{name}: raw file {path} was not written (see {path.parent / 'deck.log'})")
    rr = RawRead(str(path), verbose=False)
    out = {}
    for tr in rr.get_trace_names():
        data = np.asarray(rr.get_trace(tr).get_wave(0))
        if not np.all(np.isfinite(data)):
            raise SimulationError(f"{name}: vector '{tr}' in {path} holds NaN or Inf")
        out[tr.lower()] = data
    return out


def corner_text(corner: Corner, params: dict | None = None, short: bool = True, pads: bool = False) -> str:
    """corner.spice: the kit's corner sections, temperature, supply and control variables
    (with pads=True also what the kit's IO pad cells need)."""
    params = dict(params or {})
    params.setdefault("vdd", corner.vdd)
    lines = [f"* corner {corner.name}: {corner.as_dict()}"] + corner.lib_lines()
    if pads:
        lines += corner.pad_lines()
    lines.append(f".temp {corner.temp}")
    lines += [f".param {k}={v}" for k, v in params.items()]
    lines += [".control", f"set short={int(short)}", f"set corner={corner.name}"]
    lines += [f"set {k}={v}" for k, v in params.items()]
    lines += [".endc", ""]
    return "\n".join(lines)


def _new_run_dir(name: str) -> Path:
    base = env.BUILD / "runs" / name
    base.mkdir(parents=True, exist_ok=True)
    stamp = time.strftime("%Y%m%d-%H%M%S")
    for i in range(1000):
        d = base / f"{stamp}-{os.getpid()}-{i}"
        try:
            d.mkdir()
            return d
        except FileExistsError:
            continue
    raise SimulationError(f"cannot make a run folder under {base}")


def _check_log(log: str, deck: Path, run_dir: Path, name: str):
    for lineno, line in enumerate(log.splitlines(), 1):
        if BENIGN.search(line):
            continue
        for pat, what in FAIL_PATTERNS:
            if pat.search(line):
                raise SimulationError(f"{name}: {what} in bench {deck} -- {run_dir / 'deck.log'}:{lineno}: "
                                      f"{line.strip()}")


def run_deck(bench: Path | str, corner: Corner, *, name: str | None = None, includes=(),
             params: dict | None = None, short: bool = True, timeout: float = 300,
             extra_text: str = "", pads: bool = False) -> RunResult:
    """Run one bench deck at one corner in a fresh folder under build/runs/.

    The generated deck.spice reads: corner.spice, the DUT netlists (`includes`), any extra
    text, then the bench. The bench writes raw files into its working folder (the run folder)."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    bench = Path(bench).resolve()
    if not bench.is_file():
        raise SimulationError(f"bench file {bench} does not exist")
    name = name or f"{bench.parent.parent.name}/{bench.stem}/{corner.name}"
    kit = env.pdk_root()
    run_dir = _new_run_dir(name)
    init = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (run_dir / ".spiceinit").write_text(init + SINGLE_THREAD)
    (run_dir / "corner.spice").write_text(corner_text(corner, params, short, pads))
    deck = [f"* {name}", ".include corner.spice"]
    for inc in includes:
        inc = Path(inc).resolve()
        if not inc.is_file():
            raise SimulationError(f"{name}: netlist {inc} does not exist")
        deck.append(f".include {inc}")
    if extra_text:
        deck.append(extra_text)
    # the closing quit keeps batch mode (-b -r, as spicelib calls it) from running an extra
    # operating point of the whole netlist after the bench's own control section
    deck += [f".include {bench}", ".control", "quit", ".endc", ".end", ""]
    deck_path = run_dir / "deck.spice"
    deck_path.write_text("\n".join(deck))

    env.tool("ngspice")
    timeout = timeout * timeout_scale()
    NGspiceSimulator.set_compatibility_mode(None)
    old_env = dict(os.environ)
    os.environ.update(env.child_env())
    t0 = time.time()
    cpu0 = _child_cpu()
    try:
        rc = NGspiceSimulator.run(deck_path, timeout=timeout, cwd=run_dir,
                                  stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: bench {bench} timed out after {timeout:.0f} s (run folder {run_dir})") from None
    finally:
        os.environ.clear()
        os.environ.update(old_env)
    dt = time.time() - t0
    _log_time(name, bench, run_dir, dt, _child_cpu() - cpu0)
    logf = run_dir / "deck.log"
    log = logf.read_text(errors="replace") if logf.is_file() else ""
    if rc != 0:
        tail = "\n".join(log.splitlines()[-8:])
        raise SimulationError(f"{name}: ngspice exited {rc} on bench {bench} (log {logf}):\n{tail}")
    _check_log(log, bench, run_dir, name)
    return RunResult(name, run_dir, log, dt)


def _child_cpu() -> float:
    """CPU seconds (user + system) of this process's finished children: around one simulator call
    (each process runs its simulators one after another) the difference is that simulator's."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def _log_time(name, bench, run_dir, wall, cpu):
    """Within `make test` (TWNOTCH_RUN set) one line per simulator run to build/times/<run>.tsv:
    where the CPU goes (docs/test-times.md). Appends of one short line from several processes."""
    run = os.environ.get(results.RUN_ENV)
    if not run:
        return
    path = env.BUILD / "times" / f"{run}.tsv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as f:
        f.write(f"{name}\t{bench}\t{run_dir.relative_to(env.BUILD) if run_dir.is_relative_to(env.BUILD) else run_dir}"
                f"\t{wall:.1f}\t{cpu:.1f}\n")


def _call(job):
    fn, args, kwargs = job
    return fn(*args, **kwargs)


def timeout_scale() -> float:
    """Bench timeouts are set for an 8-core machine; with fewer usable cores the same pools share them,
    so a bench's wall time grows. TWNOTCH_TIMEOUT_SCALE overrides (a timeout catches a hung simulator,
    it is not a speed requirement)."""
    v = os.environ.get("TWNOTCH_TIMEOUT_SCALE")
    if v:
        try:
            return max(0.01, float(v))
        except ValueError:
            raise SimulationError(f"TWNOTCH_TIMEOUT_SCALE={v!r} is not a number") from None
    return max(1.0, 8.0 / workers())


def workers() -> int:
    return max(1, len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1))


def parallel(jobs, max_workers: int | None = None):
    """Run independent (fn, args, kwargs) jobs in a process pool sized by the usable cores.
    Returns results in order; the first exception is re-raised."""
    jobs = list(jobs)
    n = min(max_workers or workers(), len(jobs)) or 1
    if n == 1:
        return [_call(j) for j in jobs]
    with ProcessPoolExecutor(max_workers=n) as ex:
        return list(ex.map(_call, jobs))
