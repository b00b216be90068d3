"""Model parameters from the block simulations of the model bench.

Currents are signal currents in uA: the memory current less the standing current J that the pin's
sink carries at the same corner and sample.
"""

import math
from pathlib import Path

import numpy as np

from .datafile import DataError, read_table

MEMORY_RANGE_UA = (2.0, 14.0)
PARAMETERS = (
    "input_c0", "input_c1", "input_c2", "input_c3",
    "hold_a_c0", "hold_a_c1", "hold_a_c2", "hold_a_c3",
    "hold_b_c0", "hold_b_c1", "hold_b_c2", "hold_b_c3",
    "doubler_gain", "doubler_offset", "doubler_c2", "doubler_c3", "residue_c2", "residue_c3",
    "sub1", "sub2", "thr_lo", "thr_hi", "noise",
)
IDEAL = {
    "input_c0": 0.0, "input_c1": 1.0, "input_c2": 0.0, "input_c3": 0.0,
    "hold_a_c0": 0.0, "hold_a_c1": 0.0, "hold_a_c2": 0.0, "hold_a_c3": 0.0,
    "hold_b_c0": 0.0, "hold_b_c1": 0.0, "hold_b_c2": 0.0, "hold_b_c3": 0.0,
    "doubler_gain": 2.0, "doubler_offset": 0.0, "doubler_c2": 0.0, "doubler_c3": 0.0,
    "residue_c2": 0.0, "residue_c3": 0.0, "sub1": 4.0, "sub2": 8.0, "thr_lo": 3.0, "thr_hi": 5.0, "noise": 0.0,
}
STANDING_RANGE_UA = (3.0, 5.0)


class FitError(ValueError):
    pass


def _points(x, y, name, least, span):
    x = np.asarray(x, dtype=float).ravel()
    y = np.asarray(y, dtype=float).ravel()
    if x.size != y.size:
        raise FitError(f"{name}: {x.size} and {y.size} values differ in number")
    if x.size < least:
        raise FitError(f"{name}: need at least {least} points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{name}: non-finite value")
    if np.ptp(x) < span:
        raise FitError(f"{name}: the points span only {np.ptp(x):.3g} uA, need {span} uA")
    return x, y


def fit_input(pin, held):
    """Memory A's held signal against the pin current: cubic (c0, c1, c2, c3) and worst misfit in uA."""
    p, h = _points(pin, held, "input", 5, 6.0)
    coefficients = np.polynomial.polynomial.polyfit(p, h, 3)
    misfit = h - np.polynomial.polynomial.polyval(p, coefficients)
    return tuple(float(c) for c in coefficients), float(np.max(np.abs(misfit)))


def fit_hold(sampled, held, shifted=None):
    """Cubic hold error e(s) = held - sampled: (c0, c1, c2, c3), worst misfit and shift, in uA.

    Points flagged in shifted were sampled from another driver (memory A from the pin). They share
    the cubic's shape and take a constant of their own, returned as the shift, so at least one point
    must be unflagged.
    """
    s, h = _points(sampled, held, "hold", 5, 4.0)
    flags = np.zeros(s.size, dtype=bool) if shifted is None else np.asarray(shifted, dtype=bool).ravel()
    if flags.size != s.size:
        raise FitError("hold: the flags and the points differ in number")
    if flags.all():
        raise FitError("hold: every point is shifted, so the cubic has no constant")
    columns = [np.ones_like(s), s, s**2, s**3]
    if flags.any():
        columns.append(flags.astype(float))
    a = np.column_stack(columns)
    if a.shape[0] <= a.shape[1]:
        raise FitError(f"hold: {a.shape[0]} points leave no check on {a.shape[1]} coefficients")
    solution, *_ = np.linalg.lstsq(a, h - s, rcond=None)
    misfit = (h - s) - a @ solution
    shift = float(solution[4]) if flags.any() else 0.0
    return tuple(float(c) for c in solution[:4]), float(np.max(np.abs(misfit))), shift


def fit_stage(sweeps, standing):
    """Doubler gain, offset and curvature and both digit sources from dc sweeps of the held current.

    sweeps maps the digit d (0, 1, 2) to (held, sampled) arrays in uA of signal. The residue r that
    the sampling memory takes follows from the held current h as

        r = gain h + c2 h^2 + c3 h^3 + offset - sub(d) + k2 r^2 + k3 r^3

    where the terms in r stand for the doubler's output moving with the level of the residue node.
    Only points whose residue keeps the sampling memory inside its range enter the fit.
    """
    if sorted(sweeps) != [0, 1, 2]:
        raise FitError("stage: need sweeps for the digits 0, 1 and 2")
    low, high = (limit - standing for limit in MEMORY_RANGE_UA)
    rows, targets = [], []
    for digit, (held, sampled) in sweeps.items():
        held = np.asarray(held, dtype=float)
        sampled = np.asarray(sampled, dtype=float)
        if held.size != sampled.size:
            raise FitError(f"stage: digit {digit} has sweeps of different lengths")
        inside = (sampled >= low) & (sampled <= high)
        if np.count_nonzero(inside) < 5:
            raise FitError(f"stage: digit {digit} has fewer than five points in the memory range")
        for x, r in zip(held[inside], sampled[inside]):
            rows.append([x, x * x, x**3, 1.0, -1.0 * (digit == 1), -1.0 * (digit == 2), r * r, r**3])
            targets.append(r)
    a, b = np.array(rows), np.array(targets)
    solution, *_ = np.linalg.lstsq(a, b, rcond=None)
    residual = b - a @ solution
    gain, c2, c3, offset, sub1, sub2, k2, k3 = (float(v) for v in solution)
    return {
        "doubler_gain": gain,
        "doubler_c2": c2,
        "doubler_c3": c3,
        "doubler_offset": offset,
        "residue_c2": k2,
        "residue_c3": k3,
        "sub1": sub1,
        "sub2": sub2,
        "stage_fit_rms": float(np.sqrt(np.mean(residual**2))),
        "stage_fit_worst": float(np.max(np.abs(residual))),
    }


def stage_residue(values, held, digit, steps=20):
    """The residue of the fitted stage for the held current and the digit, by fixed-point steps."""
    sub = (0.0, values["sub1"], values["sub2"])[digit]
    h = np.asarray(held, dtype=float)
    linear = (values["doubler_offset"] + h * (values["doubler_gain"] + h * (values["doubler_c2"]
              + h * values["doubler_c3"])) - sub)
    r = linear
    for _ in range(steps):
        r = linear + r * r * (values["residue_c2"] + r * values["residue_c3"])
    return r


def threshold(held, difference, name):
    """Held current at which the comparator's decision changes, from one rising crossing."""
    x = np.asarray(held, dtype=float)
    y = np.asarray(difference, dtype=float)
    if x.size != y.size or x.size < 2:
        raise FitError(f"{name}: need matching sweeps of at least two points")
    sign = np.sign(y)
    changes = np.nonzero(sign[:-1] != sign[1:])[0]
    if changes.size != 1:
        raise FitError(f"{name}: expected one crossing of the decision, found {changes.size}")
    i = changes[0]
    if not (y[i] < 0 < y[i + 1] or (y[i] < 0 and y[i + 1] == 0)):
        raise FitError(f"{name}: the decision falls with rising held current")
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def _integral(frequency, power):
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency)))


def sampled_noise(frequency, sample_density, sample_gain, hold_density, doubler_gain):
    """Rms noise in uA that a memory freezes when it samples the residue.

    The sampling memory's own part is the frozen gate-to-reference voltage noise referred to its
    current through the dc gain from the residue node. The holding memory's current noise reaches
    it doubled and shaped by the same gain, normalised to dc.
    """
    f = np.asarray(frequency, dtype=float)
    arrays = [np.asarray(a, dtype=float) for a in (sample_density, sample_gain, hold_density)]
    if any(a.size != f.size for a in arrays) or f.size < 10:
        raise FitError("noise: spectra differ in length or are too short")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise FitError("noise: frequency must be positive and rising")
    density, gain, held = arrays
    if gain[0] <= 0 or not np.all(np.isfinite(gain)):
        raise FitError("noise: no transfer from the residue node to the memory")
    sample_variance = _integral(f, density**2) / gain[0] ** 2
    shaped = (held * doubler_gain * gain / gain[0]) ** 2
    hold_variance = _integral(f, shaped)
    return {
        "noise": 1e6 * math.sqrt(sample_variance + hold_variance),
        "noise_sample_na": 1e9 * math.sqrt(sample_variance),
        "noise_hold_na": 1e9 * math.sqrt(hold_variance),
    }


def sweep(folder, digit):
    """One digit's dc sweep from its two halves, down and up from the middle, in rising order.

    Its columns are the swept source, the current that reaches HIN and the residue that memory A
    takes; the rising half of the digit-0 sweep also has both comparators' decision nodes, which are
    left out here.
    """
    down = read_table(folder / f"stage_{digit}_down.dat", 3)
    up = read_table(folder / f"stage_{digit}_up.dat", 5 if digit == 0 else 3)[:, :3]
    if down[0, 0] != up[0, 0]:
        raise FitError(f"digit {digit}: the two halves of the sweep start at different currents")
    table = np.vstack([down[::-1], up[1:]])
    if np.any(np.diff(table[:, 1]) <= 0):
        raise FitError(f"digit {digit}: the held current does not rise through the sweep")
    return table


def read_standing(folder):
    """Standing current J of the pin's sink in uA, from the operating point with no pin current."""
    path = Path(folder) / "standing.dat"
    if not path.is_file():
        raise DataError(f"{path}: missing")
    fields = path.read_text().split()
    if len(fields) != 2 or fields[0] != "standing":
        raise DataError(f"{path}: not a 'standing VALUE' line")
    try:
        standing = float(fields[1]) * 1e6
    except ValueError:
        raise DataError(f"{path}: not a number: {fields[1]!r}") from None
    low, high = STANDING_RANGE_UA
    if not low <= standing <= high:
        raise FitError(f"{path}: standing current {standing:.4g} uA lies outside {low} to {high} uA")
    return standing


def fit_sweeps(folder, standing):
    """Stage and comparator parameters from the dc sweeps of one fit run."""
    folder = Path(folder)
    sweeps = {}
    for digit in (0, 1, 2):
        table = sweep(folder, digit)
        sweeps[digit] = (table[:, 1] * 1e6 - standing, table[:, 2] * 1e6 - standing)
    result = fit_stage(sweeps, standing)
    rising = read_table(folder / "stage_0_up.dat", 5)
    held = rising[:, 1] * 1e6 - standing
    result["thr_lo"] = threshold(held, rising[:, 3], "lower comparator")
    result["thr_hi"] = threshold(held, rising[:, 4], "upper comparator")
    return result


def fit_noise(folder, doubler_gain):
    folder = Path(folder)
    sample = read_table(folder / "noise_sample.dat", 3)
    hold_noise = read_table(folder / "noise_hold.dat", 2)
    if sample.shape[0] != hold_noise.shape[0] or np.any(sample[:, 0] != hold_noise[:, 0]):
        raise FitError("noise: the two spectra have different frequencies")
    return sampled_noise(sample[:, 0], sample[:, 1], sample[:, 2], hold_noise[:, 1], doubler_gain)


def write_parameters(path, values, comment):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {line}" for line in comment.splitlines()]
    lines += [f"{name} {values[name]:.9g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2 or fields[0] not in PARAMETERS:
            raise DataError(f"{path}:{number}: not a parameter line: {line!r}")
        if fields[0] in values:
            raise DataError(f"{path}:{number}: {fields[0]} given twice")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise DataError(f"{path}:{number}: not a number: {fields[1]!r}") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise DataError(f"{path}: missing {', '.join(missing)}")
    return values
