"""Pulses and widths of the two hits, with IBIAS from the transistor sink and from the ideal source."""

from wradcount import post, pulses, waveform

HITS = {"800e": (6e-6, 9e-6), "5ke": (9e-6, 12e-6)}

folder = post.signoff_dir()
record = waveform.read_wrdata(folder / "sink.txt")
time = record.scale
supply = post.supply_volts()

for source, node in (("sink", "dbufk"), ("ideal", "dbuf")):
    found = pulses.logic_pulses(time, record.lookup(node), 0.3 * supply, 0.7 * supply)
    for hit, window in HITS.items():
        count = pulses.count_pulses(found, *window)
        post.print_figure(f"pulses_{hit}_{source}", count)

        # A width only where the hit gave its one whole pulse
        complete = [(rise, fall) for rise, fall in found if window[0] <= rise < window[1] and fall is not None]
        if count == 1 and len(complete) == 1:
            rise, fall = complete[0]
            post.print_figure(f"width_{hit}_{source}_ns", (fall - rise) * 1e9)
