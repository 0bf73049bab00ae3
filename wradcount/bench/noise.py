"""ENC at DIN in both ranges from the noise spectrum and the transient gain per electron, with the low range's largest devices."""

import math

from wradcount import enc, post, waveform

HIT_TIME = 2e-6
RESET = "onoise.m.xch.xrst."

# Files, hit in electrons, and the figures for the ENC, the reset's share and the gain
RANGES = {
    "low": ("noise.txt", "noise_devices.txt", "pulse.txt", 500, ("enc_low_e", "enc_reset_e", "gain_din_uv_per_e")),
    "high": ("noise_high.txt", "noise_high_devices.txt", "pulse_high.txt", 2000,
             ("enc_high_e", "enc_reset_high_e", "gain_din_high_uv_per_e")),
}

folder = post.signoff_dir()
for name, (spectrum_file, devices_file, pulse_file, charge, figures) in RANGES.items():
    spectrum = waveform.read_wrdata(folder / spectrum_file)
    devices = waveform.read_wrdata(folder / devices_file)
    pulse = waveform.read_wrdata(folder / pulse_file)
    gain = enc.pulse_gain(pulse.scale, pulse.lookup("v(xch.din)"), HIT_TIME, charge)
    frequency = spectrum.scale
    total = enc.enc_electrons(enc.noise_rms(frequency, spectrum.lookup("onoise_spectrum")), gain)
    reset = enc.group_enc(frequency, [spectrum.lookup("reset_density")], gain)

    # The deck names the reset's devices one by one, so a device added to wrc_reset must not go missing
    every_device = enc.group_enc(devices.scale, list(enc.device_contributions(devices, RESET).values()), gain)
    if not math.isclose(reset, every_device, rel_tol=1e-3):
        raise SystemExit(f"{name} range: the deck's reset group gives {reset:.4g} e-, "
                         f"every device of wrc_reset {every_device:.4g} e-")

    for figure, value in zip(figures, (total, reset, gain * 1e6)):
        post.print_figure(figure, value)

    # Five largest devices, low range
    if name == "low":
        for label, electrons in enc.largest_contributions(devices.scale, devices, gain, 5):
            post.print_figure(f"enc_of_{label}_e", electrons)
