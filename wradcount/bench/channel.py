"""Errors of the whole-channel run against its schedule."""

import sys
from pathlib import Path

from wradcount import post, waveform
from wradcount.channel import judge_channel, read_schedule

CODE_HIGH_VOLTS = 1.8

# A bench on another schedule names it after the command, from the project root
if len(sys.argv) > 2:
    raise SystemExit(f"usage: python3 -m wradcount.bench.channel [SCHEDULE], got {sys.argv[1:]}")
root = Path(__file__).resolve().parents[2]
schedule_path = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("benches/channel_schedule.txt")

folder = post.signoff_dir()
schedule = read_schedule(root / schedule_path)
codes = waveform.read_wrdata(folder / "codes.txt")
bits = [codes.lookup(f"tot{bit}") for bit in range(6)]
errors, readings = judge_channel(schedule, codes.scale, codes.lookup("hit"), bits, CODE_HIGH_VOLTS)

for error in errors:
    print(f"error: {error}")
for reading in readings:
    post.print_figure(f"code_{reading.name}", reading.code)
    post.print_figure(f"hit_{reading.name}", reading.hit)
post.print_figure("errors", len(errors))
