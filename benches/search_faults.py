"""Figures of a search_op run: the log lines that would void a run of the Python benches."""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from aqc24.ngspice import FAULT  # noqa: E402

log = (pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
operating_points = log.count("Doing analysis at TEMP")
if operating_points != 16:
    sys.exit(f"search_faults: the deck ran {operating_points} operating points, not 16")
supply = re.search(r"supply current at the last operating point: (\S+) mA", log)
if supply is None:
    sys.exit("search_faults: the deck printed no supply current")
print(f"op_faults = {len(FAULT.findall(log))}")
print(f"isupply_ma = {float(supply.group(1)):.6g}")
print(f"gmin_stepped = {log.count('Starting dynamic gmin stepping')}")
