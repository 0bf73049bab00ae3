"""Pulses of the 800 e- hit and of the quiet windows around it."""

from wradcount import post, pulses, waveform

HIT_TIME = 6e-6
HIT_WINDOW = (6e-6, 10e-6)
QUIET_WINDOWS = ((0.5e-6, 6e-6), (10e-6, 16e-6))
KICK_WINDOW = 100e-9

folder = post.signoff_dir()
record = waveform.read_wrdata(folder / "hit.txt")
time, dout = record.scale, record.lookup("dbuf")
supply = post.supply_volts()
found = pulses.logic_pulses(time, dout, 0.3 * supply, 0.7 * supply)

fired = pulses.count_pulses(found, *HIT_WINDOW)
quiet = sum(pulses.count_pulses(found, *window) for window in QUIET_WINDOWS)
post.print_figure("pulses_800e", fired)
post.print_figure("pulses_0e", quiet)

# Width of the hit's pulse, the analog figure beside the counts
widths = [fall - rise for rise, fall in found if HIT_WINDOW[0] <= rise < HIT_WINDOW[1] and fall is not None]
post.print_figure("tot_800e_ns", widths[0] * 1e9 if widths else 0.0)

# Kick-back onto DIN up to 100 ns after the trip. The first stage moves DIN
# some ns before the buffered DOUT crosses, so the search starts at the hit.
trips = [rise for rise, _ in found if HIT_WINDOW[0] <= rise < HIT_WINDOW[1]]
if trips:
    dip = pulses.largest_dip(time, record.lookup("xch.din"), HIT_TIME, trips[0] + KICK_WINDOW)
    post.print_figure("din_dip_mv", dip * 1e3)
