import math

import numpy as np
import pytest

from wradcount.enc import (device_contributions, device_label, enc_electrons, group_enc,
                          largest_contributions, noise_rms, pulse_gain)

FREQUENCY = np.logspace(2, 7, 5 * 20 + 1)


def test_white_noise_rms():
    density = np.full_like(FREQUENCY, 10e-9)
    assert noise_rms(FREQUENCY, density) == pytest.approx(10e-9 * math.sqrt(1e7 - 1e2), rel=1e-2)
    assert noise_rms(FREQUENCY, density, 1e3, 1e5) == pytest.approx(10e-9 * math.sqrt(1e5 - 1e3), rel=1e-2)


def test_band_edges_between_points():
    density = np.full_like(FREQUENCY, 10e-9)
    assert noise_rms(FREQUENCY, density, 150.0, 2.5e6) == pytest.approx(
        10e-9 * math.sqrt(2.5e6 - 150.0), rel=1e-9)


def test_flicker_noise_rms():
    frequency = np.logspace(2, 7, 5 * 50 + 1)
    coefficient = 1e-12
    density = np.sqrt(coefficient / frequency)
    expected = coefficient * math.log(1e6 / 1e3)
    assert noise_rms(frequency, density, 1e3, 1e6) ** 2 == pytest.approx(expected, rel=1e-2)
    assert noise_rms(frequency, density) ** 2 == pytest.approx(coefficient * math.log(1e5), rel=1e-2)


def test_bad_spectra_fail():
    density = np.full_like(FREQUENCY, 10e-9)
    with pytest.raises(ValueError, match="not covered"):
        noise_rms(FREQUENCY, density, 10.0, 1e5)
    with pytest.raises(ValueError, match="not covered"):
        noise_rms(FREQUENCY, density, 1e3, 1e8)
    with pytest.raises(ValueError):
        noise_rms(FREQUENCY, density, 1e5, 1e3)
    with pytest.raises(ValueError, match="NaN"):
        noise_rms(FREQUENCY, np.where(FREQUENCY > 1e4, np.nan, density))
    with pytest.raises(ValueError, match="negative"):
        noise_rms(FREQUENCY, -density)
    with pytest.raises(ValueError, match="does not increase"):
        noise_rms(FREQUENCY[::-1], density)
    with pytest.raises(ValueError):
        noise_rms(FREQUENCY, density[:-1])


def test_enc_divides_by_gain():
    assert enc_electrons(4.96e-3, 99.2e-6) == pytest.approx(50.0)
    assert enc_electrons(0.0, 99.2e-6) == 0.0
    for gain in (0.0, -99.2e-6, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            enc_electrons(4.96e-3, gain)
    with pytest.raises(ValueError):
        enc_electrons(-1e-3, 99.2e-6)
    with pytest.raises(ValueError):
        enc_electrons(float("nan"), 99.2e-6)


def test_group_sums_in_power():
    gain = 100e-6
    three = np.full_like(FREQUENCY, 3e-9)
    four = np.full_like(FREQUENCY, 4e-9)
    band = math.sqrt(1e6 - 1e2)
    assert group_enc(FREQUENCY, [three, four], gain, 1e2, 1e6) == pytest.approx(5e-9 * band / gain, rel=1e-2)
    assert group_enc(FREQUENCY, [four], gain, 1e2, 1e6) == pytest.approx(4e-9 * band / gain, rel=1e-2)


def test_group_rejects_bad_input():
    gain = 100e-6
    three = np.full_like(FREQUENCY, 3e-9)
    with pytest.raises(ValueError, match="no contribution"):
        group_enc(FREQUENCY, [], gain)
    with pytest.raises(ValueError, match="list of spectra"):
        group_enc(FREQUENCY, three, gain)
    with pytest.raises(ValueError):
        group_enc(FREQUENCY, [three, three[:-1]], gain)
    with pytest.raises(ValueError):
        group_enc(FREQUENCY, [three], 0.0)


def test_device_contributions_skip_parts_and_sums():
    flat = np.ones(3)
    spectra = {
        "frequency": flat,
        "onoise_spectrum": flat,
        "onoise_m.xdut.xreset.m1": flat,
        "onoise_m.xdut.xreset.m1_id": flat,
        "onoise_m.xdut.xreset.m1_1overf": flat,
        "onoise_m.xdut.xreset.m2": flat,
        "onoise_m.xdut.xamp.m1": flat,
    }
    assert sorted(device_contributions(spectra, "ONOISE_M.XDUT.XRESET.")) == [
        "onoise_m.xdut.xreset.m1", "onoise_m.xdut.xreset.m2"]
    assert len(device_contributions(spectra, "onoise_")) == 3
    with pytest.raises(KeyError):
        device_contributions(spectra, "onoise_m.xdut.xdisc.")


def test_device_contributions_skip_dotted_parts():
    flat = np.ones(3)
    spectra = {
        "onoise.m.xch.xamp.xmf.msky130_fd_pr__nfet_01v8": flat,
        "onoise.m.xch.xamp.xmf.msky130_fd_pr__nfet_01v8.1overf": flat,
        "onoise.m.xch.xamp.xmf.msky130_fd_pr__nfet_01v8.id": flat,
        "onoise_r.xch.xdisc.xres1.x0.rbody": flat,
        "onoise_r.xch.xdisc.xres1.x0.rbody_thermal": flat,
        "onoise_spectrum": flat,
    }
    assert sorted(device_contributions(spectra, "onoise")) == [
        "onoise.m.xch.xamp.xmf.msky130_fd_pr__nfet_01v8", "onoise_r.xch.xdisc.xres1.x0.rbody"]


def test_largest_contributions_in_order_whatever_the_input_order():
    gain = 100e-6
    band = math.sqrt(1e6 - 1e2)
    three = np.full_like(FREQUENCY, 3e-9)
    four = np.full_like(FREQUENCY, 4e-9)
    names = ("onoise.m.xch.xrst.xmsrc.msky130_fd_pr__pfet_01v8", "onoise_r.xch.xdisc.xres1.x0.rbody")
    for order in ((three, four), (four, three)):
        spectra = dict(zip(names, order))
        spectra["onoise_spectrum"] = three + four
        top = largest_contributions(FREQUENCY, spectra, gain, 5, 1e2, 1e6)
        assert [label for label, _ in top] == (
            ["xch_xdisc_xres1_x0_rbody", "xch_xrst_xmsrc"] if order[0] is three else
            ["xch_xrst_xmsrc", "xch_xdisc_xres1_x0_rbody"])
        assert top[0][1] == pytest.approx(4e-9 * band / gain, rel=1e-2)
        assert top[1][1] == pytest.approx(3e-9 * band / gain, rel=1e-2)
    assert len(largest_contributions(FREQUENCY, spectra, gain, 1)) == 1


def test_largest_contributions_reject_bad_input():
    with pytest.raises(ValueError):
        largest_contributions(FREQUENCY, {"onoise.m.x1.m1": np.ones(3)}, 1e-4)
    with pytest.raises(KeyError):
        largest_contributions(FREQUENCY, {"frequency": FREQUENCY}, 1e-4)
    with pytest.raises(ValueError):
        largest_contributions(FREQUENCY, {"onoise.m.x1.m1": np.ones_like(FREQUENCY)}, 1e-4, 0)
    with pytest.raises(ValueError):
        device_label("inoise_spectrum")


def hit_record(height, level=0.75, hit=2e-6, stop=4e-6):
    """A pulse at DIN that rises to height above level 20 ns after the hit and decays over 1 us."""
    time = np.linspace(0, stop, 20001)
    after = np.clip(time - hit, 0, None)
    shape = np.where(time > hit, (1 - np.exp(-after / 5e-9)) * np.exp(-after / 1e-6), 0.0)
    return time, level + height * shape / shape.max()


def test_pulse_gain_per_electron():
    time, din = hit_record(0.0425)
    assert pulse_gain(time, din, 2e-6, 500) == pytest.approx(85e-6, rel=1e-6)
    assert pulse_gain(time, din, 2e-6, 1000) == pytest.approx(42.5e-6, rel=1e-6)
    time, din = hit_record(0.075, level=0.6)
    assert pulse_gain(time, din, 2e-6, 2000) == pytest.approx(37.5e-6, rel=1e-6)


def test_pulse_gain_ignores_what_lies_outside_its_windows():
    time, din = hit_record(0.0425)
    din = din + np.where(time < 1.7e-6, 0.3, 0.0) + np.where(time > 2.6e-6, 0.3, 0.0)
    assert pulse_gain(time, din, 2e-6, 500) == pytest.approx(85e-6, rel=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda time, din: (time, 1.5 - din), "does not rise"),
    (lambda time, din: (time, din[:-1]), "shape"),
    (lambda time, din: (time, np.where(time > 3e-6, np.nan, din)), "NaN"),
    (lambda time, din: (time[time < 2.3e-6], din[time < 2.3e-6]), "ends at"),
    (lambda time, din: (time[time > 2.1e-6], din[time > 2.1e-6]), "does not cover"),
])
def test_pulse_gain_rejects_bad_records(change, message):
    time, din = change(*hit_record(0.0425))
    with pytest.raises(ValueError, match=message):
        pulse_gain(time, din, 2e-6, 500)


@pytest.mark.parametrize("electrons", [0, -500, float("nan")])
def test_pulse_gain_needs_a_charge(electrons):
    with pytest.raises(ValueError, match="positive charge"):
        pulse_gain(*hit_record(0.0425), 2e-6, electrons)
