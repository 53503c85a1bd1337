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

# Edge timing takes a tight truncation error. A session switches integration methods between its trials, so each
# names its own.
FINE = "method=gear trtol=1"
COARSE = "method=gear trtol=7"
GMINS = (None, 1e-15)

# An operating point that meets a singular matrix and then finishes by gmin or source stepping has recovered,
# though earlier stepping methods may have failed on the way
RECOVERED = re.compile(r"singular matrix[^\n]*\n(?:\s*\n|\s*Note: Starting [\w ]*stepping\s*\n|\s*Warning: [\w ]*stepping failed\s*\n)*"
                       r"\s*Note: [\w ]*stepping completed", re.I)
FAILURE = re.compile(r"^\s*error|timestep too small|singular matrix|no such vector|simulation\(s\) aborted|"
                     r"could not find|unknown subckt|cannot open|not found", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def failure(text):
    """The first line of an ngspice log that shows a failed run, or None."""
    return FAILURE.search(RECOVERED.sub("operating point recovered", text))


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
        self.count, self.analyses, self.processor, self.lock = 0, 0, 0.0, threading.Lock()
        if not self.netlist.is_file():
            raise SimulationError(f"netlist {self.netlist} is missing")
        if not shutil.which("ngspice"):
            raise SimulationError("ngspice is not on PATH")

    def deck(self, title, body, control, options=FINE, netlist=None):
        lines = [*self.circuit(title, body, options, netlist),
                 ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10", *control, "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def circuit(self, title, body, options=FINE, netlist=None):
        return [f"* {title}", *corners.model_lines(self.corner), f'.include "{Path(netlist).resolve() if netlist else self.netlist}"', f"{OPTIONS} {options}", *body]

    def transient(self, name, body, probes, stop, maxstep, after=(), options=FINE, netlist=None):
        stop = float(f"{stop:.9g}")
        control = [f"tran {TSTEP:g} {stop:.9g} 0 {maxstep:.9g}", f"wrdata waves.txt {' '.join(probes)}", *after]
        waves = self._run(name, body, control, ["time", *probes], options, netlist)
        if waves.time[-1] < stop * (1 - 1e-9):
            raise SimulationError(f"{self.folder / name}: the run stopped at {waves.time[-1]:.4g} s of {stop:.4g} s")
        return waves

    def operating_point(self, name, body, probes, netlist=None):
        control = ["op", f"wrdata waves.txt {' '.join(probes)}"]
        return self._run(name, body, control, ["index", *probes], netlist=netlist)

    def operating_points(self, name, body, probes, netlist=None, gmins=GMINS):
        """One operating point for each gmin (None keeps ngspice's own), with every node voltage: [(Waves, nodes text)]."""
        control = []
        for k, gmin in enumerate(gmins):
            control += ([] if gmin is None else [f"option gmin={gmin:g}"]) + ["op", f"wrdata op{k}.txt {' '.join(probes)}", f"wrnodev nodes{k}.txt"]
        outputs = [(f"op{k}.txt", ["index", *probes]) for k in range(len(gmins))]
        waves = self._run(name, body, control, outputs=outputs, netlist=netlist)
        found = []
        for k, wave in enumerate(waves):
            path = self.folder / name / f"nodes{k}.txt"
            if not path.is_file():
                raise SimulationError(f"{path} was not written")
            found.append((wave, path.read_text()))
        return found

    def _run(self, name, body, control, names=None, options=FINE, netlist=None, outputs=None):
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
        self.charge(seconds, analyses=1)
        text = (folder / "ngspice.log").read_text(errors="replace")
        if process.returncode != 0 or failure(text):
            found = failure(text)
            raise SimulationError(f"ngspice failed in {folder}: " + (found.group(0).strip() if found else f"exit {process.returncode}"))
        if outputs is None:
            return read_waves(folder / "waves.txt", names)
        return [read_waves(folder / file, columns) for file, columns in outputs]

    def session(self, name, body, options=FINE):
        """An ngspice process in pipe mode that keeps the circuit of body for many transients."""
        return Session(self, name, body, options)

    def charge(self, seconds, runs=1, analyses=0):
        with self.lock:
            self.count += runs
            self.processor += seconds
            self.analyses += analyses

    def map(self, function, items):
        items = list(items)
        if self.jobs == 1 or len(items) < 2:
            return [function(item) for item in items]
        with ThreadPoolExecutor(self.jobs) as pool:
            return list(pool.map(function, items))


class Pipe:
    """One ngspice process in pipe mode on a deck in its own folder, fed commands up to an echoed mark."""

    def __init__(self, folder, deck, file="deck.cir"):
        self.folder, self.marks, self.transients, self.seconds = Path(folder), 0, 0, 0.0
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(corners.spiceinit_lines()) + "\n")
        (self.folder / file).write_text(deck)
        self.log = open(self.folder / "ngspice.log", "w")
        environment = os.environ | {"OMP_NUM_THREADS": "1"}
        try:
            self.process = subprocess.Popen(["ngspice", "-p", file], cwd=self.folder, env=environment, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except OSError as error:
            self.log.close()
            raise SimulationError(f"ngspice could not start in {self.folder}: {error}") from None
        self.started()
        try:
            self.send(["set noaskquit", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"])
        except SimulationError:
            self.close(strict=False)
            raise

    def started(self):
        """Accounting once the process runs; none here."""

    def finished(self, seconds):
        """Accounting of the processor seconds of the exited process; none here."""

    def send(self, commands):
        """ngspice's output up to a mark echoed after commands; a fault raises."""
        self.marks += 1
        mark = f"ixolap-mark-{self.marks}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in [*commands, f"echo {mark}"]))
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError(f"ngspice has stopped; see {self.folder / 'ngspice.log'}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            raise SimulationError(f"ngspice ended before {mark}; see {self.folder / 'ngspice.log'}")
        self.log.flush()
        return self.check("".join(lines))

    def check(self, text):
        """text, unless it holds a fault."""
        if found := failure(text):
            raise SimulationError(f"ngspice failed in {self.folder}: {found.group(0).strip()}")
        return text

    def waves(self, commands, analysis, file, probes):
        """Waves of probes written to file after commands and one analysis."""
        self.transients += 1
        path = self.folder / file
        path.unlink(missing_ok=True)
        self.send([*commands, analysis, f"wrdata {file} {' '.join(probes)}", "destroy all"])
        return read_waves(path, ["time", *probes])

    def close(self, strict=True):
        if self.log.closed:
            return
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        _, status, used = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.seconds = used.ru_utime + used.ru_stime
        self.finished(self.seconds)
        if not strict:
            return
        self.check(rest)
        if self.process.returncode != 0:
            raise SimulationError(f"ngspice exited with {self.process.returncode} in {self.folder}; see {self.folder / 'ngspice.log'}")


class Session(Pipe):
    """A characterisation circuit read and expanded once, then altered for each transient.

    Expanding the kit's device subcircuits costs about as much as a short transient of one instance, so a search
    runs each trial alone in a session that stays open from step to step.
    """

    def __init__(self, simulator, name, body, options):
        self.simulator, folder = simulator, simulator.folder / name
        if folder.exists():
            shutil.rmtree(folder)
        lines = simulator.circuit(f"ixolap characterisation, {simulator.corner.name}, {name}", body, options)
        super().__init__(folder, "\n".join([*lines, ".end"]) + "\n")

    def started(self):
        self.simulator.charge(0.0)

    def finished(self, seconds):
        (self.folder / "processor.txt").write_text(f"{seconds:.3f}\n")
        self.simulator.charge(seconds, runs=0)

    def transient(self, commands, probes, stop, maxstep):
        """Waves of one transient after commands (alter lines), from time zero to stop."""
        stop = float(f"{stop:.9g}")
        waves = self.waves(commands, f"tran {TSTEP:g} {stop:.9g} 0 {maxstep:.9g}", "waves.txt", probes)
        self.simulator.charge(0.0, runs=0, analyses=1)
        if waves.time[-1] < stop * (1 - 1e-9):
            raise SimulationError(f"{self.folder}: transient {self.transients} stopped at {waves.time[-1]:.4g} s of {stop:.4g} s")
        return waves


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
