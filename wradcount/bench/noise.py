"""ENC at DIN from the noise spectrum and the transient gain per electron, with its largest devices."""

from wradcount import enc, post, waveform

QREF_ELECTRONS = 500
HIT_TIME = 2e-6

folder = post.signoff_dir()
spectrum = waveform.read_wrdata(folder / "noise.txt")
pulse = waveform.read_wrdata(folder / "pulse.txt")

time = pulse.scale
din = pulse.lookup("v(xch.din)")
baseline = din[(time > HIT_TIME - 0.2e-6) & (time < HIT_TIME)].mean()
peak = din[(time > HIT_TIME) & (time < HIT_TIME + 0.5e-6)].max()
gain = (peak - baseline) / QREF_ELECTRONS

frequency = spectrum.scale
total = enc.enc_electrons(enc.noise_rms(frequency, spectrum.lookup("onoise_spectrum")), gain)
reset = enc.group_enc(frequency, [spectrum.lookup("reset_density")], gain)

post.print_figure("enc_low_e", total)
post.print_figure("enc_reset_e", reset)
post.print_figure("gain_din_uv_per_e", gain * 1e6)

# Five largest devices
devices = waveform.read_wrdata(folder / "noise_devices.txt")
for label, electrons in enc.largest_contributions(devices.scale, devices, gain, 5):
    post.print_figure(f"enc_of_{label}_e", electrons)
