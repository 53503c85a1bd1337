# Magic device generation

import os
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .geometry import on_grid

GENERATORS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
GATE_CONTACTS = ("top", "bottom", "none")

_TCL_HELPER = """\
proc ixo_device {generator out args} {
    set parameters [dict merge [sg13g2::${generator}_defaults] $args]
    set parameters [sg13g2::${generator}_check $parameters]
    set made [magic::gencell_makecell sg13g2::$generator {*}$parameters]
    load $made
    cellname rename $made $out
    gds write $out.gds
    puts "ixo_device wrote $out"
}
"""


def _size_text(value):
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


@dataclass(frozen=True)
class DeviceKey:
    kind: str
    w: float
    l: float
    nf: int = 1
    contact: str = "top"

    def __post_init__(self):
        if self.kind not in GENERATORS:
            raise ValueError(f"device kind must be one of {sorted(GENERATORS)}, not {self.kind!r}")
        if self.contact not in GATE_CONTACTS:
            raise ValueError(f"gate contact must be one of {GATE_CONTACTS}, not {self.contact!r}")
        for name in ("w", "l"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or value <= 0 or not on_grid(value):
                raise ValueError(f"{name} must be a positive multiple of 5 nm, not {value!r}")
        if not isinstance(self.nf, int) or self.nf < 1:
            raise ValueError(f"nf must be a positive integer, not {self.nf!r}")

    @property
    def name(self):
        return f"ixo_{self.kind}_w{_size_text(self.w)}_l{_size_text(self.l)}_nf{self.nf}_{self.contact}"

    def parameters(self):
        return {
            "w": self.w, "l": self.l, "nf": self.nf, "m": 1,
            "topc": int(self.contact == "top"), "botc": int(self.contact == "bottom"),
            "viasrc": 0, "viadrn": 0, "viagate": 0,
            "guard": 0, "doports": 0,
        }


def device_folder():
    return Path(os.environ.get("IXO_BUILD", Path(__file__).resolve().parents[2] / "build")) / "devices"


def device_path(key):
    return device_folder() / f"{key.name}.gds"


def _tcl_value(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def generate(keys, log=print):
    # Write every missing device in one Magic run and return their paths.
    keys = list(dict.fromkeys(keys))
    missing = [key for key in keys if not device_path(key).exists()]
    if missing:
        folder = device_folder()
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(dir=folder, prefix="magic_") as scratch:
            lines = [_TCL_HELPER]
            for key in missing:
                arguments = " ".join(f"{k} {_tcl_value(v)}" for k, v in key.parameters().items())
                lines.append(f"ixo_device {GENERATORS[key.kind]} {key.name} {arguments}")
            lines.append("quit -noprompt")
            script = Path(scratch) / "devices.tcl"
            script.write_text("\n".join(lines) + "\n")
            log(f"magic: generating {len(missing)} device(s)")
            with script.open() as commands:
                run = subprocess.run(
                    ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.MAGICRC)],
                    stdin=commands, cwd=scratch, capture_output=True, text=True, timeout=300)
            (folder / "magic.log").write_text(run.stdout + run.stderr)
            for key in missing:
                made = Path(scratch) / f"{key.name}.gds"
                if not made.exists():
                    raise RuntimeError(f"magic did not write {key.name}; see {folder / 'magic.log'}")
                # Rename into place so that a parallel build never reads half a file.
                os.replace(made, device_path(key))
    return {key: device_path(key) for key in keys}
