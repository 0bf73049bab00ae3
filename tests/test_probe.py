from pathlib import Path

import pytest

from wradcount.probe import ProbeError, number, probe_gate, same_width, subcircuit

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = (ROOT / "tests" / "cases" / "amp_extracted.spice").read_text()
SCHEMATIC = (ROOT / "spice" / "wrc_amplifier.spice").read_text()


def probe(text, **changes):
    arguments = {"cell": "wrc_amplifier", "gate": "GN", "ends": ("NS", "VSS"), "probe": "GATE",
                 "renamed": "wrc_amplifier_probe"} | changes
    return probe_gate(text, **arguments)


def body_of(text):
    return [line.split() for line in subcircuit(text, "wrc_amplifier_probe")[1]]


def test_extracted_fingers_move_to_the_probe():
    text, width, count = probe(EXTRACTED)
    assert (width, count) == (12.0, 2)
    devices = {tokens[0]: tokens for tokens in body_of(text)}
    assert devices["X18"][1:5] == ["ns", "GATE", "VSS", "VSS"]
    assert devices["X23"][1:6] == ["VSS", "GATE", "ns", "VSS", "sky130_fd_pr__nfet_01v8"]

    # Feedback capacitors, wiring, the range switch and the DC element stay on gn
    assert devices["X17"][1:3] == ["ns", "gn"]
    assert devices["X28"][1:3] == ["AOUT", "gn"]
    assert devices["Cw5"][1:3] == ["AOUT", "gn"]
    assert devices["X30"][1:4] == ["fx", "RANGE", "gn"]
    assert devices["X49"][1:4] == ["gn", "rg", "ns"]
    assert sum(tokens.count("GATE") for tokens in devices.values()) == 2


def test_ports_and_name():
    text, _, _ = probe(EXTRACTED)
    ports, _ = subcircuit(text, "wrc_amplifier_probe")
    assert ports == ["IN", "AOUT", "VB_AMP", "VCASP", "VCASN", "RANGE", "VDD", "VSS", "GN", "GATE"]
    assert text.rstrip().endswith(".ends wrc_amplifier_probe")
    with pytest.raises(ProbeError, match="0 times"):
        subcircuit(text, "wrc_reset")


def test_schematic_and_extraction_agree():
    text, width, count = probe(SCHEMATIC)
    assert count == 1
    assert width == pytest.approx(12.0)
    assert [tokens[2] for tokens in body_of(text) if tokens[0] == "XMG"] == ["GATE"]
    same_width(probe(EXTRACTED)[1], width)


def test_a_finger_lost_to_another_net_fails():
    renamed = EXTRACTED.replace("X23 VSS gn ns VSS", "X23 VSS a_312_870# ns VSS")
    _, width, count = probe(renamed)
    assert (width, count) == (6.0, 1)
    with pytest.raises(ProbeError, match="6 um .* 12 um"):
        same_width(width, 12.0)


def test_other_names_fail():
    with pytest.raises(ProbeError, match="no net GN"):
        probe(EXTRACTED.replace(" gn", " a_100_200#"))
    with pytest.raises(ProbeError, match="no net NS"):
        probe(EXTRACTED.replace(" ns", " a_7_9#"))
    with pytest.raises(ProbeError, match="no nfet"):
        probe(EXTRACTED, ends=("NS", "VDD"))
    with pytest.raises(ProbeError, match="no nfet"):
        probe(EXTRACTED.replace("sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29", "sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29")
              .replace("+ sky130_fd_pr__nfet_01v8", "+ sky130_fd_pr__pfet_01v8"))
    with pytest.raises(ProbeError, match="already has a net"):
        probe(EXTRACTED, probe="rg")
    with pytest.raises(ProbeError, match="0 times"):
        probe(EXTRACTED, cell="wrc_amp")


@pytest.mark.parametrize("text, message", [
    ("", "0 times"),
    (".subckt wrc_amplifier IN AOUT VSS\nX1 a GN b VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n", "no .ends"),
    ("+ w=1\n.subckt wrc_amplifier IN\n.ends\n", "continuation"),
    (EXTRACTED + EXTRACTED, "2 times"),
    (EXTRACTED.replace(" w=6 l=0.5", " l=0.5", 1), "no W"),
    (EXTRACTED.replace(" w=6 l=0.5", " w=6x l=0.5", 1), "not a number"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(ProbeError, match=message):
        probe(text)


def test_numbers():
    assert number("4") == 4.0
    assert number("0.5") == 0.5
    assert number("12u") == pytest.approx(12e-6)
    assert number("2meg") == pytest.approx(2e6)
    assert number("1.5e-3") == pytest.approx(1.5e-3)
    with pytest.raises(ProbeError):
        number("w")


@pytest.mark.parametrize("found, designed", [(12.0, 12.06), (12.06, 12.0)])
def test_width_within_one_percent(found, designed):
    same_width(found, designed)


@pytest.mark.parametrize("found, designed", [(12.0, 24.0), (24.0, 12.0), (12.0, 0.0), (float("nan"), 12.0)])
def test_width_apart_fails(found, designed):
    with pytest.raises(ProbeError):
        same_width(found, designed)
