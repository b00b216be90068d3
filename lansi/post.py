import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .datafile import DataError, read_table

CONVERSIONS = 16
# Mm of memory A in the extracted si_memory, and the lower device of the pin's J sink in si_input,
# probed by the testmode, testfreeze and adc16 benches
MEMORY_DEVICE = ("si_memory", "x42", ["vs", "g", "x", "vs"], "sg13_lv_pmos", "Mm")
SINK_DEVICE = ("si_input", "xjs", ["js", "vfb", "vss", "vss"], "sg13_lv_nmos", "the J sink")
# the residue steps of the settle bench must span most of 2 to 14 uA
SETTLE_STEP = 8e-6
DOUBLER_LOOPS = [
    f"doubler_{load}_{loop}_{current}.dat"
    for current in ("2u", "8u", "14u")
    for load in ("joined", "replica")
    for loop in ("input", "output")
]
TEST_COPY_LOOPS = [f"doubler_test_copy_{current}.dat" for current in ("2u", "8u", "14u")]


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    return Path(folder)


def hold(folder):
    table = read_table(folder / "hold.dat", 2)
    if len(table) < 2:
        raise DataError(f"{folder / 'hold.dat'}: need at least two steps")
    return {"sig_error_na": 1e9 * measure.hold_error(table[:, 0], table[:, 1])}


def cft(folder):
    path = folder / "cft.dat"
    table = read_table(path, 2, rows=2)
    flags = sorted(table[:, 0].tolist())
    if flags != [0.0, 1.0]:
        raise DataError(f"{path}: expected one line flagged 1 and one flagged 0")
    cancelled = table[table[:, 0] == 1.0, 1][0]
    reference = table[table[:, 0] == 0.0, 1][0]
    return {"reduction_pct": measure.feedthrough_reduction(cancelled, reference)}


def ripple(folder):
    path = folder / "ripple.dat"
    table = read_table(path, 5)
    memory = table[:, 0]
    if sorted(set(memory.tolist())) != [1.0, 2.0]:
        raise DataError(f"{path}: expected rows of the input memory (1) and the residue memory (2)")
    held, quiet = table[:, 3], table[:, 4]
    figures = {"shift_na": 1e9 * measure.ripple_shift(held, quiet)}
    for number, name in ((1.0, "input"), (2.0, "residue")):
        rows = memory == number
        figures[f"shift_{name}_na"] = 1e9 * measure.ripple_shift(held[rows], quiet[rows])
    return figures


def fvf(folder):
    paths = sorted(folder.glob("fvf_*.dat"))
    if not paths:
        raise DataError(f"{folder}/fvf_*.dat: missing")
    margins = []
    for path in paths:
        table = read_table(path, 3)
        try:
            margins.append(measure.phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2]))
        except ValueError as error:
            raise DataError(f"{path}: {error}") from None
    return {"pm_deg": min(margins)}


def _worst_margin(folder, names):
    margins = []
    for name in names:
        path = folder / name
        table = read_table(path, 3)
        try:
            margins.append(measure.phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2]))
        except ValueError as error:
            raise DataError(f"{path}: {error}") from None
    return min(margins)


def doubler(folder):
    return {"pm_deg": _worst_margin(folder, DOUBLER_LOOPS), "test_pm_deg": _worst_margin(folder, TEST_COPY_LOOPS)}


def settle(folder):
    path = folder / "settle.dat"
    table = read_table(path, 8, rows=2)
    join, start = table[:, 0], table[:, 1]
    times, currents = table[:, 2::2], table[:, 3::2]
    if np.any(join <= 0) or np.any(join >= 250e-9):
        raise DataError(f"{path}: the join must fall inside the 250 ns cycle")
    if np.any(times[:, 0] <= 0) or np.any(np.diff(times, axis=1) <= 0):
        raise DataError(f"{path}: the read times after the join must be positive and rise")

    # settled value at the read, on the line through the two late reads
    read, early, late = currents.T
    slope = (late - early) / (times[:, 2] - times[:, 1])
    settled = early + slope * (times[:, 0] - times[:, 1])

    down = settled < start - SETTLE_STEP
    up = settled > start + SETTLE_STEP
    if np.count_nonzero(down) != 1 or np.count_nonzero(up) != 1:
        raise DataError(f"{path}: expected one step down and one step up of at least {SETTLE_STEP * 1e6:g} uA")
    error = np.abs(read - settled)
    return {
        "error_na": 1e9 * float(error.max()),
        "error_down_na": 1e9 * float(error[down][0]),
        "error_up_na": 1e9 * float(error[up][0]),
        "drift_na_per_us": 1e3 * float(slope[np.argmax(np.abs(slope))]),
        "low_ua": 1e6 * float(settled[down][0]),
        "high_ua": 1e6 * float(settled[up][0]),
        "join_ns": 1e9 * float(join.max()),
    }


def testpin(folder):
    table = read_table(folder / "testpin.dat", 2)
    return {"error_pct": measure.test_pin_error(table[:, 0], table[:, 1])}


def testmode(folder):
    path = folder / "testmode.dat"
    table = read_table(path, 4)
    if len(table) < 2:
        raise DataError(f"{path}: need at least two readings")
    after, iin, itest, held = table.T
    if np.any(np.diff(after) <= 0) or after[0] <= 0:
        raise DataError(f"{path}: the times after the freeze must be positive and rise")
    if np.ptp(iin) != 0 or iin[0] <= 0:
        raise DataError(f"{path}: expected one positive input current")
    _check_device(folder / "cells.spice", MEMORY_DEVICE)
    _check_device(folder / "cells.spice", SINK_DEVICE)
    return {
        "error_pct": measure.test_pin_error(held, itest),
        "iin_error_pct": measure.test_pin_error(iin, itest),
        "droop_na_per_100us": 1e9 * measure.droop(after, itest),
        "held_droop_na_per_100us": 1e9 * measure.droop(after, held),
        "itest_ua": 1e6 * itest[0],
        "held_ua": 1e6 * held[0],
        "window_start_us": 1e6 * after[0],
        "window_end_us": 1e6 * after[-1],
    }


def testfreeze(folder):
    path = folder / "testfreeze.dat"
    table = read_table(path, 6, rows=1)
    iin, sampled, held, itest, itest_off, sink = table[0]
    if iin <= 0:
        raise DataError(f"{path}: expected a positive input current")
    if not 0 < sink < sampled:
        raise DataError(f"{path}: the J sink must carry a positive current below memory A's sampled current")
    _check_device(folder / "cells.spice", MEMORY_DEVICE)
    _check_device(folder / "cells.spice", SINK_DEVICE)

    # The held stage current is memory A's held current less J, the current of the pin's sink. The
    # sampled current less IIN also holds the current that the pin still delivers into the
    # photodiode at the sample, which is reported as the input's settling and judged apart.
    stage = held - sink
    return {
        "error_pct": measure.test_pin_error([stage], [itest]),
        "input_error_pct": measure.test_pin_error([held - (sampled - iin)], [itest]),
        "itest_ua": 1e6 * itest,
        "stage_ua": 1e6 * stage,
        "sink_ua": 1e6 * sink,
        "pin_settling_na": 1e9 * (sampled - iin - sink),
        "hold_step_na": 1e9 * (held - sampled),
        "itest_off_na": 1e9 * itest_off,
    }


def _check_device(path, device):
    cell, name, nets, model, role = device
    if not path.is_file():
        raise DataError(f"{path}: missing, so the probed devices cannot be checked")
    inside = False
    for line in path.read_text(errors="replace").splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words[:1] == [name]:
            if words[1:5] != nets or words[5:6] != [model]:
                raise DataError(f"{path}: {name} of {cell} is '{line.strip()}', not {role} ({' '.join(nets)} {model})")
            return
    raise DataError(f"{path}: no device {name} in {cell}, so {role} was not probed")


def adc16(folder):
    table = read_table(folder / "adc16.dat", 2, rows=CONVERSIONS)
    current, code = table[:, 0], table[:, 1]
    _check_codes(folder / "adc16.dat", code)

    # memory A's hold step in every conversion, the sixteen and one each at 0 and 8 uA
    path = folder / "adc16_hold.dat"
    hold = read_table(path, 3, rows=CONVERSIONS + 2)
    if not np.allclose(np.sort(hold[:, 0]), np.sort(np.concatenate([current, [0.0, 8e-6]])), rtol=0, atol=1e-9):
        raise DataError(f"{path}: expected the sixteen currents of adc16.dat and one each at 0 and 8 uA")
    _check_device(folder / "cells.spice", MEMORY_DEVICE)
    step = hold[:, 2] - hold[:, 1]
    return {
        "inl_lsb": measure.inl_best_fit(current, code),
        "reversals": measure.reversals(current, code),
        "code_error_lsb": measure.code_error(current, code),
        "hold_error_na": 1e9 * measure.hold_error(hold[:, 1], hold[:, 2]),
        "hold_step_min_na": 1e9 * float(step.min()),
        "hold_step_max_na": 1e9 * float(step.max()),
    }


def convert(folder):
    table = read_table(folder / "adc16.dat", 2, rows=1)
    _check_codes(folder / "adc16.dat", table[:, 1])
    return {"code_error_lsb": measure.code_error(table[:, 0], table[:, 1])}


def _check_codes(path, code):
    if np.any(code != np.round(code)) or np.any(code < 0) or np.any(code > 127):
        raise DataError(f"{path}: codes must be whole numbers from 0 to 127")


BENCHES = {
    "hold": hold,
    "cft": cft,
    "ripple": ripple,
    "fvf": fvf,
    "doubler": doubler,
    "testpin": testpin,
    "settle": settle,
    "adc16": adc16,
    "convert": convert,
    "testmode": testmode,
    "testfreeze": testfreeze,
}


def figures(bench, folder):
    if bench not in BENCHES:
        raise DataError(f"unknown bench {bench!r} (known: {', '.join(BENCHES)})")
    try:
        return BENCHES[bench](Path(folder))
    except ValueError as error:
        raise DataError(f"{bench}: {error}") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m lansi.post BENCH", file=sys.stderr)
        return 2
    try:
        results = figures(argv[0], _folder())
    except DataError as error:
        print(f"lansi.post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
