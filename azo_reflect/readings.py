"""Detector reading files"""

import csv
import math
from dataclasses import dataclass, field

COLUMNS = ["load", "tone_dbm", "v3", "v4", "v5", "v6"]
PORTS = (3, 4, 5, 6)

# The sequencer's idx during each reading, which a tester may record beside the voltages
IDX_COLUMNS = ["idx3", "idx4", "idx5", "idx6"]

# A pair reading beyond this is no detector output
VOLT_LIMIT = 2.0


class ReadingError(ValueError):
    """A reading or load file that cannot be used."""


@dataclass
class Row:
    load: str
    tone_dbm: float | None
    volts: tuple[float, float, float, float]
    idx: tuple[int, int, int, int] | None = None


@dataclass
class Readings:
    path: str
    rows: list[Row] = field(default_factory=list)
    has_idx: bool = False

    def tone_off(self, load=None):
        """Pair offsets of a load: its own tone-off row, or the file's only tone-off row.

        Offsets are shared only when the file holds a single tone-off row, since a file of
        several dies or several records would otherwise lend one die another's offsets.
        """
        every = [r for r in self.rows if r.tone_dbm is None]
        if not every:
            raise ReadingError(f"{self.path}: no tone-off row, so the pair offsets are unknown")
        own = [r for r in every if r.load == load]
        if own:
            return own[0].volts
        if len(every) == 1:
            return every[0].volts
        raise ReadingError(
            f"{self.path}: load {load} has no tone-off row of its own and the file holds "
            f"{len(every)} tone-off rows, so its pair offsets are unknown"
        )

    def tone_on(self):
        return [r for r in self.rows if r.tone_dbm is not None]


def read_text(path):
    """Whole text of a file, refused when it cannot be read or is not UTF-8 text."""
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            text = handle.read()
    except OSError as error:
        raise ReadingError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise ReadingError(f"{path}: not UTF-8 text (byte {error.start}), so not a reading file") from None
    if "\x00" in text:
        raise ReadingError(f"{path}: holds NUL bytes, so it is a binary file and not a reading file")
    return text


def _table(text, path):
    try:
        return list(csv.reader(text.splitlines()))
    except csv.Error as error:
        raise ReadingError(f"{path}: not a CSV file: {error}") from None


def _number(text, path, line, column):
    try:
        value = float(text)
    except ValueError:
        raise ReadingError(f"{path}:{line}: {column} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReadingError(f"{path}:{line}: {column} is not finite: {text!r}")
    return value


def _index(text, path, line, column):
    if text not in ("0", "1", "2", "3"):
        raise ReadingError(f"{path}:{line}: {column} is not a pair index 0 to 3: {text!r}")
    return int(text)


def read_readings(path):
    """Read a detector file with columns load, tone_dbm, v3..v6 and optionally idx3..idx6.

    Tone-off rows leave tone_dbm empty. With idx3..idx6, every row must show the sequencer's
    idx 0, 1, 2 and 3 beside v3, v4, v5 and v6, so a file whose columns were filled in
    another order is refused.
    """
    text = read_text(path)
    if not text.strip():
        raise ReadingError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise ReadingError(f"{path}: last line has no end of line, so the file looks truncated")

    table = _table(text, path)
    header = [cell.strip() for cell in table[0]]
    if header not in (COLUMNS, COLUMNS + IDX_COLUMNS):
        raise ReadingError(f"{path}:1: header must be {','.join(COLUMNS)}, optionally followed by "
                           f"{','.join(IDX_COLUMNS)}; found {','.join(header)}")

    readings = Readings(path, has_idx=len(header) > len(COLUMNS))
    seen = set()
    for line, cells in enumerate(table[1:], start=2):
        if not cells or all(not c.strip() for c in cells):
            raise ReadingError(f"{path}:{line}: blank line")
        if len(cells) != len(header):
            raise ReadingError(f"{path}:{line}: {len(cells)} fields, expected {len(header)}")
        load = cells[0].strip()
        if not load:
            raise ReadingError(f"{path}:{line}: load name is empty")
        tone = cells[1].strip()
        tone_dbm = None if tone == "" else _number(tone, path, line, "tone_dbm")
        volts = tuple(_number(c.strip(), path, line, COLUMNS[2 + k]) for k, c in enumerate(cells[2:6]))
        if any(abs(v) > VOLT_LIMIT for v in volts):
            raise ReadingError(f"{path}:{line}: a pair reading exceeds {VOLT_LIMIT} V")
        key = (load, tone_dbm)
        if key in seen:
            raise ReadingError(f"{path}:{line}: load {load} at tone {tone or 'off'} appears twice")
        seen.add(key)
        idx = None
        if readings.has_idx:
            idx = tuple(_index(c.strip(), path, line, IDX_COLUMNS[k]) for k, c in enumerate(cells[6:]))
            for column, (port, index) in enumerate(zip(PORTS, idx)):
                if index != column:
                    raise ReadingError(
                        f"{path}:{line}: v{port} was read while idx was {index}, so the columns are not "
                        f"in the order of the detectors (v{port} is read at idx {column})"
                    )
        readings.rows.append(Row(load, tone_dbm, volts, idx))

    if not readings.rows:
        raise ReadingError(f"{path}: no readings")
    return readings


def read_loads(path):
    """Read known loads: columns load, re, im (reflection coefficient in 50 ohm)."""
    text = read_text(path)
    if not text.strip():
        raise ReadingError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise ReadingError(f"{path}: last line has no end of line, so the file looks truncated")

    table = _table(text, path)
    if [c.strip() for c in table[0]] != ["load", "re", "im"]:
        raise ReadingError(f"{path}:1: header must be load,re,im")
    loads = {}
    for line, cells in enumerate(table[1:], start=2):
        if len(cells) != 3:
            raise ReadingError(f"{path}:{line}: {len(cells)} fields, expected 3")
        name = cells[0].strip()
        if not name or name in loads:
            raise ReadingError(f"{path}:{line}: load name empty or repeated")
        gamma = complex(_number(cells[1], path, line, "re"), _number(cells[2], path, line, "im"))
        if abs(gamma) >= 1:
            raise ReadingError(f"{path}:{line}: |gamma| of {name} is not below 1")
        loads[name] = gamma
    if not loads:
        raise ReadingError(f"{path}: no loads")
    return loads
