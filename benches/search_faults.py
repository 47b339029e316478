"""Figures of a search_op run: the log lines that would void a run of the Python benches."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from aqc24.ngspice import FAULT  # noqa: E402

log = (pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
operating_points = log.count("Doing analysis at TEMP")
if operating_points != 16:
    sys.exit(f"search_faults: the deck ran {operating_points} operating points, not 16")
print(f"op_faults = {len(FAULT.findall(log))}")
print(f"gmin_stepped = {log.count('Starting dynamic gmin stepping')}")
