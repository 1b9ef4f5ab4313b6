"""ngspice wrdata tables."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?((\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|nan|inf|infinity)", re.IGNORECASE)


class MeasureError(Exception):
    pass


def number(field):
    return float(field) if NUMBER.fullmatch(field) else None


def read_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    lines = [(index, line.split()) for index, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # blocks
    header = None
    blocks = []
    for index, fields in lines:
        where = f"{path}:{index}"
        values = [number(field) for field in fields]
        if all(value is None for value in values):
            if header is not None and fields != header:
                raise MeasureError(f"{where}: header '{' '.join(fields)}' differs from '{' '.join(header)}'")
            header = fields
            blocks.append([])
            continue
        if header is None:
            raise MeasureError(f"{where}: data before the header line")
        if len(fields) != len(header):
            raise MeasureError(f"{where}: {len(fields)} fields, the header names {len(header)}")
        for field, value in zip(fields, values):
            if value is None or not math.isfinite(value):
                raise MeasureError(f"{where}: '{field}' is not a finite number")
        blocks[-1].append(values)

    for count, rows in enumerate(blocks, 1):
        if not rows:
            raise MeasureError(f"{path}: no data rows in block {count}")
    return columns(header, np.array([row for rows in blocks for row in rows]), path)


def columns(header, data, path):
    table = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in table:
            raise MeasureError(f"{path}: column {name} appears twice")

        # a complex vector is two adjacent columns of one name
        if index + 1 < len(header) and header[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    return table


def read_summary(path):
    """Lines of 'name = value', as ngspice's print writes them."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    entries = []
    for index, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, separator, field = line.rpartition(" = ")
        value = number(field.strip())
        if not separator or not name.strip() or value is None or not math.isfinite(value):
            raise MeasureError(f"{path}:{index}: '{line.strip()}' is not 'name = number'")
        entries.append((name.strip(), value))
    if not entries:
        raise MeasureError(f"{path}: empty file")
    return entries


FALLBACK = "Transient op started"


def read_dc_log(path):
    """ngspice log of a deck whose operating points must be DC solutions; returns its text"""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    if FALLBACK in text:
        raise MeasureError(f"{path}: an operating point fell back to a transient ('{FALLBACK}')")
    return text


def report(tool, measure):
    """Run a post script's measure on signoff's run folder and print its figures; returns the exit code"""
    folder = os.environ.get("SIGNOFF_DIR", "").strip()
    try:
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = measure(Path(folder))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}")
    except MeasureError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
