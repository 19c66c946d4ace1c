"""Readers for what the benches leave in their run folder."""
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class InputError(Exception):
    pass


def run_folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def locate(name):
    if os.path.isabs(name) or os.path.exists(name):
        return name
    return os.path.join(run_folder(), name)


def read_points(path, fields):
    """Rows of `point: key value key value ...` lines that carry every field."""
    try:
        text = open(locate(path)).read()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}")
    rows = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("point:"):
            continue
        words = line[len("point:"):].split()
        if len(words) % 2:
            raise InputError(f"unpaired point line: {line}")
        row = dict(zip(words[0::2], words[1::2]))
        missing = [field for field in fields if field not in row]
        if missing:
            raise InputError(f"point line lacks {missing}: {line}")
        for field in fields:
            value = row[field]
            if field != "code" and not re.fullmatch(NUMBER, value):
                raise InputError(f"{field} is not a number: {line}")
        rows.append(row)
    if not rows:
        raise InputError(f"no point lines in {path}")
    return rows


def read_table(path, columns=None):
    """A wrdata table written with wr_singlescale and wr_vecnames."""
    import numpy as np
    try:
        lines = open(locate(path)).read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}")
    if not lines:
        raise InputError(f"{path} is empty")
    names = lines[0].split()
    if not names or re.fullmatch(NUMBER, names[0]):
        raise InputError(f"{path} has no header of vector names")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise InputError(f"{path} holds a value that is not a number")
    if data.ndim != 2 or data.shape[0] < 4 or data.shape[1] != len(names):
        raise InputError(f"{path} has a ragged or short table")
    if columns is not None and data.shape[1] < columns:
        raise InputError(f"{path} has {data.shape[1]} columns, {columns} needed")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise InputError(f"{path} has a time column that does not rise")
    return names, data


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
