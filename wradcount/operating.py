"""Operating point of every MOS from ngspice's `show all : vds vdsat id` tables."""

import math

PARAMETERS = ("vds", "vdsat", "id")
_MOS_KIND = "BSIM4"


def parse_show(text: str) -> dict[str, dict[str, float]]:
    """MOS devices and their vds, vdsat and id from the tables that `show` prints.

    ngspice prints up to three devices a table, under a title line that
    names the model kind. Tables of other kinds (capacitors, sources) are
    skipped. A MOS table whose rows are missing or not numbers is an error.
    """
    devices: dict[str, dict[str, float]] = {}
    kind = ""
    names: list[str] = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0].endswith(":") and len(fields) > 1:
            kind, names = fields[0], []
            continue
        if fields[0] == "device":
            names = fields[1:]
            if _MOS_KIND in kind:
                for name in names:
                    if name in devices:
                        raise ValueError(f"line {number}: device {name} appears twice")
                    devices[name] = {}
            continue
        if fields[0] in PARAMETERS and _MOS_KIND in kind:
            values = fields[1:]
            if not names or len(values) != len(names):
                raise ValueError(f"line {number}: {fields[0]} row does not match its device row")
            for name, value in zip(names, values):
                try:
                    number_value = float(value)
                except ValueError:
                    raise ValueError(f"line {number}: {name} has {fields[0]} {value!r}") from None
                if not math.isfinite(number_value):
                    raise ValueError(f"line {number}: {name} has {fields[0]} {value}")
                devices[name][fields[0]] = number_value
    if not devices:
        raise ValueError("no MOS table in the text")
    for name, values in devices.items():
        missing = [parameter for parameter in PARAMETERS if parameter not in values]
        if missing:
            raise ValueError(f"{name} lacks {', '.join(missing)}")
    return devices


def saturation_margins(devices, prefix: str, min_current: float = 1e-9,
                       min_vds: float = 0.05) -> list[tuple[float, str]]:
    """|vds| - |vdsat| of every device under prefix that conducts with some voltage across it.

    A device carrying more than min_current with more than min_vds across it
    is taken to be one that must be saturated. Switches that are off and
    devices in triode by design (series stacks, closed switches, pseudo-
    resistors) fall outside. The list is sorted, smallest margin first.
    """
    margins = [
        (abs(values["vds"]) - abs(values["vdsat"]), name)
        for name, values in devices.items()
        if name.lower().startswith(prefix.lower())
        and abs(values["id"]) > min_current and abs(values["vds"]) > min_vds
    ]
    if not margins:
        raise ValueError(f"no conducting device under {prefix!r}")
    return sorted(margins)
