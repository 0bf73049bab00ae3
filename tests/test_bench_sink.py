import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def write_outputs(folder, sink_pulses, ideal_pulses):
    """sink.txt as the sink deck writes it, each buffer high over the given (rise, fall) spans."""
    time = np.linspace(0, 12e-6, 12001)
    columns = {}
    for node, spans in (("dbufk", sink_pulses), ("dbuf", ideal_pulses)):
        level = np.zeros_like(time)
        for rise, fall in spans:
            level[(time >= rise) & (time < fall)] = 1.8
        columns[node] = level
    lines = [" time dbuf dbufk"]
    lines += [f"{t:.9e} {a:.9e} {b:.9e}" for t, a, b in zip(time, columns["dbuf"], columns["dbufk"])]
    (folder / "sink.txt").write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8", PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "wradcount.bench.sink"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_each_channel_read_from_its_own_buffer(tmp_path):
    # the sink's channel gives a short 5 ke- pulse and a double at 800 e-, the ideal one is clean
    write_outputs(tmp_path, [(6.1e-6, 6.2e-6), (6.5e-6, 6.6e-6), (9.1e-6, 9.4e-6)],
                  [(6.1e-6, 6.3e-6), (9.1e-6, 9.9e-6)])
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["pulses_800e_sink"] == 2
    assert printed["pulses_5ke_sink"] == 1
    assert printed["pulses_800e_ideal"] == 1
    assert abs(printed["width_5ke_sink_ns"] - 300) < 2
    assert abs(printed["width_5ke_ideal_ns"] - 800) < 2
    assert abs(printed["width_800e_ideal_ns"] - 200) < 2
    assert "width_800e_sink_ns" not in printed


def test_dead_channel_prints_no_width(tmp_path):
    write_outputs(tmp_path, [], [(6.1e-6, 6.3e-6), (9.1e-6, 9.9e-6)])
    printed = figures(run_post(tmp_path).stdout)
    assert printed["pulses_800e_sink"] == 0
    assert printed["pulses_5ke_sink"] == 0
    assert "width_5ke_sink_ns" not in printed
    assert abs(printed["width_5ke_ideal_ns"] - 800) < 2


def test_missing_or_garbled_output_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "sink.txt").write_text(" time dbuf\n0 0\n1e-6 x\n")
    assert run_post(tmp_path).returncode != 0
