"""A subcircuit with a transistor's gate moved onto a probe net, for loop-gain probes inside a block."""

import math
import re

_PARAMETER = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class ProbeError(ValueError):
    pass


def _logical_lines(text: str) -> list[str]:
    """Lines with SPICE continuations (+) joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ProbeError("the netlist begins with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuit(text: str, name: str) -> tuple[list[str], list[str]]:
    """Ports and body lines of the one subcircuit called name."""
    lines = _logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
              and line.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise ProbeError(f"the netlist defines {name} {len(starts)} times, not once")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        word = lines[end].split()[0].lower()
        if word == ".subckt":
            raise ProbeError(f"{name} holds a nested .subckt")
        if word == ".ends":
            break
    else:
        raise ProbeError(f"{name} has no .ends")
    ports = [token for token in lines[start].split()[2:] if "=" not in token and token.lower() != "params:"]
    return ports, lines[start + 1:end]


def number(text: str) -> float:
    """A SPICE number with its scale factor (4u, 1.5, 2meg)."""
    match = _NUMBER.match(text)
    if not match:
        raise ProbeError(f"{text!r} is not a number")
    return float(match[1]) * _SCALE.get((match[2] or "").lower(), 1.0)


def parameters(line: str) -> dict[str, str]:
    return {match[1].lower(): match[2] for token in line.split() if (match := _PARAMETER.match(token))}


def is_nfet(line: str) -> bool:
    tokens = line.split()
    return tokens[0][0].lower() in "xm" and len(tokens) > 5 and "nfet" in tokens[5].lower()


def gate_width(line: str) -> float:
    """Total gate width of a transistor line in um, W times m."""
    found = parameters(line)
    if "w" not in found:
        raise ProbeError(f"transistor {line.split()[0]} has no W")
    return number(found["w"]) * number(found.get("m", "1"))


def _nets(body: list[str]) -> set[str]:
    nets = set()
    for line in body:
        tokens = line.split()
        if tokens[0][0].lower() in "xmcrdq":
            nets.update(token.lower() for token in tokens[1:] if "=" not in token)
    return nets


def probe_gate(text: str, cell: str, gate: str, ends: tuple[str, str], probe: str,
               renamed: str) -> tuple[str, float, int]:
    """The subcircuit cell as renamed, with the gate of every nfet on gate between ends moved to probe.

    The new subcircuit has gate and probe as two more ports, after the
    cell's own. Net names are matched without regard to case, as ngspice
    does, so the schematic's GN finds an extraction's gn. Returns its text,
    the moved devices' total gate width in um and their count. A missing
    net, no such device or a probe name already in use is an error.
    """
    ports, body = subcircuit(text, cell)
    nets = _nets(body) | {port.lower() for port in ports}
    for net in (gate, *ends):
        if net.lower() not in nets:
            raise ProbeError(f"{cell} has no net {net}; the netlist must keep the schematic's net names")
    if probe.lower() in nets:
        raise ProbeError(f"{cell} already has a net {probe}")
    if gate.lower() in {port.lower() for port in ports}:
        raise ProbeError(f"{gate} is already a port of {cell}")

    width, count, lines = 0.0, 0, []
    for line in body:
        tokens = line.split()
        if (is_nfet(line) and tokens[2].lower() == gate.lower()
                and sorted((tokens[1].lower(), tokens[3].lower())) == sorted(net.lower() for net in ends)):
            width += gate_width(line)
            count += 1
            tokens[2] = probe
            line = " ".join(tokens)
        lines.append(line)
    if count == 0:
        raise ProbeError(f"no nfet of {cell} has its gate on {gate} and its drain and source on {ends[0]} and {ends[1]}")
    header = " ".join([".subckt", renamed, *ports, gate, probe])
    return "\n".join([header, *lines, f".ends {renamed}"]) + "\n", width, count


def same_width(found: float, designed: float, tolerance: float = 0.01) -> None:
    """The probed width of a netlist against the schematic's, within tolerance."""
    if not (math.isfinite(found) and math.isfinite(designed)) or designed <= 0:
        raise ProbeError(f"widths {found} and {designed} um are not usable")
    if not math.isclose(found, designed, rel_tol=tolerance):
        raise ProbeError(f"the netlist moves {found:g} um of gate onto the probe, the schematic {designed:g} um")
