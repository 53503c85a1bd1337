# ngspice runs, one folder and one thread each

import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import corners

TSTEP = 1e-12
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-13"

# Edge timing takes a tight truncation error; a pass or fail verdict does not.
FINE = "trtol=1"
COARSE = "trtol=7"
FAILURE = re.compile(r"^\s*error|timestep too small|singular matrix|no such vector|simulation\(s\) aborted|"
                     r"could not find|unknown subckt|cannot open|not found", re.I | re.M)


class SimulationError(RuntimeError):
    pass


@dataclass
class Waves:
    names: list
    data: np.ndarray

    def __getitem__(self, name):
        try:
            return self.data[self.names.index(name.lower())]
        except ValueError:
            raise SimulationError(f"no vector {name} among {len(self.names)} saved") from None

    @property
    def time(self):
        return self["time"]


class Simulator:
    def __init__(self, folder, corner, netlist, jobs=1):
        self.folder, self.corner, self.netlist = Path(folder), corner, Path(netlist).resolve()
        self.jobs = max(1, int(jobs))
        self.count, self.processor, self.lock = 0, 0.0, threading.Lock()
        if not self.netlist.is_file():
            raise SimulationError(f"netlist {self.netlist} is missing")
        if not shutil.which("ngspice"):
            raise SimulationError("ngspice is not on PATH")

    def deck(self, title, body, control, options=FINE, netlist=None):
        lines = [f"* {title}", *corners.model_lines(self.corner), f'.include "{Path(netlist).resolve() if netlist else self.netlist}"', f"{OPTIONS} {options}", *body,
                 ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10", *control, "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def transient(self, name, body, probes, stop, maxstep, after=(), options=FINE):
        stop = float(f"{stop:.9g}")
        control = [f"tran {TSTEP:g} {stop:.9g} 0 {maxstep:.9g}", f"wrdata waves.txt {' '.join(probes)}", *after]
        waves = self._run(name, body, control, ["time", *probes], options)
        if waves.time[-1] < stop * (1 - 1e-9):
            raise SimulationError(f"{self.folder / name}: the run stopped at {waves.time[-1]:.4g} s of {stop:.4g} s")
        return waves

    def operating_point(self, name, body, probes, netlist=None):
        control = ["op", f"wrdata waves.txt {' '.join(probes)}"]
        return self._run(name, body, control, ["index", *probes], netlist=netlist)

    def _run(self, name, body, control, names, options=FINE, netlist=None):
        folder = self.folder / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text("\n".join(corners.spiceinit_lines()) + "\n")
        (folder / "deck.cir").write_text(self.deck(f"ixolap characterisation, {self.corner.name}, {name}", body, control, options, netlist))
        environment = os.environ | {"OMP_NUM_THREADS": "1"}
        with open(folder / "ngspice.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
            _, status, used = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        seconds = used.ru_utime + used.ru_stime
        (folder / "processor.txt").write_text(f"{seconds:.3f}\n")
        with self.lock:
            self.count += 1
            self.processor += seconds
        text = (folder / "ngspice.log").read_text(errors="replace")
        if process.returncode != 0 or FAILURE.search(text):
            found = FAILURE.search(text)
            raise SimulationError(f"ngspice failed in {folder}: " + (found.group(0).strip() if found else f"exit {process.returncode}"))
        return read_waves(folder / "waves.txt", names)

    def map(self, function, items):
        items = list(items)
        if self.jobs == 1 or len(items) < 2:
            return [function(item) for item in items]
        with ThreadPoolExecutor(self.jobs) as pool:
            return list(pool.map(function, items))


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.lower())
    if not found:
        return None
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(found[1]) * scale.get(found[2], 1.0)


def solvable(netlist, folder, ohms):
    """A copy of the netlist with no resistor under ohms and no # in a node name, or the netlist itself if it needs neither.

    Extracted resistors of micro-ohms stall ngspice and swamp leakage with rounding, and wrnodev leaves out
    the nodes that Magic names with a #.
    """
    netlist = Path(netlist).resolve()
    text = netlist.read_text(errors="replace")
    small = lambda value: (number := spice_number(value)) is not None and number < ohms
    raised = re.sub(r"(?im)^(r\S*\s+\S+\s+\S+\s+)(\S+)", lambda match: f"{match[1]}{ohms:g}" if small(match[2]) else match[0], text)
    raised = raised.replace("#", "_h")
    if raised == text:
        return netlist
    if re.search(r"(?im)^\.(inc|lib)", text):
        raise SimulationError(f"{netlist} includes other files, so a copy with its small resistors raised cannot be made")
    path = Path(folder) / f"{netlist.stem}.{ohms:g}ohm.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(raised)
    return path.resolve()


def read_waves(path, names):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    rows = path.read_text().splitlines()
    if len(rows) < 2:
        raise SimulationError(f"{path} holds no data")
    try:
        data = np.array([[float(word) for word in row.split()] for row in rows[1:]]).T
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[0] != len(names) or not np.isfinite(data).all():
        raise SimulationError(f"{path} has {data.shape[0] if data.ndim == 2 else 0} columns for {len(names)} vectors, or a value that is not finite")
    return Waves([name.lower() for name in names], data)
