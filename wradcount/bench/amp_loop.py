"""Phase margin of the amplifier's own loop, probed at the gain device's gate, in both ranges with SETTLE low and high."""

import re
import sys
from pathlib import Path

from wradcount import post, probe, stability, waveform
from wradcount.bench.model import BenchError, buffer_netlist, environment_file, run_deck

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "amp_loop.sp"
SCHEMATIC = ROOT / "spice" / "wrc_amplifier.spice"

CELL = "wrc_amplifier"
PROBED_CELL = "wrc_amplifier_probe"
GATE, ENDS, PROBE = "GN", ("NS", "VSS"), "GATE"
LEVELS = {"low": 0, "high": 1}


def probed_netlist(folder: Path, netlist: Path) -> Path:
    """The amplifier of the simulated netlist with its gain device's gate on a probe port."""
    _, designed, _ = probe.probe_gate(SCHEMATIC.read_text(), CELL, GATE, ENDS, PROBE, PROBED_CELL)
    text, width, count = probe.probe_gate(netlist.read_text(), CELL, GATE, ENDS, PROBE, PROBED_CELL)
    probe.same_width(width, designed)
    path = folder / "amp_probed.spice"
    path.write_text(f"* {count} gain devices, {width:g} um, gates moved from {GATE} to {PROBE}\n{text}")
    return path


def write_deck(folder: Path, values: dict) -> Path:
    text = TEMPLATE.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z_]+)@", text)))
    if left:
        raise BenchError(f"{TEMPLATE.name}: no value for {', '.join(left)}")
    path = folder / "amp_loop.sp"
    path.write_text(text)
    return path


def main() -> int:
    folder = post.signoff_dir()
    header, netlist = environment_file("SIGNOFF_HEADER"), environment_file("SIGNOFF_NETLIST")
    deck = write_deck(folder, {"HEADER": header, "NETLIST": netlist, "PROBED": probed_netlist(folder, netlist),
                               "PROBED_CELL": PROBED_CELL, "BUFFER": buffer_netlist(folder)})
    log = run_deck(deck)
    # An operating point found only by ngspice's transient fallback can leave the loop in a wrong state
    if re.search(r"transient op", log, re.I):
        raise BenchError(f"the operating point converged only by the transient fallback, see {deck.with_suffix('.log')}")

    margins = {}
    for range_name, range_level in LEVELS.items():
        for settle_name, settle_level in LEVELS.items():
            record = waveform.read_wrdata(folder / f"amp_loop{range_level}{settle_level}.txt")
            voltage = record.lookup("tv_real") + 1j * record.lookup("tv_imag")
            current = record.lookup("ti_real") + 1j * record.lookup("ti_imag")
            unity, margin = stability.crossover(record.scale, stability.middlebrook(voltage, current))
            case = f"{range_name}_settle_{settle_name}"
            post.print_figure(f"amp_unity_{case}_mhz", unity * 1e-6)
            post.print_figure(f"amp_margin_{case}_deg", margin)
            margins[range_name, settle_name] = margin

    by_range, worst = stability.worst_margins(margins)
    for range_name, margin in by_range.items():
        post.print_figure(f"amp_margin_{range_name}_deg", margin)
    post.print_figure("amp_margin_deg", worst)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"amplifier loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
