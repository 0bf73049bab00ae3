"""False hits after power-up, EN low and high and a RANGE change, with the counter driving SETTLE."""

import numpy as np

from wradcount import post, pulses, waveform

READ_TIMES = (140e-6, 300e-6, 340e-6)
RAMP_END = 10e-6

folder = post.signoff_dir()
record = waveform.read_wrdata(folder / "startup.txt")
time = record.scale
hit = record.lookup("hit")
offset = np.abs(record.lookup("xch.din") - record.lookup("xch.vref_d"))

false_hits = sum(int(np.interp(moment, time, hit) > 0.9) for moment in READ_TIMES)
post.print_figure("false_hits", false_hits)
supply = post.supply_volts()
post.print_figure("dout_pulses", len(pulses.logic_pulses(time, record.lookup("dbuf"), 0.3 * supply, 0.7 * supply)))

# SETTLE from the counter through its buffer: one pulse for each event, rail to rail
settle = record.lookup("settle")
after_ramp = time > RAMP_END
post.print_figure("settle_pulses", len(pulses.logic_pulses(time[after_ramp], settle[after_ramp], 0.3 * supply, 0.7 * supply)))
post.print_figure("settle_high_v", float(settle[after_ramp].max()))
post.print_figure("settle_low_v", float(settle[after_ramp].min()))

# DIN against VREF_D at each read, long after its SETTLE pulse
post.print_figure("din_offset_at_read_mv", 1e3 * max(abs(float(np.interp(moment, time, offset))) for moment in READ_TIMES))
