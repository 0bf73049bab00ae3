"""Datasheet curves from the runs that `make datasheet` leaves in its signoff folder."""

import argparse
import csv
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from wradcount import waveform  # noqa: E402

FIGURE = {"figsize": (5.6, 3.4), "dpi": 90}
_FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)$")


def run_folder(spec: Path, bench: str, where: str) -> Path:
    folder = spec / bench / where
    if not folder.is_dir():
        raise SystemExit(f"{folder}: no run of {bench} at {where}")
    return folder


def printed_figures(path: Path) -> dict[str, float]:
    """Figures that a post script printed as 'name = number'."""
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = _FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_table(path: Path) -> list[dict[str, str]]:
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return rows


def tot_curve(spec: Path, out: Path) -> None:
    transistors = read_table(run_folder(spec, "tot", "tt") / "tot.csv")
    model = read_table(run_folder(spec, "model", "tt") / "model_tot.csv")
    figure, axes = plt.subplots(1, 2, **FIGURE)
    for axis, range_name, label in zip(axes, ("low", "high"), ("low range", "high range")):
        charge = [float(row["charge_e"]) / 1e3 for row in transistors if row["range"] == range_name]
        width = [float(row["tot_ns"]) / 1e3 for row in transistors if row["range"] == range_name]
        model_charge = [float(row["charge_e"]) / 1e3 for row in model if row["range"] == range_name]
        model_width = [float(row["tot_ns"]) / 1e3 for row in model if row["range"] == range_name]
        if not charge or not model_charge:
            raise SystemExit(f"no {range_name} range rows for the ToT curve")
        axis.plot(model_charge, model_width, "-", color="tab:blue", label="model")
        axis.plot(charge, width, "o", color="tab:red", markersize=4, label="transistors")
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("charge (ke-)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("DOUT width (us)")
    axes[0].legend(fontsize=8)
    figure.suptitle("ToT against charge, tt, zero leakage", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "datasheet_tot.png")
    plt.close(figure)


def threshold_histogram(spec: Path, out: Path, corner: str) -> None:
    """Histogram of the thresholds that the mismatch samples printed."""
    samples = sorted((spec / "threshold").glob(f"{corner}_sample_*"))
    if not samples:
        raise SystemExit(f"no mismatch samples of threshold at {corner}")
    figure, axes = plt.subplots(1, 2, **FIGURE)
    for axis, name, label in zip(axes, ("threshold_e", "threshold_high_e"), ("low range", "high range")):
        values = []
        for folder in samples:
            figures = printed_figures(folder / "post.log")
            if name not in figures:
                raise SystemExit(f"{folder}: no {name}")
            values.append(figures[name])
        values = np.array(values)
        axis.hist(values, bins=12, color="tab:blue", edgecolor="white")
        axis.axvline(values.mean(), color="black", linewidth=1)
        axis.set_xlabel("threshold (e-)")
        axis.set_ylabel("samples")
        axis.set_title(f"{label}, {len(values)} samples at {corner}\n"
                       f"mean {values.mean():.0f} e-, sigma {values.std(ddof=1):.1f} e-", fontsize=8)
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_threshold.png")
    plt.close(figure)


def noise_density(spec: Path, out: Path) -> None:
    folder = run_folder(spec, "noise", "tt")
    figure, axis = plt.subplots(**FIGURE)
    for name, label, colour in (("noise.txt", "low range", "tab:blue"), ("noise_high.txt", "high range", "tab:orange")):
        record = waveform.read_wrdata(folder / name)
        frequency = record.scale
        axis.loglog(frequency, record.lookup("onoise_spectrum") * 1e9, color=colour, label=f"{label}, all devices")
        axis.loglog(frequency, record.lookup("reset_density") * 1e9, "--", color=colour, label=f"{label}, reset")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise at DIN (nV/rtHz)")
    axis.set_title("Output noise density at DIN, tt, 100 pA", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_noise.png")
    plt.close(figure)


def hit_waveforms(spec: Path, out: Path) -> None:
    record = waveform.read_wrdata(run_folder(spec, "waves", "tt") / "waves.txt")
    time = record.scale
    window = (time > 114.8e-6) & (time < 117.0e-6)
    if window.sum() < 10:
        raise SystemExit("waves.txt does not cover the hit at 115 us")
    supply = float(record.lookup("dbuf").max())
    code = sum((record.lookup(f"tot{bit}") > 0.9) * (1 << bit) for bit in range(6))
    shown = time[window] * 1e6
    traces = [("IN (V)", record.lookup("in")), ("AOUT (V)", record.lookup("aout")),
              ("DIN (V)", record.lookup("xch.din")), ("DOUT (V)", record.lookup("dbuf")),
              ("TOT code", code), ("HIT (V)", record.lookup("hit"))]
    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(5.6, 6.4), dpi=90)
    for axis, (label, value) in zip(axes, traces):
        axis.plot(shown, np.asarray(value)[window], linewidth=1)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(f"One 5 ke- hit through the counter, tt, low range, 100 pA (DOUT swing {supply:.2f} V)",
                      fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_hit.png")
    plt.close(figure)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="spec folder of the typical runs")
    parser.add_argument("samples", type=Path, help="spec folder of the mismatch run of threshold")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--samples-corner", default="ss_cold")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    tot_curve(arguments.spec, arguments.out)
    threshold_histogram(arguments.samples, arguments.out, arguments.samples_corner)
    noise_density(arguments.spec, arguments.out)
    hit_waveforms(arguments.spec, arguments.out)


if __name__ == "__main__":
    main()
