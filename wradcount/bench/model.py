"""Channel model from block runs: its parameters, the INL of both ranges and its ToT at 5 ke- against the transistors."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from wradcount import model, post, waveform
from wradcount.charge import ELECTRON, step_capacitance
from wradcount.pulses import crossings
from wradcount.threshold import threshold_from_bisection

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "wrc_channel.va"
CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BUFFER = "sky130_fd_sc_hd__buf_2"
CORES = 3
BOLTZMANN = 1.380649e-23

HIT = 0.3e-6
FRONTEND_CHARGE = {"low": 2000, "second": -3000, "third": 5000, "high": 20000, "high_small": 4000}
DIN_CHARGE = 2000
RANGES = {"low": (800, 8000), "high": (4000, 40000)}
SWEEP_POINTS = 25
REFERENCE_CHARGE = 5000
HIGH_CHECK = (4000, 10000, 20000, 30000, 40000)
BISECTION_STEPS = 12
BISECTION = re.compile(r"^bisect (\S+) ([01])\s*$", re.M)
LOW_FIT = ("gain", "tau", "swing_down", "creep_rate")
HIGH_FIT = ("gain", "tau", "swing_up", "creep_rate")
SMALL_OVERDRIVE = 0.010
LARGE_OVERDRIVE = 0.200
RAMP_START = 0.150
HIGH_GAIN_GUESS = 0.45

ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|unable to open|undefined parameter|"
                    r"too (few|many) parameters for subcircuit|could not find", re.I | re.M)


class BenchError(RuntimeError):
    pass


# Decks and runs

def thermal_voltage() -> float:
    value = os.environ.get("SIGNOFF_TEMP", "")
    try:
        celsius = float(value)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is {value!r}, not a temperature in C") from None
    if not -60 <= celsius <= 200:
        raise BenchError(f"SIGNOFF_TEMP of {celsius} C is outside any corner")
    return BOLTZMANN * (celsius + 273.15) / ELECTRON


def environment_file(name: str) -> Path:
    value = os.environ.get(name, "")
    if not value or not Path(value).is_file():
        raise BenchError(f"{name} is {value!r}, not a file")
    return Path(value)


def write_deck(folder: Path, template: str, name: str, values: dict) -> Path:
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z_]+)@", text)))
    if left:
        raise BenchError(f"{template}: no value for {', '.join(left)}")
    path = folder / name
    path.write_text(text)
    return path


def simulation_errors(text: str) -> list[str]:
    """Lines of an ngspice log that make its results worthless."""
    return [line.strip() for line in text.splitlines() if ERRORS.search(line)]


def run_deck(deck: Path) -> str:
    log = deck.with_suffix(".log")
    with log.open("w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    found = simulation_errors(text)
    if found:
        raise BenchError(f"{deck.name}: ngspice reported '{found[0]}', see {log}")
    if done.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {done.returncode}, see {log}")
    return text


def run_all(decks: list[Path]) -> None:
    with ThreadPoolExecutor(max_workers=CORES) as pool:
        for outcome in [pool.submit(run_deck, deck) for deck in decks]:
            outcome.result()


def buffer_netlist(folder: Path) -> Path:
    """The kit's buffer alone, cut from the standard-cell netlist so that ngspice parses one cell."""
    try:
        text = CELLS.read_text()
    except OSError:
        raise BenchError(f"the standard-cell netlist {CELLS} cannot be read") from None
    found = re.search(rf"^\.subckt {BUFFER} .*?^\.ends", text, re.M | re.S)
    if not found:
        raise BenchError(f"{CELLS} holds no {BUFFER}")
    path = folder / "buffer.spice"
    path.write_text(found[0] + "\n")
    return path


def compile_model(folder: Path) -> Path:
    target = folder / "wrc_channel.osdi"
    target.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {SOURCE}, see {folder / 'openvaf.log'}")
    return target


def transient_runs(runs: list[tuple[dict, float, str]], vectors: str, step: str = "0.1n",
                   largest: str = "0.5n") -> str:
    """Control lines that run one transient from the operating point for each set of parameters."""
    lines = []
    for parameters, stop, output in runs:
        lines += [f"alterparam {name}={value:.6g}" for name, value in parameters.items()]
        lines += ["reset", f"tran {step} {stop:.6g} 0 {largest}", f"wrdata {output} {vectors}"]
    return "\n".join(lines)


# Block analyses

def rest_level(record, name: str, before: float = HIT) -> float:
    time = record.scale
    window = (time > before - 0.1e-6) & (time < before)
    if not window.any():
        raise BenchError(f"{record.source}: no sample before {before:g}")
    return float(record.lookup(name)[window].mean())


def frontend(folder: Path, supply: float) -> dict:
    low = waveform.read_wrdata(folder / "frontend_low.txt")
    high = waveform.read_wrdata(folder / "frontend_high.txt")
    found = {
        "in_rest": rest_level(low, "in"),
        "aout_rest": rest_level(low, "aout"),
        "din_rest": rest_level(low, "din"),
        "vref_d": rest_level(low, "vref_d"),
        "c_in_rise": step_capacitance(low.scale, low.lookup("in"), HIT, FRONTEND_CHARGE["low"] * ELECTRON, 2e-9),
    }

    # amplifier: the low range's record for its gain, pole, lower swing and creep, then the high
    # range's record, whose switched feedback capacitor gives it a gain and pole of its own and
    # whose large hit clips AOUT for the upper swing, then the low range once more with that swing
    windows = {}
    for name, record in (("low", low), ("high", high)):
        rest = rest_level(record, "in"), rest_level(record, "aout")
        end = float(record.scale[-1]) - 10e-9
        grid, drop = model.resample(record.scale, rest[0] - record.lookup("in"), 0.5e-9, HIT - 5e-9, end)
        _, response = model.resample(record.scale, record.lookup("aout") - rest[1], 0.5e-9, HIT - 5e-9, end)
        windows[name] = (grid, drop, response)
    scale = thermal_voltage()
    guess = {"gain": 17.0, "tau": 40e-9, "swing_up": 0.5 * supply, "swing_down": 0.3, "creep_rate": 0.0}
    low_fit = model.fit_amplifier([windows["low"]], guess, scale, LOW_FIT)
    high_guess = low_fit | {"gain": HIGH_GAIN_GUESS * low_fit["gain"]}
    high_fit = model.fit_amplifier([windows["high"]], high_guess, scale, HIGH_FIT)
    low_fit = model.fit_amplifier([windows["low"]], low_fit | {"swing_up": high_fit["swing_up"]}, scale, LOW_FIT)
    found |= {"swing_up": high_fit["swing_up"], "swing_down": low_fit["swing_down"]}
    found |= {"gain_low": low_fit["gain"], "gain_high": high_fit["gain"],
              "tau_amp_low": low_fit["tau"], "tau_amp_high": high_fit["tau"],
              "amp_misfit": low_fit["misfit"], "creep_scale": scale,
              "creep_rate_low": low_fit["creep_rate"], "creep_rate_high": high_fit["creep_rate"],
              "amp_misfit_high": high_fit["misfit"]}
    found["aout_top"] = float(high.lookup("aout").max())
    found["records"] = {"low": low, "high": high}
    return found


def reset(folder: Path, front: dict) -> dict:
    found = {}
    for level, name in enumerate(("low", "high")):
        knee = waveform.read_wrdata(folder / f"reset_knee_{level}.txt")
        recharge = waveform.read_wrdata(folder / f"reset_recharge_{level}.txt")
        drop = front["in_rest"] - recharge.scale
        current = recharge.lookup("inet")
        full = float(np.interp(0.0, drop[::-1], current[::-1]))
        centre, width = model.fit_knee(knee.scale, knee.lookup("inet"), full)

        # The law is fitted over the drops that the range's largest hit reaches
        reach = 1.3 * RANGES[name][1] * ELECTRON / front["c_in_rise"]
        inside = (drop >= 0) & (drop <= reach)
        g_src, i_rev, v_rev = model.fit_recharge(drop[inside], current[inside] - full)
        step = waveform.read_wrdata(folder / f"reset_step_{level}.txt")
        tau = model.step_time_constant(step.scale, step.lookup("inet"), 100e-9, 50e-9, (450e-9, 600e-9))
        found[name] = {"i_rst": full, "v_knee": width, "knee_offset": centre - front["aout_rest"], "tau_rst": tau,
                       "g_src": g_src, "i_rev": i_rev, "v_rev": v_rev, "reach": reach,
                       "rev_at_reach": i_rev * math.expm1(reach / v_rev)}
    return found


def ramp_capacitance(record, law: dict) -> float:
    """Input capacitance that the model needs so that its reset law moves IN as the transistors do.

    Over the ramp, from the AOUT peak to AOUT falling to half of it, the
    charge that the model's reset law would deliver for the measured AOUT and
    IN, with the steering's lag, is divided by the rise of IN.
    """
    time = record.scale
    rest_in, rest_aout = rest_level(record, "in"), rest_level(record, "aout")
    grid, excess = model.resample(time, record.lookup("aout") - rest_aout, 0.5e-9, HIT - 5e-9, float(time[-1]))
    _, level = model.resample(time, record.lookup("in"), 0.5e-9, HIT - 5e-9, float(time[-1]))
    steer = model.low_pass(grid, excess, law["tau_rst"])
    peak = int(np.argmax(excess))
    below = np.flatnonzero((np.arange(grid.size) > peak) & (excess < 0.5 * excess[peak]))
    if below.size == 0:
        raise BenchError(f"{record.source}: AOUT never falls to half of its peak")
    span = slice(peak, int(below[0]) + 1)
    drop = rest_in - level[span]
    current = (law["i_rst"] * np.tanh(steer[span] / law["v_knee"]) + law["g_src"] * drop
               + law["i_rev"] * np.expm1(drop / law["v_rev"]))
    delivered = float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid[span])))
    rise = float(level[span][-1] - level[span][0])
    if not rise > 0:
        raise BenchError(f"{record.source}: IN does not recover over the ramp")
    return delivered / rise


def coupling(folder: Path) -> dict:
    record = waveform.read_wrdata(folder / "coupling.txt")
    time, din, aout = record.scale, record.lookup("din"), record.lookup("aout")
    baseline = float(din[(time > 0.5e-6) & (time < 1e-6)].mean())
    # The fit stops where 1 % of what was left at 3 us remains: a decay much
    # faster than the specification's settles tens of nV off its baseline in
    # ngspice, and a coupling of 13 us or more never gets there inside 60 us.
    tau = model.decay_time_constant(time, din, baseline, 3e-6, 60e-6, floor=0.01)

    before = float(din[(time > 89.5e-6) & (time < 90e-6)].mean())
    jump = (float(np.interp(90.2e-6, time, din)) - before) * math.exp(0.2e-6 / tau)
    if not jump > 0:
        raise BenchError("DIN did not rise for the charge put into it")
    total = DIN_CHARGE * ELECTRON / jump

    step = [float(np.interp(moment, time, wave)) for wave in (din, aout) for moment in (99.95e-6, 100.2e-6)]
    ratio = (step[1] - step[0]) / (step[3] - step[2])
    slew = -model.window_slope(time, din, 101e-6, 109.9e-6)
    if not (0 < ratio < 1 and slew > 0):
        raise BenchError(f"coupling divider {ratio:g} or droop {slew:g} V/s is not physical")
    return {"tau_cpl": tau, "c_total": total, "ratio": ratio, "slew": slew, "i_sat": total * slew, "v_cpl": tau * slew}


def static_trip(folder: Path, supply: float) -> float:
    record = waveform.read_wrdata(folder / "discriminator_trip.txt")
    fired = crossings(record.scale, record.lookup("dout"), supply / 2, "rise")
    if fired.size == 0:
        raise BenchError("DOUT never rose on the slow ramp of DIN")
    return float(np.interp(fired[0], record.scale, record.lookup("above")))


def falling_slope(record, rest: float, low: float, high: float) -> float:
    """Rate at which DIN falls through the band low to high above its rest level, after the hit."""
    time, excess = record.scale, record.lookup("din") - rest
    tops = crossings(time, excess, high, "fall")
    bottoms = crossings(time, excess, low, "fall")
    tops, bottoms = tops[tops > HIT], bottoms[bottoms > HIT]
    if tops.size == 0 or bottoms.size == 0 or bottoms[0] <= tops[0]:
        raise BenchError(f"{record.source}: DIN does not fall through {low:g} to {high:g} V above rest")
    return (high - low) / float(bottoms[0] - tops[0])


def discriminator_runs(trip: float, ratio: float, rates: dict) -> str:
    """Steps of AOUT to 10 and 200 mV over the trip at DIN, then falls through it at each range's rate."""
    runs = []
    for name, overdrive in (("small", SMALL_OVERDRIVE), ("large", LARGE_OVERDRIVE)):
        runs.append(({"height": (trip + overdrive) / ratio, "top": 0, "rate": 1}, 0.8e-6, f"disc_{name}.txt"))
    for name, rate in rates.items():
        top = (trip + RAMP_START) / ratio
        runs.append(({"height": 0, "top": top, "rate": rate / ratio}, 1.3e-6 + top / (rate / ratio), f"disc_fall_{name}.txt"))
    return transient_runs(runs, "din vref_d dout")


def discriminator(folder: Path, trip: float, v_thr: float, supply: float) -> dict:
    half = supply / 2
    steps = {}
    for name in ("small", "large"):
        record = waveform.read_wrdata(folder / f"disc_{name}.txt")
        time = record.scale
        overdrive = record.lookup("din") - record.lookup("vref_d") - trip
        held = float(np.interp(210e-9, time, overdrive))
        start = crossings(time, overdrive, 0.0, "rise")
        fired = crossings(time, record.lookup("dout"), half, "rise")
        start, fired = start[start > 195e-9], fired[fired > 195e-9]
        if start.size == 0 or fired.size == 0 or held <= 0:
            raise BenchError(f"{record.source}: the step of {held * 1e3:.3g} mV overdrive did not fire DOUT")
        steps[name] = (held, float(fired[0] - start[0]))
    v_od, tau_rise = model.fit_comparator_rise(v_thr, steps["small"], steps["large"])
    found = {"v_od": v_od, "tau_rise": tau_rise, "delay_small": steps["small"][1], "delay_large": steps["large"][1],
             "overdrive_small": steps["small"][0], "overdrive_large": steps["large"][0]}

    for name in ("low", "high"):
        record = waveform.read_wrdata(folder / f"disc_fall_{name}.txt")
        time = record.scale
        overdrive = record.lookup("din") - record.lookup("vref_d") - trip
        grid, wave = model.resample(time, overdrive, 0.2e-9, 0.45e-6, float(time[-1]))
        release = crossings(grid, wave, 0.0, "fall")
        fell = crossings(time, record.lookup("dout"), half, "fall")
        fell = fell[fell > 0.45e-6]
        if release.size != 1 or fell.size == 0:
            raise BenchError(f"{record.source}: DIN or DOUT did not fall once through its level")
        delay = float(fell[0] - release[0])
        found[f"delay_fall_{name}"] = delay
        found[f"tau_fall_{name}"] = model.fit_comparator_fall(grid, wave, delay, v_od, tau_rise)
    return found


# Model

def model_card(parameters: dict, name: str = "channel") -> str:
    fields = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} wrc_channel {fields}"


def range_parameters(front, resets, couple, disc, v_thr, supply, name) -> dict:
    law = resets[name]
    return {
        "in_rest": front["in_rest"], "aout_rest": front["aout_rest"], "din_rest": front["din_rest"], "vdd": supply,
        "c_in": front[f"c_in_ramp_{name}"], "i_rst": law["i_rst"], "v_knee": law["v_knee"], "tau_rst": law["tau_rst"],
        "g_src": law["g_src"], "i_rev": law["i_rev"], "v_rev": law["v_rev"],
        "gain": front[f"gain_{name}"], "tau_amp": front[f"tau_amp_{name}"],
        "swing_up": front["swing_up"], "swing_down": front["swing_down"],
        "creep_rate": front[f"creep_rate_{name}"], "creep_scale": front["creep_scale"],
        "c_cpl": couple["ratio"] * couple["c_total"], "c_din": (1 - couple["ratio"]) * couple["c_total"],
        "i_sat": couple["i_sat"], "v_cpl": couple["v_cpl"],
        "v_thr": v_thr, "v_od": disc["v_od"], "tau_rise": disc["tau_rise"], "tau_fall": disc[f"tau_fall_{name}"],
    }


def rest_levels(parameters: dict) -> dict:
    return {"IN_REST": f"{parameters['in_rest']:.6g}", "AOUT_REST": f"{parameters['aout_rest']:.6g}",
            "DIN_REST": f"{parameters['din_rest']:.6g}"}


def run_length(charge: float, current: float) -> float:
    return HIT + 1.6 * charge * ELECTRON / current + 0.6e-6


def widths(folder: Path, files: list[str], supply: float) -> list[float]:
    found = []
    for name in files:
        record = waveform.read_wrdata(folder / name)
        found.append(model.pulse_width(record.scale, record.lookup("dout"), supply / 2, HIT - 50e-9))
    return found


def sweep(name: str) -> list[float]:
    low, high = RANGES[name]
    return [float(charge) for charge in np.linspace(low, high, SWEEP_POINTS)]


# Main

def characterise(folder: Path, files: dict, supply: float, extra: list[Path]) -> dict:
    stage = [
        write_deck(folder, "frontend.sp", "frontend.sp", files | {
            "FIRST_LOW": FRONTEND_CHARGE["low"], "SECOND_LOW": FRONTEND_CHARGE["second"],
            "THIRD_LOW": FRONTEND_CHARGE["third"], "FIRST_HIGH": FRONTEND_CHARGE["high"],
            "THIRD_HIGH": FRONTEND_CHARGE["high_small"]}),
        write_deck(folder, "coupling.sp", "coupling.sp", files | {"CHARGE_DIN": f"{DIN_CHARGE * ELECTRON:.6g}"}),
        write_deck(folder, "discriminator_trip.sp", "discriminator_trip.sp", files),
    ]
    run_all(stage + extra)
    front = frontend(folder, supply)
    couple = coupling(folder)
    trip = static_trip(folder, supply)

    # The model measures its threshold from the DIN rest level, which sits a little off VREF_D
    v_thr = trip + front["vref_d"] - front["din_rest"]
    rates = {name: falling_slope(front["records"][name], rest_level(front["records"][name], "din"),
                                 v_thr - 0.01, v_thr + 0.04) for name in ("low", "high")}
    runs = discriminator_runs(trip, couple["ratio"], rates)
    stage = [
        write_deck(folder, "reset.sp", "reset.sp", files | {
            "IN_REST": f"{front['in_rest']:.6g}", "AOUT_REST": f"{front['aout_rest']:.6g}",
            "KNEE_FROM": f"{front['aout_rest'] - 0.3:.6g}", "KNEE_TO": f"{front['aout_rest'] + 0.4:.6g}",
            "SENSE_HIGH": f"{front['aout_top']:.6g}", "DROP_FROM": f"{front['in_rest'] - 0.45:.6g}"}),
        write_deck(folder, "discriminator.sp", "discriminator.sp", files | {"RUNS": runs}),
    ]
    run_all(stage)
    resets = reset(folder, front)
    disc = discriminator(folder, trip, v_thr, supply)
    for name in ("low", "high"):
        front[f"c_in_ramp_{name}"] = ramp_capacitance(front["records"][name], resets[name])
    return {"front": front, "reset": resets, "coupling": couple, "trip": trip, "v_thr": v_thr,
            "rates": rates, "disc": disc,
            "parameters": {name: range_parameters(front, resets, couple, disc, v_thr, supply, name) for name in ("low", "high")}}


def run_model(folder: Path, osdi: Path, parameters: dict, charges: dict[str, list[float]], supply: float) -> dict:
    decks, files = [], {}
    for name, values in charges.items():
        runs = [({"charge": charge}, run_length(charge, parameters[name]["i_rst"]), f"model_{name}_{index:02d}.txt")
                for index, charge in enumerate(values)]
        files[name] = [output for _, _, output in runs]
        decks.append(write_deck(folder, "model.sp", f"model_{name}.sp", rest_levels(parameters[name]) | {
            "OSDI": osdi, "MODEL": model_card(parameters[name]),
            "RUNS": transient_runs(runs, "in aout din dout", "0.2n", "1n")}))
    run_all(decks)
    return {name: widths(folder, files[name], supply) for name in charges}


def model_threshold(folder: Path, osdi: Path, parameters: dict, supply: float, name: str) -> float:
    deck = write_deck(folder, "model_threshold.sp", f"model_threshold_{name}.sp", rest_levels(parameters) | {
        "OSDI": osdi, "MODEL": model_card(parameters), "HALF": f"{supply / 2:.6g}"})
    record = [(float(charge), fired == "1") for charge, fired in BISECTION.findall(run_deck(deck))]
    if len(record) != BISECTION_STEPS:
        raise BenchError(f"expected {BISECTION_STEPS} bisection steps in {deck.with_suffix('.log')}, found {len(record)}")
    return threshold_from_bisection(record)


def run_transistors(folder: Path, files: dict, name: str, level: int, charges: list[float],
                    current: float) -> tuple[Path, list[str]]:
    runs = [({"rng": level, "charge": charge}, run_length(charge, current), f"channel_{name}_{index:02d}.txt")
            for index, charge in enumerate(charges)]
    deck = write_deck(folder, "channel.sp", f"channel_{name}.sp", files | {"RUNS": transient_runs(runs, "in aout din dout")})
    return deck, [output for _, _, output in runs]


def print_parameters(found: dict) -> None:
    front, resets, couple, disc = found["front"], found["reset"], found["coupling"], found["disc"]
    figures = [
        ("c_in_rise_ff", front["c_in_rise"] * 1e15),
        ("c_in_ramp_low_ff", front["c_in_ramp_low"] * 1e15),
        ("c_in_ramp_high_ff", front["c_in_ramp_high"] * 1e15),
        ("gain_low_v_per_v", front["gain_low"]),
        ("gain_high_v_per_v", front["gain_high"]),
        ("amp_pole_low_ns", front["tau_amp_low"] * 1e9),
        ("amp_pole_high_ns", front["tau_amp_high"] * 1e9),
        ("amp_misfit_low_mv", front["amp_misfit"] * 1e3),
        ("amp_misfit_high_mv", front["amp_misfit_high"] * 1e3),
        ("aout_swing_up_mv", front["swing_up"] * 1e3),
        ("aout_swing_down_mv", front["swing_down"] * 1e3),
        ("amp_creep_low_mv_per_us", front["creep_rate_low"] * 1e-3),
        ("amp_creep_high_mv_per_us", front["creep_rate_high"] * 1e-3),
        ("i_rst_low_na", resets["low"]["i_rst"] * 1e9),
        ("i_rst_high_na", resets["high"]["i_rst"] * 1e9),
        ("knee_low_mv", resets["low"]["v_knee"] * 1e3),
        ("knee_high_mv", resets["high"]["v_knee"] * 1e3),
        ("steering_pole_low_ns", resets["low"]["tau_rst"] * 1e9),
        ("steering_pole_high_ns", resets["high"]["tau_rst"] * 1e9),
        ("knee_offset_low_mv", resets["low"]["knee_offset"] * 1e3),
        ("knee_offset_high_mv", resets["high"]["knee_offset"] * 1e3),
        ("source_conductance_low_ps", resets["low"]["g_src"] * 1e12),
        ("source_conductance_high_ps", resets["high"]["g_src"] * 1e12),
        ("reverse_low_pa", resets["low"]["i_rev"] * 1e12),
        ("reverse_scale_low_mv", resets["low"]["v_rev"] * 1e3),
        ("reverse_high_pa", resets["high"]["i_rev"] * 1e12),
        ("reverse_scale_high_mv", resets["high"]["v_rev"] * 1e3),
        ("reverse_at_40ke_pa", resets["high"]["rev_at_reach"] * 1e12),
        ("coupling_tau_us", couple["tau_cpl"] * 1e6),
        ("coupling_isat_pa", couple["i_sat"] * 1e12),
        ("coupling_droop_mv_per_us", couple["slew"] * 1e-3),
        ("coupling_slope_mv", couple["v_cpl"] * 1e3),
        ("coupling_ratio_pct", couple["ratio"] * 100),
        ("din_capacitance_ff", couple["c_total"] * 1e15),
        ("threshold_din_mv", found["trip"] * 1e3),
        ("threshold_e", found["v_thr"] * found["parameters"]["low"]["c_in"]
         / (couple["ratio"] * front["gain_low"] * ELECTRON)),
        ("threshold_high_e", found["v_thr"] * found["parameters"]["high"]["c_in"]
         / (couple["ratio"] * front["gain_high"] * ELECTRON)),
        ("disc_overdrive_scale_mv", disc["v_od"] * 1e3),
        ("disc_rise_tau_ns", disc["tau_rise"] * 1e9),
        ("disc_fall_tau_low_ns", disc["tau_fall_low"] * 1e9),
        ("disc_fall_tau_high_ns", disc["tau_fall_high"] * 1e9),
        ("disc_delay_10mv_ns", disc["delay_small"] * 1e9),
        ("disc_delay_200mv_ns", disc["delay_large"] * 1e9),
        ("disc_fall_delay_low_ns", disc["delay_fall_low"] * 1e9),
        ("disc_fall_delay_high_ns", disc["delay_fall_high"] * 1e9),
        ("din_fall_rate_low_mv_per_ns", found["rates"]["low"] * 1e-6),
        ("din_fall_rate_high_mv_per_ns", found["rates"]["high"] * 1e-6),
    ]
    for name, value in figures:
        post.print_figure(name, value)


def write_curve(path: Path, charges: dict, tots: dict) -> None:
    """The model's ToT against charge, for the datasheet."""
    with path.open("w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["range", "charge_e", "tot_ns"])
        for name in charges:
            for charge, width in zip(charges[name], tots[name]):
                writer.writerow([name, f"{charge:g}", f"{width * 1e9:.3f}"])


def main(arguments=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--high-check", action="store_true",
                        help="compare model and transistors from 4 to 40 ke- in the high range")
    options = parser.parse_args(arguments)

    folder = post.signoff_dir()
    supply = post.supply_volts()
    header, netlist = environment_file("SIGNOFF_HEADER"), environment_file("SIGNOFF_NETLIST")
    osdi = compile_model(folder)
    files = {"HEADER": header, "NETLIST": netlist, "BUFFER": buffer_netlist(folder)}

    # The transistor runs only need the nominal reset current for their length
    if options.high_check:
        reference, outputs = run_transistors(folder, files, "high", 1, list(HIGH_CHECK), 5e-9)
    else:
        reference, outputs = run_transistors(folder, files, "low", 0, [REFERENCE_CHARGE], 1.1e-9)
    found = characterise(folder, files, supply, [reference])
    transistor = widths(folder, outputs, supply)
    print_parameters(found)

    if options.high_check:
        tots = run_model(folder, osdi, found["parameters"], {"high": list(HIGH_CHECK)}, supply)["high"]
        for charge, measured, modelled in zip(HIGH_CHECK, transistor, tots):
            label = f"{charge / 1000:g}ke"
            post.print_figure(f"tot_{label}_ns", measured * 1e9)
            post.print_figure(f"model_tot_{label}_ns", modelled * 1e9)
            post.print_figure(f"tot_error_{label}_pct", model.percent_error(modelled, measured))
        return 0

    charges = {name: sweep(name) for name in RANGES}
    if REFERENCE_CHARGE not in charges["low"]:
        raise BenchError(f"the low sweep does not hold {REFERENCE_CHARGE} e-")
    tots = run_model(folder, osdi, found["parameters"], charges, supply)
    write_curve(folder / "model_tot.csv", charges, tots)
    for name in RANGES:
        inl, slope, _ = model.straight_line_inl(charges[name], tots[name])
        post.print_figure(f"inl_{name}_pct", inl)
        post.print_figure(f"tot_slope_{name}_ns_per_ke", slope * 1e12)
        post.print_figure(f"model_tot_top_{name}_ns", tots[name][-1] * 1e9)
    post.print_figure("model_threshold_e", model_threshold(folder, osdi, found["parameters"]["low"], supply, "low"))
    post.print_figure("model_threshold_high_e", model_threshold(folder, osdi, found["parameters"]["high"], supply, "high"))
    modelled = tots["low"][charges["low"].index(REFERENCE_CHARGE)]
    post.print_figure("tot_5ke_ns", transistor[0] * 1e9)
    post.print_figure("model_tot_5ke_ns", modelled * 1e9)
    post.print_figure("tot_error_5ke_pct", model.percent_error(modelled, transistor[0]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
