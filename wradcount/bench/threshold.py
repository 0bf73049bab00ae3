"""Threshold in electrons from the bisection of the threshold deck, and the pulses of hits just above it."""

import re

from wradcount import post, pulses, waveform
from wradcount.threshold import threshold_from_bisection

LINE = re.compile(r"^bisect (\S+) ([01])$")
NEAR_WINDOWS = {"1p1": (0.3e-6, 2.8e-6), "1p3": (2.8e-6, 5.3e-6)}

folder = post.signoff_dir()
record = []
for line in (folder / "run.log").read_text().splitlines():
    match = LINE.match(line.strip())
    if match:
        record.append((float(match[1]), match[2] == "1"))
if len(record) != 10:
    raise SystemExit(f"expected 10 bisection steps in run.log, found {len(record)}")
post.print_figure("threshold_e", threshold_from_bisection(record))

# One pulse for each hit at 1.1 and 1.3 times the threshold
near = waveform.read_wrdata(folder / "near.txt")
supply = post.supply_volts()
found = pulses.logic_pulses(near.scale, near.lookup("dbuf"), 0.3 * supply, 0.7 * supply)
counts = [pulses.count_pulses(found, *window) for window in NEAR_WINDOWS.values()]
for name, count in zip(NEAR_WINDOWS, counts):
    post.print_figure(f"pulses_{name}", count)
post.print_figure("pulses_near_max", max(counts))
post.print_figure("pulses_near_min", min(counts))
