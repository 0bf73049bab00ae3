"""Time walk, amplifier rise and discriminator delays at 800 e- and 20 ke-."""

from wradcount import charge, post, pulses, timing, waveform

SMALL_TIME = 2e-6
LARGE_TIME = 12e-6
THRESHOLD_FRACTION = 500 / 800
SMALL_CHARGE = 800 * charge.ELECTRON
STEP_DELAY = 2e-9

folder = post.signoff_dir()
record = waveform.read_wrdata(folder / "walk.txt")
time, dout, aout = record.scale, record.lookup("dbuf"), record.lookup("aout")
half = post.supply_volts() / 2

small = timing.dout_delay(time, dout, SMALL_TIME, half)
large = timing.dout_delay(time, dout, LARGE_TIME, half)
post.print_figure("walk_ns", timing.time_walk(small, large) * 1e9)
post.print_figure("delay_800e_ns", small * 1e9)
post.print_figure("delay_20ke_ns", large * 1e9)

# Amplifier rise of the small hit, and the discriminator's share of its delay
baseline = (SMALL_TIME - 0.3e-6, SMALL_TIME)
rise = pulses.rise_time(time, aout, baseline_window=baseline, peak_window=(SMALL_TIME, SMALL_TIME + 0.2e-6))
post.print_figure("aout_rise_800e_ns", rise * 1e9)
start = aout[(time > baseline[0]) & (time < baseline[1])].mean()
peak = aout[(time > SMALL_TIME) & (time < SMALL_TIME + 0.2e-6)].max()
level = start + THRESHOLD_FRACTION * (peak - start)
disc = timing.discriminator_delay(time, aout, dout, level, half, start=SMALL_TIME)
post.print_figure("disc_delay_800e_ns", disc * 1e9)

# The large hit crosses the same level at AOUT, so its discriminator delay is comparable
large_disc = timing.discriminator_delay(time, aout, dout, level, half, start=LARGE_TIME)
post.print_figure("disc_delay_20ke_ns", large_disc * 1e9)

# Capacitance that the small hit sees on IN during the rise
c_in = charge.step_capacitance(time, record.lookup("in"), SMALL_TIME, SMALL_CHARGE, STEP_DELAY)
post.print_figure("c_in_ff", c_in * 1e15)
