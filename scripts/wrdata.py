"""Readers for the files and logs that the benches leave in their run folder."""

import bisect
import math
import re


class BenchDataError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise BenchDataError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise BenchDataError(f"{path}: fewer than two data rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise BenchDataError(f"{path}:{number}: {len(words)} fields for {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchDataError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchDataError(f"{path}:{number}: not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    return names, columns


def complex_columns(path, wanted):
    """Scale and complex vectors of an AC wrdata file, by name (each name gives a real and an imaginary column)."""
    names, _ = read_table(path)
    rows = [line.split() for line in open(path) if line.strip()][1:]
    scale = [float(row[0]) for row in rows]
    result = {}
    for name in wanted:
        places = [index for index, each in enumerate(names) if each == name]
        if len(places) != 2:
            raise BenchDataError(f"{path}: vector {name} is not one complex pair")
        real, imaginary = places
        result[name] = [complex(float(row[real]), float(row[imaginary])) for row in rows]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise BenchDataError(f"{path}: frequencies do not rise")
    return scale, result


def column(columns, name, path):
    if name not in columns:
        raise BenchDataError(f"{path}: no vector {name}")
    return columns[name]


def printed_values(path, names):
    """The last value printed as 'name = number' for each name in a run log."""
    try:
        text = open(path).read()
    except OSError as error:
        raise BenchDataError(f"{path}: {error.strerror}") from None
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not found:
            raise BenchDataError(f"{path}: {name} was not printed")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BenchDataError(f"{path}: {name} = {found[-1]} is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchDataError(f"{path}: {name} is not finite")
    return values


def crossings(times, values, level, rising):
    """Interpolated times at which values cross level in one direction."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def value_at(times, values, moment):
    """Values linearly interpolated at a moment within the record."""
    if not times or not times[0] <= moment <= times[-1]:
        raise BenchDataError(f"{moment:.6g} s lies outside the record")
    index = bisect.bisect_left(times, moment)
    if times[index] == moment:
        return values[index]
    share = (moment - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])
