# Signoff command benches

import os
import sys
from pathlib import Path
from time import process_time


def run(name, work, errors):
    """Exit status of one command bench, whose work(folder, header, netlist, vdd) returns its figure lines.

    Missing SIGNOFF_ variables give 2, and a missing file or any of errors gives 1, each with a message and no
    figure.
    """
    try:
        folder, header, netlist = (Path(os.environ[key]) for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"{name}: signoff's SIGNOFF_DIR, _HEADER, _NETLIST and _VDD are needed ({error})", file=sys.stderr)
        return 2
    began = process_time()
    try:
        for path in (header, netlist):
            if not path.is_file():
                raise FileNotFoundError(f"{path} is missing")
        lines = work(folder, header, netlist, vdd)
    except (*errors, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(f"{name}: {process_time() - began:.1f} s of processor time in Python")
    print("\n".join(lines))
    return 0
