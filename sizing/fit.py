"""Monomial device models fitted to the sweep"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ["device", "w_um", "l_um", "vds_v", "i_a", "vgs_v", "gm_s", "gms_s", "gds_s", "cgg_f", "cdb_f", "cgg_on_f"]
QUANTITIES = ["vgs_v", "gm_s", "gms_s", "gds_s", "cgg_f", "cdb_f", "cgg_on_f"]
DEVICES = ["nfet", "pfet"]

# Weak-inversion quantities are fitted where the comparator's devices sit; the
# capacitances that do not depend on the current are fitted over every point.
REGION = {"width": (1.0, 8.0), "length": (1.0, 8.0), "current": (2e-9, 20e-9)}
EVERYWHERE = {"cdb_f", "cgg_on_f"}


class SweepError(ValueError):
    pass


@dataclass
class Monomial:
    coefficient: float
    exponents: tuple
    worst_error: float = 0.0

    def __call__(self, *variables):
        value = self.coefficient
        for variable, exponent in zip(variables, self.exponents):
            value = value * variable ** exponent
        return value


def fit_monomial(variables, values):
    """Least squares of log(value) on the logs of the variables."""
    variables = np.asarray(variables, dtype=float)
    values = np.asarray(values, dtype=float)
    if variables.ndim != 2 or variables.shape[0] != values.shape[0]:
        raise ValueError("one row of variables is needed for every value")
    if variables.shape[0] <= variables.shape[1]:
        raise ValueError("more points than exponents are needed")
    if np.any(variables <= 0) or np.any(values <= 0):
        raise ValueError("a monomial fit needs positive data")
    matrix = np.hstack([np.ones((len(values), 1)), np.log(variables)])
    solution, *_ = np.linalg.lstsq(matrix, np.log(values), rcond=None)
    predicted = np.exp(matrix @ solution)
    worst = float(np.max(np.abs(predicted / values - 1)))
    return Monomial(float(math.exp(solution[0])), tuple(float(x) for x in solution[1:]), worst)


def read_sweep(path):
    """Read the sweep table, refusing anything that is not exactly its format."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such sweep file")
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.reader(lines)
    try:
        header = next(reader)
    except StopIteration:
        raise SweepError(f"{path}: empty sweep file") from None
    if header != COLUMNS:
        raise SweepError(f"{path}: header is {header}, expected {COLUMNS}")
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(COLUMNS):
            raise SweepError(f"{path}: row {number} has {len(fields)} fields, expected {len(COLUMNS)}")
        if fields[0] not in DEVICES:
            raise SweepError(f"{path}: row {number} names device {fields[0]!r}")
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise SweepError(f"{path}: row {number} holds a field that is not a number") from None
        if not all(math.isfinite(x) and x > 0 for x in numbers):
            raise SweepError(f"{path}: row {number} holds a value that is not positive and finite")
        rows.append(dict(zip(COLUMNS, [fields[0]] + numbers)))
    for device in DEVICES:
        if sum(row["device"] == device for row in rows) < 8:
            raise SweepError(f"{path}: too few {device} points to fit")
    return rows


def inside(row):
    return all(low <= row[key] <= high for key, (low, high) in
               zip(("w_um", "l_um", "i_a"), REGION.values()))


def fit_devices(rows):
    """Fit every quantity of each device against W, L and I."""
    models = {}
    for device in DEVICES:
        models[device] = {}
        for quantity in QUANTITIES:
            points = [row for row in rows if row["device"] == device
                      and (quantity in EVERYWHERE or inside(row))]
            variables = [[row["w_um"], row["l_um"], row["i_a"]] for row in points]
            models[device][quantity] = fit_monomial(variables, [row[quantity] for row in points])
    return models


def load_models(path):
    return fit_devices(read_sweep(path))
