# Characterisation corners

import os
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self):
        return f"ixolap_{self.name}"


CORNERS = (
    Corner("typ_1p20V_25C", "tt", 1.20, 25),
    Corner("slow_1p08V_125C", "ss", 1.08, 125),
    Corner("fast_1p32V_m40C", "ff", 1.32, -40),
)
TYPICAL = CORNERS[0]


def by_name(name):
    for corner in CORNERS:
        if corner.name == name:
            return corner
    raise KeyError(f"no corner {name}; the corners are {', '.join(corner.name for corner in CORNERS)}")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise RuntimeError(f"{path} is no folder")
    return path


def model_lines(corner):
    return [f".lib {kit_root()}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}"]


def spiceinit_lines():
    return ["set num_threads=1", "set ngbehavior=hsa", f"osdi '{kit_root()}/libs.tech/ngspice/osdi/psp103.osdi'"]
