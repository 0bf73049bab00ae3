"""Thresholds in electrons from the bisections of the threshold deck, and the pulses of hits just above them."""

from wradcount import post, pulses, waveform
from wradcount.threshold import bisection_record, threshold_from_bisection

NEAR_WINDOWS = {"1p1": (0.3e-6, 2.8e-6), "1p3": (2.8e-6, 5.3e-6)}

# Bisection label and steps, file of the near hits, and the suffix of the range's figures
RANGES = {"low": ("bisect", 10, "near.txt", ""), "high": ("bisect_high", 8, "near_high.txt", "_high")}

folder = post.signoff_dir()
log = (folder / "run.log").read_text()
supply = post.supply_volts()
for label, steps, near_file, suffix in RANGES.values():
    record = bisection_record(log, label, steps)
    post.print_figure(f"threshold{suffix}_e", threshold_from_bisection(record))

    # One pulse for each hit at 1.1 and 1.3 times the threshold
    near = waveform.read_wrdata(folder / near_file)
    found = pulses.logic_pulses(near.scale, near.lookup("dbuf"), 0.3 * supply, 0.7 * supply)
    counts = [pulses.count_pulses(found, *window) for window in NEAR_WINDOWS.values()]
    for name, count in zip(NEAR_WINDOWS, counts):
        post.print_figure(f"pulses_{name}{suffix}", count)
    post.print_figure(f"pulses_near{suffix}_max", max(counts))
    post.print_figure(f"pulses_near{suffix}_min", min(counts))
