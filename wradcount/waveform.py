"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from collections.abc import Iterator, Mapping
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


class Waveforms(Mapping):
    """Columns of one wrdata file by the names ngspice gave them."""

    def __init__(self, columns: dict[str, np.ndarray], source: str = "<text>"):
        self._columns = dict(columns)
        self.source = source
        self._folded: dict[str, str] = {}
        for name in self._columns:
            self._folded.setdefault(name.lower(), name)

    def __getitem__(self, name: str) -> np.ndarray:
        return self._columns[name]

    def __iter__(self) -> Iterator[str]:
        return iter(self._columns)

    def __len__(self) -> int:
        return len(self._columns)

    @property
    def scale_name(self) -> str:
        return next(iter(self._columns))

    @property
    def scale(self) -> np.ndarray:
        return self._columns[self.scale_name]

    def lookup(self, name: str) -> np.ndarray:
        """Column by name, ignoring case (v(XDUT.DOUT) finds v(xdut.dout))."""
        if name in self._columns:
            return self._columns[name]
        try:
            return self._columns[self._folded[name.lower()]]
        except KeyError:
            known = ", ".join(self._columns)
            raise KeyError(f"{self.source}: no vector {name!r} (has {known})") from None


def parse_wrdata(text: str, source: str = "<text>") -> Waveforms:
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{source}: file is empty")

    names = lines[0].split()
    if _is_number(names[0]):
        raise WaveformError(f"{source}: first line holds numbers, not vector names (set wr_vecnames)")
    if len(names) < 2:
        raise WaveformError(f"{source}: header names a scale but no vector")
    for name in names:
        if _is_number(name):
            raise WaveformError(f"{source}: header field {name!r} is a number, not a vector name")
    folded = [name.lower() for name in names]
    # Writing a whole plot (wrdata all) repeats its scale as a vector of its own.
    scale_copies = [index for index in range(1, len(names)) if folded[index] == folded[0]]
    others = [name for index, name in enumerate(folded) if index not in scale_copies]
    if len(set(others)) != len(others):
        # A complex vector is written as two columns under one name.
        raise WaveformError(
            f"{source}: repeated vector name in header ({' '.join(names)}); "
            "write magnitudes (vm, vdb) rather than complex vectors")
    if len(lines) < 2:
        raise WaveformError(f"{source}: header but no data rows")

    # rows
    rows = np.empty((len(lines) - 1, len(names)))
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(
                f"{source}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            rows[number - 2] = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{source}: line {number} holds a non-numeric field: {line.strip()!r}") from None

    # sanity
    bad = ~np.isfinite(rows)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WaveformError(f"{source}: line {row + 2} has {rows[row, column]} in {names[column]}")
    scale = rows[:, 0]
    for index in scale_copies:
        if not np.array_equal(rows[:, index], scale):
            raise WaveformError(f"{source}: column {index + 1} repeats the scale's name {names[0]} with other values")
    if scale_copies:
        kept = [index for index in range(len(names)) if index not in scale_copies]
        rows = rows[:, kept]
        names = [names[index] for index in kept]
    steps = np.diff(scale)
    if (steps < 0).any():
        row = int(np.argmax(steps < 0))
        raise WaveformError(
            f"{source}: scale {names[0]} does not increase at line {row + 3} "
            f"({scale[row]:g} then {scale[row + 1]:g})")

    # ngspice steps in femtoseconds next to a breakpoint, which its 11 printed digits can
    # round to one time; the later row of such a pair is the state after the breakpoint.
    keep = np.append(steps > 0, True)
    if keep.sum() < 2:
        raise WaveformError(f"{source}: scale {names[0]} holds a single point")
    rows = rows[keep]

    return Waveforms({name: rows[:, index].copy() for index, name in enumerate(names)}, source)


def read_wrdata(path: str | Path) -> Waveforms:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file (did the simulation write it?)") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None
    return parse_wrdata(text, str(path))


def _is_number(field: str) -> bool:
    try:
        float(field)
    except ValueError:
        return False
    return True
