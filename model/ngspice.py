"""Reading ngspice netlists, logs and results"""

import math
import os
import re
from dataclasses import dataclass

import numpy as np

from model.errors import ModelError


class Values(dict):
    """A dictionary whose missing names are a model error, not a crash."""

    def __missing__(self, name):
        raise ModelError(f"no value or column named {name}")


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str
    parameters: dict


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    elements: tuple

    def element(self, name):
        for element in self.elements:
            if element.name == name:
                return element
        raise ModelError(f"subcircuit {self.name} has no element {name}")


def _logical_lines(text):
    """Lines with comments removed and continuations joined, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(" $ ")[0].split("\t$ ")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ModelError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def _element(number, tokens):
    """An element line split into nodes, model (or value) and parameters."""
    name = tokens[0]
    words = []
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise ModelError(f"line {number}: unreadable parameter '{token}'")
            parameters[key] = value
        elif parameters:
            raise ModelError(f"line {number}: '{token}' after the parameters of {name}")
        else:
            words.append(token)

    # two-terminal primitives carry a value, everything else ends with its model
    if name[0] in "rcl" and len(words) == 3:
        return Element(name, tuple(words[:2]), words[2], parameters)
    if len(words) < 2:
        raise ModelError(f"line {number}: {name} has no nodes or no model")
    return Element(name, tuple(words[:-1]), words[-1], parameters)


def parse_subcircuits(text):
    """Every subcircuit of a netlist, by lower-case name, with its elements."""
    subcircuits = {}
    current = None
    for number, line in _logical_lines(text):
        tokens = line.lower().replace(" =", "=").replace("= ", "=").split()
        first = tokens[0]
        if first == ".subckt":
            if current is not None:
                raise ModelError(f"line {number}: subcircuit {tokens[1:2]} inside {current[0]}")
            if len(tokens) < 3:
                raise ModelError(f"line {number}: a subcircuit needs a name and ports")
            ports = tuple(token for token in tokens[2:] if "=" not in token)
            current = (tokens[1], ports, [])
        elif first == ".ends":
            if current is None:
                raise ModelError(f"line {number}: .ends with no subcircuit open")
            name, ports, elements = current
            if name in subcircuits:
                raise ModelError(f"line {number}: subcircuit {name} is defined twice")
            subcircuits[name] = Subcircuit(name, ports, tuple(elements))
            current = None
        elif current is not None and not first.startswith("."):
            current[2].append(_element(number, tokens))
    if current is not None:
        raise ModelError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_values(path):
    """Every 'name = number' line of a file that ngspice's print wrote, as a dictionary."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    values = Values()
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            match = VALUE_LINE.match(line)
            if not match:
                raise ModelError(f"{path}: unreadable line '{line.rstrip()}'")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"{path}: '{match.group(2)}' is not a number") from None
            if not math.isfinite(value):
                raise ModelError(f"{path}: {match.group(1)} is {value}")
            values[match.group(1).lower()] = value
    if not values:
        raise ModelError(f"{path}: no values")
    return values


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by vector name."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) < 2:
        raise ModelError(f"{path}: no header of vector names")
    if any(not re.match(r"^[A-Za-z_@]", name) for name in header):
        raise ModelError(f"{path}: the first line is not a header of vector names")
    if len(rows) < 2:
        raise ModelError(f"{path}: fewer than two rows")
    if any(len(row) != len(header) for row in rows):
        raise ModelError(f"{path}: a row does not have {len(header)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ModelError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: holds a value that is not finite")

    # a name written twice must hold the same column both times
    columns = Values()
    for index, name in enumerate(header):
        key = name.lower()
        if key in columns and not np.array_equal(columns[key], data[:, index]):
            raise ModelError(f"{path}: two different columns are named {name}")
        columns[key] = data[:, index]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: the scale {header[0]} does not rise")
    return header[0].lower(), columns


FAILURE_LINE = re.compile(
    r"^\s*error\b|aborted|doanalyses|no such vector|transient op|singular matrix|timestep too small"
    r"|could not find|unknown subckt|undefined",
    re.IGNORECASE)


def failures(log):
    """The lines of an ngspice log that report a failed, stopped or doubtful simulation."""
    return [line.strip() for line in log.splitlines() if FAILURE_LINE.search(line)]
