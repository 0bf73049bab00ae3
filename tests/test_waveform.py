from pathlib import Path

import numpy as np
import pytest

from wradcount.waveform import WaveformError, parse_wrdata, read_wrdata

CASES = Path(__file__).parent / "cases"


def write_columns(path, names, columns):
    lines = [" ".join(f"{name:<15}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


def test_reads_ngspice_layout():
    waves = read_wrdata(CASES / "wrdata_tran.txt")
    assert list(waves) == ["time", "v(xdut.dout)", "v(xdut.aout)"]
    assert waves.scale_name == "time"
    np.testing.assert_allclose(waves.scale, [0, 1e-9, 2e-9, 3e-9, 4e-9])
    np.testing.assert_allclose(waves["v(xdut.dout)"], [0, 0, 0.9, 1.8, 1.8])
    np.testing.assert_allclose(waves["v(xdut.aout)"][3], 0.55)


def test_lookup_ignores_case():
    waves = read_wrdata(CASES / "wrdata_tran.txt")
    assert waves.lookup("V(XDUT.AOUT)") is waves["v(xdut.aout)"]
    assert waves.lookup("Time") is waves["time"]
    with pytest.raises(KeyError):
        waves["V(XDUT.AOUT)"]
    with pytest.raises(KeyError, match="v\\(xdut.din\\)"):
        waves.lookup("v(xdut.din)")


def test_round_trip_of_noise_columns(tmp_path):
    frequency = np.logspace(2, 6, 41)
    density = 1e-8 * np.sqrt(1e3 / frequency)
    path = tmp_path / "noise.txt"
    write_columns(path, ["frequency", "onoise_spectrum"], [frequency, density])
    waves = read_wrdata(path)
    np.testing.assert_allclose(waves["frequency"], frequency, rtol=1e-8)
    np.testing.assert_allclose(waves.lookup("ONOISE_SPECTRUM"), density, rtol=1e-8)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("   \n\n", "empty"),
    (" 0.0 1.0\n 1.0 2.0\n", "not vector names"),
    (" time\n 0.0\n 1.0\n", "no vector"),
    (" time v(a)\n", "no data rows"),
    (" time v(a)\n 0.0 1.0\n 1.0 abc\n", "non-numeric"),
    (" time v(a)\n 0.0 1.0\n 1.0\n", "1 fields"),
    (" time v(a)\n 0.0 1.0\n 1.0 2.0 3.0\n", "3 fields"),
    (" time v(a)\n 0.0 1.0\n 1.0 nan\n", "nan"),
    (" time v(a)\n 0.0 1.0\n 1.0 inf\n", "inf"),
    (" time v(a)\n 0.0 1.0\n 2.0 1.0\n 1.0 1.0\n", "does not increase"),
    (" time v(a)\n 1.0 1.0\n 1.0 2.0\n", "single point"),
    (" frequency v(out) v(out)\n 1.0 0.5 -0.1\n 2.0 0.4 -0.2\n", "repeated"),
    (" time 1.5\n 0.0 1.0\n 1.0 1.0\n", "is a number"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_wrdata(path)


def test_parse_reports_its_source():
    with pytest.raises(WaveformError, match="run/hit.txt"):
        parse_wrdata(" time v(a)\n 0 x\n", "run/hit.txt")


def test_a_repeated_time_keeps_the_later_row():
    record = parse_wrdata(" time v(a)\n 0.0 0.0\n 1.0 0.0\n 1.0 1.8\n 2.0 1.8\n")
    assert list(record.scale) == [0.0, 1.0, 2.0]
    assert list(record["v(a)"]) == [0.0, 1.8, 1.8]


def test_a_copy_of_the_scale_is_dropped_only_when_equal():
    record = parse_wrdata(" frequency frequency onoise_spectrum\n 1.0 1.0 3e-9\n 2.0 2.0 4e-9\n")
    assert list(record) == ["frequency", "onoise_spectrum"]
    np.testing.assert_allclose(record["onoise_spectrum"], [3e-9, 4e-9])
    with pytest.raises(WaveformError, match="other values"):
        parse_wrdata(" frequency frequency onoise_spectrum\n 1.0 1.5 3e-9\n 2.0 2.0 4e-9\n")
