import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEDULE = "tests/cases/channel_events_schedule.txt"
CODES = {"low_zero": (0, 0), "low_5k": (1, 27), "high_4k": (1, 3)}
READS_NS = {"low_zero": 123000, "low_5k": 136000, "high_4k": 180000}


def write_codes(folder, codes):
    """codes.txt as the channel decks write it, each row's code held around its read."""
    time = np.linspace(0, 182e-6, 1821)
    hit = np.zeros_like(time)
    bits = np.zeros((6, time.size))
    for name, (flag, code) in codes.items():
        held = np.abs(time - READS_NS[name] * 1e-9) < 2e-6
        hit[held] = 1.8 * flag
        for bit in range(6):
            bits[bit][held] = 1.8 * (code >> bit & 1)
    columns = [time, hit] + [bits[bit] for bit in range(5, -1, -1)]
    lines = [" time hit tot5 tot4 tot3 tot2 tot1 tot0"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")


def run_post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "wradcount.bench.channel", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


def test_named_schedule_is_judged(tmp_path):
    write_codes(tmp_path, CODES)
    result = run_post(tmp_path, SCHEDULE)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["code_low_5k"] == "27"
    assert printed["hit_low_5k"] == "1"
    assert printed["code_high_4k"] == "3"
    assert printed["errors"] == "0"
    assert "code_low_800" not in printed


def test_errors_of_the_named_schedule(tmp_path):
    write_codes(tmp_path, dict(CODES, high_4k=(0, 3), low_zero=(1, 0)))
    printed = figures(run_post(tmp_path, SCHEDULE).stdout)
    assert printed["errors"] == "2"


def test_default_schedule_is_the_channel_bench(tmp_path):
    write_codes(tmp_path, CODES)
    result = run_post(tmp_path)
    printed = figures(result.stdout)
    assert "code_low_800" in printed
    assert printed["errors"] != "0"


@pytest.mark.parametrize("arguments", [["tests/cases/absent.txt"], [SCHEDULE, "extra"]])
def test_bad_arguments_fail(tmp_path, arguments):
    write_codes(tmp_path, CODES)
    result = run_post(tmp_path, *arguments)
    assert result.returncode != 0
    assert "errors = " not in result.stdout


def test_missing_record_fails(tmp_path):
    result = run_post(tmp_path, SCHEDULE)
    assert result.returncode != 0
    assert "errors = " not in result.stdout
