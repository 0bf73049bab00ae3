"""DOUT width against charge in both ranges, for the datasheet's ToT curve."""

import csv

from wradcount import post, pulses, waveform

# Hits of benches/tot.sp: (range, charge in electrons, injection in seconds)
HITS = (
    [("low", charge, start * 1e-6) for charge, start in
     ((800, 5), (1500, 17), (2500, 29), (3500, 41), (5000, 53), (6500, 65), (8000, 77))]
    + [("high", charge, start * 1e-6) for charge, start in
       ((4000, 117), (8000, 132), (15000, 147), (20000, 162), (30000, 177), (40000, 192))]
)
WINDOW = 0.5e-6

# The counter ignores DOUT for 800 cycles after the RANGE edge at 92 us, and the switched
# feedback capacitor's charge can fire one pulse there
RANGE_BLANKING = (92e-6, 92e-6 + 800 * 25e-9)

folder = post.signoff_dir()
record = waveform.read_wrdata(folder / "tot.txt")
supply = post.supply_volts()
found = pulses.logic_pulses(record.scale, record.lookup("dbuf"), 0.3 * supply, 0.7 * supply)
blanked = [pulse for pulse in found if RANGE_BLANKING[0] <= pulse[0] < RANGE_BLANKING[1]]
found = [pulse for pulse in found if pulse not in blanked]
post.print_figure("pulses_blanked", len(blanked))
if len(found) != len(HITS):
    raise SystemExit(f"{len(found)} DOUT pulses for {len(HITS)} hits")

with open(folder / "tot.csv", "w", newline="") as table:
    writer = csv.writer(table)
    writer.writerow(["range", "charge_e", "tot_ns"])
    for range_name, charge, start in HITS:
        rise, fall = pulses.pulse_after(found, start, WINDOW)
        width_ns = (fall - rise) * 1e9
        writer.writerow([range_name, charge, f"{width_ns:.3f}"])
        post.print_figure(f"tot_{range_name}_{charge}e_ns", width_ns)
