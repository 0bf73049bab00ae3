"""Code and hit flag after the datasheet's single hit."""

from wradcount import post, waveform

folder = post.signoff_dir()
record = waveform.read_wrdata(folder / "waves.txt")
supply = post.supply_volts()
last = {name: float(record.lookup(name)[-1]) for name in ["hit"] + [f"tot{bit}" for bit in range(6)]}
for name, volts in last.items():
    if 0.3 * supply < volts < 0.7 * supply:
        raise SystemExit(f"{name} ends at {volts:.3f} V, between logic levels")
post.print_figure("code", sum((last[f"tot{bit}"] > 0.9) << bit for bit in range(6)))
post.print_figure("hit", int(last["hit"] > 0.9))
