"""Settling of AOUT and DIN around SETTLE, for sizing the counter's blanking."""

import numpy as np

from wradcount import post, timing, waveform

AOUT_BAND = 5e-3
DIN_BAND = 5e-3

# Events of benches/settle.sp, in seconds: (name, edge, SETTLE falling, next event)
EVENTS = (
    ("powerup", 10e-6, 160e-6, 400e-6),
    ("enable", 1400e-6, 1550e-6, 1800e-6),
    ("range_rise", 1800e-6, 1850e-6, 2100e-6),
    ("range_fall", 2100e-6, 2150e-6, 2400e-6),
)

folder = post.signoff_dir()
record = waveform.read_wrdata(folder / "settle.txt")
time = record.scale
aout = record.lookup("aout")
offset = record.lookup("xch.din") - record.lookup("xch.vref_d")

settle = {}
step = {}
recover = {}
for name, edge, release, following in EVENTS:
    settle[name] = 1e6 * timing.settling_time(time, aout, edge, release - 0.5e-6, AOUT_BAND)
    step[name] = 1e3 * float(np.interp(release + 2e-6, time, offset))
    recover[name] = 1e6 * timing.settling_time(time, offset, release, following - 1e-6, DIN_BAND, target=0.0)
    post.print_figure(f"aout_settle_{name}_us", settle[name])
    post.print_figure(f"din_step_{name}_mv", step[name])
    post.print_figure(f"din_recover_{name}_us", recover[name])

# Worst of the events that share a wait in the counter
post.print_figure("aout_settle_long_us", max(settle["powerup"], settle["enable"]))
post.print_figure("aout_settle_range_us", max(settle["range_rise"], settle["range_fall"]))
post.print_figure("din_step_worst_mv", max(abs(value) for value in step.values()))
post.print_figure("din_recover_worst_us", max(recover.values()))
