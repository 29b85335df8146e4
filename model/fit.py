#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fit.py    DCO model parameters from a code table
# ----------------------------------------------------------------------------
import csv
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("coarse", "fine", "vctrl", "freq_hz")
VMID    = 0.6

# Sanity ranges of a table row
COARSE_CODES = (0, 63)
FINE_CODES   = (0, 127)
VCTRL_RANGE  = (0.0, 1.3)      # V
FREQ_RANGE   = (1e9, 20e9)     # Hz

PARAMETERS = ("f_base", "coarse_step", "lsb_step", "msb_step", "kv", "kv2")


class FitError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def read_table(path):
    """Columns of a code table CSV as float arrays, checked.

    The frequency may be given as freq_hz or as f_ghz (the dco bench's
    table). Rows of kind startup are left out, because they hold the start
    of oscillation.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"code table {path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        header = [name.strip() for name in (reader.fieldnames or [])]
        unit, source = (1.0, "freq_hz") if "freq_hz" in header else (1e9, "f_ghz")
        wanted = list(COLUMNS[:-1]) + [source]
        missing = [name for name in wanted if name not in header]
        if missing:
            raise FitError(f"code table {path} lacks columns {missing}")
        rows = []
        for number, row in enumerate(reader, start=2):
            row = {key.strip(): value for key, value in row.items() if key is not None}
            if (row.get("kind") or "").strip() == "startup":
                continue
            try:
                values = [float(row[name]) for name in wanted]
            except (TypeError, ValueError):
                raise FitError(f"code table {path} line {number} is garbled: {row}") from None
            rows.append(values[:-1] + [values[-1] * unit])
    if not rows:
        raise FitError(f"code table {path} has no rows")
    data = np.array(rows)
    return check_table({name: data[:, index] for index, name in enumerate(COLUMNS)})


def check_table(table):
    """Raise on a table whose values cannot be a DCO code table."""
    for name in COLUMNS:
        if name not in table:
            raise FitError(f"code table lacks column {name}")
    columns = [np.asarray(table[name], dtype=float) for name in COLUMNS]
    if len({column.shape for column in columns}) != 1 or columns[0].ndim != 1:
        raise FitError("code table columns differ in length")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise FitError("code table holds a value that is not finite")
    if columns[0].size == 0:
        raise FitError("code table has no rows")
    coarse, fine, vctrl, freq = columns
    for name, codes, (low, high) in (("coarse", coarse, COARSE_CODES), ("fine", fine, FINE_CODES)):
        if np.any(codes != np.round(codes)) or np.any(codes < low) or np.any(codes > high):
            raise FitError(f"{name} codes must be whole numbers from {low} to {high}")
    if np.any(vctrl < VCTRL_RANGE[0]) or np.any(vctrl > VCTRL_RANGE[1]):
        raise FitError(f"vctrl must lie in {VCTRL_RANGE[0]} to {VCTRL_RANGE[1]} V")
    if np.any(freq < FREQ_RANGE[0]) or np.any(freq > FREQ_RANGE[1]):
        raise FitError(f"freq_hz must lie in {FREQ_RANGE[0]:g} to {FREQ_RANGE[1]:g} Hz")
    return dict(zip(COLUMNS, columns))


# ----------------------------------------------------------------------------
# Model and fit
# ----------------------------------------------------------------------------

def design(coarse, fine, vctrl, vmid=VMID):
    """Columns of the linear model, in the order of PARAMETERS."""
    fine = np.asarray(fine, dtype=float)
    lsb = np.mod(fine, 4)
    msb = np.floor(fine / 4)
    dv = np.asarray(vctrl, dtype=float) - vmid
    return np.column_stack([np.ones_like(dv), np.asarray(coarse, dtype=float),
                            lsb, msb, dv, dv * dv])


def frequency(parameters, coarse, fine, vctrl, vmid=VMID):
    weights = np.array([parameters[name] for name in PARAMETERS])
    return design(coarse, fine, vctrl, vmid) @ weights


def fit(table, vmid=VMID):
    """Least-squares fit of the DCO parameters (Hz and Hz/V).

    kv2 is fitted only when the table holds three or more VCTRL levels, and
    is 0 otherwise. Returns the parameters with the rms and largest residual.
    """
    table = check_table(table)
    matrix = design(table["coarse"], table["fine"], table["vctrl"], vmid)
    quadratic = np.unique(table["vctrl"]).size >= 3
    used = list(PARAMETERS) if quadratic else list(PARAMETERS[:-1])
    matrix = matrix[:, :len(used)]

    # Scale the columns so that the rank test sees each one at unit size.
    scale = np.max(np.abs(matrix), axis=0)
    if np.any(scale == 0) or np.linalg.matrix_rank(matrix / scale) < len(used):
        raise FitError("code table does not vary coarse, fine LSB, fine MSB and vctrl "
                       "independently, so the steps cannot be told apart")
    solution, *_ = np.linalg.lstsq(matrix / scale, table["freq_hz"], rcond=None)
    solution = solution / scale

    parameters = dict(zip(used, solution))
    parameters.setdefault("kv2", 0.0)
    residual = table["freq_hz"] - frequency(parameters, table["coarse"], table["fine"],
                                            table["vctrl"], vmid)
    parameters["residual_rms_hz"] = float(np.sqrt(np.mean(residual ** 2)))
    parameters["residual_max_hz"] = float(np.max(np.abs(residual)))
    return {key: float(value) for key, value in parameters.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: fit.py TABLE.csv", file=sys.stderr)
        return 2
    for name, value in fit(read_table(argv[0])).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
