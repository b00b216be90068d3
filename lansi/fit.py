"""Model parameters from the block simulations of the model bench.

Currents are signal currents in uA: the memory current less the standing current J.
"""

import math
from pathlib import Path

import numpy as np

from .datafile import DataError, read_table

STANDING_UA = 4.0
MEMORY_RANGE_UA = (2.0, 14.0)
PARAMETERS = (
    "hold_c0", "hold_c1", "hold_c2", "hold_c3",
    "doubler_gain", "doubler_offset", "sub1", "sub2",
    "thr_lo", "thr_hi", "noise",
)
IDEAL = {
    "hold_c0": 0.0, "hold_c1": 0.0, "hold_c2": 0.0, "hold_c3": 0.0,
    "doubler_gain": 2.0, "doubler_offset": 0.0, "sub1": 4.0, "sub2": 8.0,
    "thr_lo": 3.0, "thr_hi": 5.0, "noise": 0.0,
}


class FitError(ValueError):
    pass


def signal_ua(amperes):
    return np.asarray(amperes, dtype=float) * 1e6 - STANDING_UA


def fit_hold(sampled, held):
    """Cubic hold error e(s) = held - sampled, all in uA of signal, as (c0, c1, c2, c3)."""
    s = np.asarray(sampled, dtype=float)
    h = np.asarray(held, dtype=float)
    if s.size != h.size:
        raise FitError("hold: sampled and held differ in length")
    if s.size < 5:
        raise FitError(f"hold: need at least five points for a cubic, got {s.size}")
    if np.ptp(s) < 4.0:
        raise FitError(f"hold: sampled currents span only {np.ptp(s):.3g} uA")
    coefficients = np.polynomial.polynomial.polyfit(s, h - s, 3)
    return tuple(float(c) for c in coefficients)


def fit_stage(sweeps):
    """Doubler gain and offset and both digit sources from dc sweeps of the held current.

    sweeps maps the digit d (0, 1, 2) to (held, sampled) arrays in uA of signal. Only points
    whose residue keeps the sampling memory inside its range enter the fit of
    r = gain * held + offset - sub(d).
    """
    if sorted(sweeps) != [0, 1, 2]:
        raise FitError("stage: need sweeps for the digits 0, 1 and 2")
    rows, targets = [], []
    low, high = (limit - STANDING_UA for limit in MEMORY_RANGE_UA)
    for digit, (held, sampled) in sweeps.items():
        held = np.asarray(held, dtype=float)
        sampled = np.asarray(sampled, dtype=float)
        inside = (sampled >= low) & (sampled <= high)
        if np.count_nonzero(inside) < 5:
            raise FitError(f"stage: digit {digit} has fewer than five points in the memory range")
        for x, r in zip(held[inside], sampled[inside]):
            rows.append([x, 1.0, -1.0 * (digit == 1), -1.0 * (digit == 2)])
            targets.append(r)
    a, b = np.array(rows), np.array(targets)
    solution, *_ = np.linalg.lstsq(a, b, rcond=None)
    residual = b - a @ solution
    gain, offset, sub1, sub2 = (float(v) for v in solution)
    return {
        "doubler_gain": gain,
        "doubler_offset": offset,
        "sub1": sub1,
        "sub2": sub2,
        "stage_fit_rms": float(np.sqrt(np.mean(residual**2))),
        "stage_fit_worst": float(np.max(np.abs(residual))),
    }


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


def sweep(folder, digit, columns):
    """One digit's dc sweep from its two halves, down and up from the middle, in rising order."""
    down = read_table(folder / f"stage_{digit}_down.dat", columns)
    up = read_table(folder / f"stage_{digit}_up.dat", columns)
    if down[0, 0] != up[0, 0]:
        raise FitError(f"digit {digit}: the two halves of the sweep start at different currents")
    table = np.vstack([down[::-1], up[1:]])
    if np.any(np.diff(table[:, 0]) <= 0):
        raise FitError(f"digit {digit}: the sweep does not rise through its points")
    return table


def fit_folder(folder, points):
    """Every parameter from the data files of one fit run, plus figures of the fit itself.

    The hold transfer is memory B's, sampled and held, in the first points rows of stage.dat.
    """
    folder = Path(folder)
    stage = read_table(folder / "stage.dat", 5)
    if stage.shape[0] < points:
        raise FitError(f"{folder / 'stage.dat'}: expected at least {points} stage points")
    sampled, held = signal_ua(stage[:points, 3]), signal_ua(stage[:points, 4])
    c0, c1, c2, c3 = fit_hold(sampled, held)
    error = held - sampled
    fitted = np.polynomial.polynomial.polyval(sampled, (c0, c1, c2, c3))
    result = {"hold_c0": c0, "hold_c1": c1, "hold_c2": c2, "hold_c3": c3,
              "hold_fit_worst": float(np.max(np.abs(error - fitted)))}

    sweeps = {}
    for digit in (0, 1, 2):
        columns = 4 if digit == 0 else 2
        table = sweep(folder, digit, columns)
        sweeps[digit] = (signal_ua(table[:, 0]), signal_ua(table[:, 1]))
        if digit == 0:
            x = signal_ua(table[:, 0])
            result["thr_lo"] = threshold(x, table[:, 2], "lower comparator")
            result["thr_hi"] = threshold(x, table[:, 3], "upper comparator")
    result.update(fit_stage(sweeps))

    sample = read_table(folder / "noise_sample.dat", 3)
    hold_noise = read_table(folder / "noise_hold.dat", 2)
    if sample.shape[0] != hold_noise.shape[0] or np.any(sample[:, 0] != hold_noise[:, 0]):
        raise FitError("noise: the two spectra have different frequencies")
    result.update(sampled_noise(sample[:, 0], sample[:, 1], sample[:, 2], hold_noise[:, 1],
                                result["doubler_gain"]))
    return result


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
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise DataError(f"{path}:{number}: not a number: {fields[1]!r}") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise DataError(f"{path}: missing {', '.join(missing)}")
    return values
