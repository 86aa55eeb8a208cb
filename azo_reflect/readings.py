"""Detector reading files"""

import csv
import math
from dataclasses import dataclass, field

COLUMNS = ["load", "tone_dbm", "v3", "v4", "v5", "v6"]
PORTS = (3, 4, 5, 6)

# The sequencer's idx and ref_on during each reading, which a tester may record beside the
# voltages, and the die's identity
IDX_COLUMNS = ["idx3", "idx4", "idx5", "idx6"]
REF_ON_COLUMNS = ["ref_on3", "ref_on4", "ref_on5", "ref_on6"]
DIE_COLUMN = "die"

# A pair reading beyond this is no detector output
VOLT_LIMIT = 2.0

# Accuracy of one recorded pair reading that the solver's error budget assumes, after the
# tester's averaging over its aperture
METER_ACCURACY = 2e-6

# rms difference of two back-to-back 1 ms readings of one pair from the die's own noise, at
# the worst corner (slow_hot, 0.97 uV in the noise bench, make corners on commit 5e6663e,
# schematic with the extracted cores). Repeats of one state are averaged,
# and repeats farther apart than the meter's span and four of these are not believed.
DIE_NOISE = 1e-6
REPEAT_SPREAD = 2 * METER_ACCURACY + 4 * DIE_NOISE


class ReadingError(ValueError):
    """A reading or load file that cannot be used."""


@dataclass
class Row:
    load: str
    tone_dbm: float | None
    volts: tuple[float, float, float, float]
    idx: tuple[int, int, int, int] | None = None
    ref_on: bool | None = None
    die: str | None = None
    repeats: int = 1


@dataclass
class Readings:
    path: str
    rows: list[Row] = field(default_factory=list)
    has_idx: bool = False
    has_ref_on: bool = False
    has_die: bool = False

    def tone_off(self, load=None, die=None, ref_on=None):
        """Pair offsets of a load: its own tone-off row, the only one of its state, or the file's only one.

        Offsets are shared only when that choice is single, since a file of several dies or
        several records would otherwise lend one die another's offsets.
        """
        every = [r for r in self.rows if r.tone_dbm is None and r.die == die]
        if not every:
            raise ReadingError(f"{self.path}: no tone-off row{'' if die is None else f' of die {die}'}, "
                               "so the pair offsets are unknown")
        own = [r for r in every if r.load == load]
        if len(own) > 1:
            own = [r for r in own if r.ref_on == ref_on]
        if not own and ref_on is not None:
            own = [r for r in every if r.ref_on == ref_on]
        if len(own) == 1:
            return own[0].volts
        if len(every) == 1:
            return every[0].volts
        raise ReadingError(
            f"{self.path}: load {load}{'' if die is None else f' of die {die}'} has no single tone-off row of its "
            f"own and the file holds {len(every)} tone-off rows, so its pair offsets are unknown"
        )

    def offsets(self, row):
        """Pair offsets of a tone-on row."""
        return self.tone_off(row.load, row.die, row.ref_on)

    def dies(self):
        return sorted({r.die for r in self.rows if r.die is not None})

    def test_state(self):
        """The tone-off rows and the tone-on rows read with ref_on low."""
        return Readings(self.path, [r for r in self.rows if r.tone_dbm is None or not r.ref_on], self.has_idx,
                        self.has_ref_on, self.has_die)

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


def _header(cells, path):
    """Which optional column groups a header holds, in their fixed order after the six."""
    header = [cell.strip() for cell in cells]
    optional = [("idx", IDX_COLUMNS), ("ref_on", REF_ON_COLUMNS), ("die", [DIE_COLUMN])]
    found, rest = set(), header[len(COLUMNS):]
    if header[:len(COLUMNS)] == COLUMNS:
        for name, columns in optional:
            if rest[:len(columns)] == columns:
                found.add(name)
                rest = rest[len(columns):]
    if header[:len(COLUMNS)] != COLUMNS or rest:
        raise ReadingError(f"{path}:1: header must be {','.join(COLUMNS)}, optionally followed by "
                           f"{','.join(IDX_COLUMNS)}, then {','.join(REF_ON_COLUMNS)}, then {DIE_COLUMN}; "
                           f"found {','.join(header)}")
    return header, found


def _average(rows, path):
    """One row for each state, the mean of its repeats, refused when the repeats disagree."""
    groups = {}
    for row in rows:
        groups.setdefault((row.die, row.load, row.tone_dbm, row.ref_on), []).append(row)
    merged = []
    for (_, load, tone_dbm, _), group in groups.items():
        if len(group) == 1:
            merged.append(group[0])
            continue
        for n, port in enumerate(PORTS):
            values = [r.volts[n] for r in group]
            spread = max(values) - min(values)
            if spread > REPEAT_SPREAD:
                raise ReadingError(
                    f"{path}: load {load} at tone {'off' if tone_dbm is None else f'{tone_dbm:g} dBm'}: "
                    f"its {len(group)} repeats of v{port} spread over {spread * 1e6:.1f} uV, more than the "
                    f"{REPEAT_SPREAD * 1e6:g} uV that the meter's accuracy and the die's own noise allow, "
                    "so the readings are not believed"
                )
        volts = tuple(sum(r.volts[n] for r in group) / len(group) for n in range(len(PORTS)))
        first = group[0]
        merged.append(Row(load, tone_dbm, volts, first.idx, first.ref_on, first.die, len(group)))
    return merged


def read_readings(path):
    """Read a detector file: load, tone_dbm, v3..v6, then optionally idx3..idx6, ref_on3..ref_on6, die.

    Tone-off rows leave tone_dbm empty. With idx3..idx6, every row must show the sequencer's
    idx 0, 1, 2 and 3 beside v3, v4, v5 and v6, so a file whose columns were filled in
    another order is refused. ref_on3..ref_on6 hold the sequencer's ref_on at each column's
    ready and must agree within a row. Rows of one die, load, tone and state are repeats of
    one reading and are averaged.
    """
    text = read_text(path)
    if not text.strip():
        raise ReadingError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise ReadingError(f"{path}: last line has no end of line, so the file looks truncated")

    table = _table(text, path)
    header, groups = _header(table[0], path)

    readings = Readings(path, has_idx="idx" in groups, has_ref_on="ref_on" in groups, has_die="die" in groups)
    rows = []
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
        extra = dict(zip(header[len(COLUMNS):], (c.strip() for c in cells[len(COLUMNS):])))
        idx = ref_on = die = None
        if readings.has_idx:
            idx = tuple(_index(extra[column], path, line, column) for column in IDX_COLUMNS)
            for column, (port, index) in enumerate(zip(PORTS, idx)):
                if index != column:
                    raise ReadingError(
                        f"{path}:{line}: v{port} was read while idx was {index}, so the columns are not "
                        f"in the order of the detectors (v{port} is read at idx {column})"
                    )
        if readings.has_ref_on:
            flags = [extra[column] for column in REF_ON_COLUMNS]
            if any(flag not in ("0", "1") for flag in flags):
                raise ReadingError(f"{path}:{line}: ref_on3..ref_on6 must read 0 or 1, found {','.join(flags)}")
            if len(set(flags)) != 1:
                raise ReadingError(f"{path}:{line}: ref_on changed within the row ({','.join(flags)}), so its four "
                                   "readings come from two sequences")
            ref_on = flags[0] == "1"
        if readings.has_die:
            die = extra[DIE_COLUMN]
            if not die:
                raise ReadingError(f"{path}:{line}: die is empty")
        rows.append(Row(load, tone_dbm, volts, idx, ref_on, die))

    if not rows:
        raise ReadingError(f"{path}: no readings")
    readings.rows = _average(rows, path)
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
