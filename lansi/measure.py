import numpy as np

from . import LSB


def _vector(values, name, minimum=1):
    array = np.asarray(values, dtype=float).ravel()
    if array.size < minimum:
        raise ValueError(f"{name}: need at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: non-finite value")
    return array


def _pair(first, second, names):
    a = _vector(first, names[0])
    b = _vector(second, names[1])
    if a.size != b.size:
        raise ValueError(f"{names[0]} and {names[1]} differ in length ({a.size}, {b.size})")
    return a, b


def inl_best_fit(current, code):
    """Largest distance of a code from the least-squares line through all codes, in LSB."""
    x, y = _pair(current, code, ("current", "code"))
    if x.size < 3:
        raise ValueError("best-fit INL needs at least three conversions")
    if np.ptp(x) == 0:
        raise ValueError("best-fit INL needs distinct input currents")
    slope, offset = np.polyfit(x, y, 1)
    return float(np.max(np.abs(y - (slope * x + offset))))


def reversals(current, code):
    """Adjacent pairs, in order of input current, whose code does not increase."""
    x, y = _pair(current, code, ("current", "code"))
    order = np.argsort(x, kind="stable")
    return int(np.count_nonzero(np.diff(y[order]) <= 0))


def code_error(current, code, lsb=LSB):
    """Worst |code - current / LSB| against the ideal line through zero, in LSB."""
    x, y = _pair(current, code, ("current", "code"))
    return float(np.max(np.abs(y - x / lsb)))


def hold_error(sampled, held):
    """Worst held-minus-sampled error after its mean is removed, in A."""
    s, h = _pair(sampled, held, ("sampled", "held"))
    error = h - s
    return float(np.max(np.abs(error - error.mean())))


def feedthrough_reduction(cancelled, reference):
    """Percentage by which cancellation shrinks the feedthrough error."""
    if reference == 0:
        raise ValueError("reference feedthrough error is zero")
    return 100.0 * (1.0 - abs(cancelled) / abs(reference))


def ripple_shift(with_ripple, quiet):
    """Worst residue moved by supply ripple, in A."""
    r, q = _pair(with_ripple, quiet, ("with ripple", "quiet"))
    return float(np.max(np.abs(r - q)))


def test_pin_error(held, test):
    """Worst test-pin current error relative to the held current, in percent."""
    h, t = _pair(held, test, ("held", "test"))
    if np.any(h == 0):
        raise ValueError("held current is zero")
    return float(np.max(100.0 * np.abs(t - h) / np.abs(h)))


def droop(time, current, span=100e-6):
    """Change of a current from its first to its last reading, scaled to span, in A."""
    t, i = _pair(time, current, ("time", "current"))
    if t.size < 2:
        raise ValueError("droop needs at least two readings")
    if np.any(np.diff(t) <= 0):
        raise ValueError("droop needs readings at rising times")
    return float((i[-1] - i[0]) * span / (t[-1] - t[0]))


def phase_margin(frequency, loop_gain):
    """180 degrees plus the phase of T where |T| first falls through 1.

    The phase is unwrapped from the lowest frequency, where T must be positive real
    for negative feedback.
    """
    f = _vector(frequency, "frequency", minimum=2)
    gain = np.asarray(loop_gain, dtype=complex).ravel()
    if gain.size != f.size:
        raise ValueError(f"frequency and loop gain differ in length ({f.size}, {gain.size})")
    if not np.all(np.isfinite(gain)):
        raise ValueError("loop gain: non-finite value")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequency must be positive and rising")
    if gain[0].real <= 0 or abs(np.angle(gain[0], deg=True)) > 45:
        raise ValueError("loop gain is not positive real at the lowest frequency")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError("loop gain starts below 1")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls to 1")
    i = below[0]
    low, high = np.log(magnitude[i - 1]), np.log(magnitude[i])
    fraction = low / (low - high) if low != high else 0.0
    return float(180.0 + phase[i - 1] + fraction * (phase[i] - phase[i - 1]))


def average_power(time, supplies):
    """Mean power over the record from (voltage, current drawn) pairs, in W."""
    t = _vector(time, "time", minimum=2)
    if np.any(np.diff(t) < 0) or t[-1] == t[0]:
        raise ValueError("time must rise over the record")
    total = np.zeros_like(t)
    for voltage, current in supplies:
        i = _vector(current, "current", minimum=t.size)
        if i.size != t.size:
            raise ValueError("current and time differ in length")
        total += np.broadcast_to(np.asarray(voltage, dtype=float), t.shape) * i
    return float(np.trapezoid(total, t) / (t[-1] - t[0]))


def code_density(code, codes=128):
    """DNL in LSB of each inner code from a uniform ramp, and the count of missing inner codes.

    The end codes take everything beyond the range, so they are left out of both, and the ramp must
    reach both of them.
    """
    c = _vector(code, "code", minimum=2 * codes)
    if np.any(c != np.round(c)) or np.any(c < 0) or np.any(c >= codes):
        raise ValueError(f"codes must be whole numbers from 0 to {codes - 1}")
    every = np.bincount(c.astype(int), minlength=codes)
    if every[0] == 0 or every[-1] == 0:
        raise ValueError("the ramp does not reach both end codes")
    hits = every[1:codes - 1]
    if hits.mean() < 16:
        raise ValueError(f"code density needs at least 16 hits a code on average, got {hits.mean():.3g}")
    dnl = hits / hits.mean() - 1.0
    return dnl, int(np.count_nonzero(hits == 0))


def enob_sine(code, cycles):
    """Effective bits of a coherently sampled sine from a three-parameter fit at its known frequency."""
    y = _vector(code, "code", minimum=16)
    n = np.arange(y.size)
    if cycles <= 0 or cycles >= y.size / 2:
        raise ValueError("cycles must lie between 0 and half the record")
    phase = 2 * np.pi * cycles * n / y.size
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    solution, *_ = np.linalg.lstsq(basis, y, rcond=None)
    error = y - basis @ solution
    amplitude = np.hypot(solution[0], solution[1])
    rms = np.sqrt(np.mean(error**2))
    if rms == 0:
        raise ValueError("the record fits its sine exactly, so no noise is left to measure")
    sinad = 20 * np.log10(amplitude / np.sqrt(2) / rms)
    return float((sinad - 1.76) / 6.02)
