"""The model bench, run by signoff as a command bench from the project's root."""

import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import LSB, measure
from .datafile import DataError, read_table
from .fit import IDEAL, FitError, fit_hold, fit_input, fit_noise, fit_sweeps, read_standing, write_parameters

ROOT = Path(__file__).resolve().parent.parent
LSB_UA = LSB * 1e6
CODES = 128
FULL_SCALE_UA = 8.0
IDEAL_STANDING_UA = 4.0
DESIGN_GAIN = 2.025

# One transient in which the memories alternate as in a conversion. It starts just before a clock
# fall with memory B holding LEAD_HELD_UA, so that memory A takes a residue of about 3.5 uA. Memory A
# then takes the pin in every other cycle, and memory B takes the residue of each input sample.
CYCLE_NS = 250
LEAD_NS = 130
LEAD_HELD_UA = 3.75
PINS_UA = (0.2, 2.6, 4.0, 7.8, 5.4)
CHECK_PINS_UA = (0.2, 4.0, 7.8)
PIN_STEP_NS = 5

# dc sweeps of the held current (J + x) with the digit d, each from the middle of the memory range
# down to the first and up to the second end
SWEEPS = {0: (6.0, 2.5, 10.5), 1: (8.0, 4.5, 11.5), 2: (10.0, 6.5, 13.5)}
# Both comparators decide on the rising half of the digit-0 sweep, whose 0.02 uA step sets how closely
# their thresholds are found (a 0.04 uA step moved them by up to 11 nA). The other halves enter only the
# stage fit, where 0.2 uA steps move the fitted residue by under 0.3 nA against 0.05 uA steps. A dc
# analysis takes about 2 s to start and 10 ms a point, so a finer sweep around each threshold would
# cost more than this one.
FINE_STEP_UA = 0.02
COARSE_STEP_UA = 0.2
NOISE = ("10", "100k", "10g")

# The code-density ramp runs from 4 LSB below the sample's first code edge to 4 LSB above its last, so
# that it reaches both end codes whatever the sample's offset and gain. A coarse scan over SCAN_UA finds
# the two edges, walking out from mid-scale: 1.2 to 1.4 uA under the first edge and above the last,
# the model's codes fold back to 1 and to 126, and a fixed ramp wide enough for every sample's offset
# reached those folds in some samples. The sine stays inside the full scale.
HITS_PER_CODE = 32
SCAN_UA = (-2.0, 10.5, 0.02)
OVERDRIVE_LSB = 4
SINE_SAMPLES = 4096
SINE_CYCLES = 67
SINE_AMPLITUDE_UA = 3.98

WAVEFORMS = ("i(vda)", "i(vhina)", "i(vhinb)", "i(vresa)", "i(vresb)", "v(dig_lo)", "v(dig_hi)", "v(iin)")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
"""

# ngspice reports these and still exits 0. A failed gmin step is not one of them, because source
# stepping follows it.
FAILURE = re.compile(
    r"^\s*(error\b|.*\berror:|.*too many iterations|.*timestep too small|.*aborted|.*(?<!gmin stepping )failed)",
    re.IGNORECASE,
)

# one sampled and held pair: which memory, what it sampled (the pin or a residue), the times of its
# sampled and held currents and of the digit set on the held current, and the pin current
Point = namedtuple("Point", "memory source sampled_ns held_ns digit_ns pin")


class BenchError(Exception):
    pass


class StepError(BenchError):
    pass


class Wave:
    """Piecewise-linear control or current source with 1 ns edges."""

    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    @property
    def start(self):
        return self.points[0][1]

    def set(self, time_ns, level):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        if time_ns < last_time:
            raise ValueError("wave: events out of order")
        if time_ns > last_time:
            self.points.append((time_ns, last_level))
        self.points.append((time_ns + 1.0, level))

    def pulse(self, start_ns, stop_ns, level, rest=0.0):
        self.set(start_ns, level)
        self.set(stop_ns, rest)

    def spice(self, unit=""):
        pairs = " ".join(f"{t:g}n {v:.9g}{unit}" for t, v in self.points)
        return f"pwl({pairs})"


def conversion(vddd, pins=PINS_UA):
    """Controller and pin waves of the fit transient, its sampled and held pairs, and its length."""
    if len(pins) < 2:
        raise ValueError("the transient needs at least two pin currents")
    waves = {name: Wave() for name in ("SAMP_A", "HOLD_A", "SAMP_B", "CONV0")}
    waves["CLK"] = Wave(vddd)
    waves["HOLD_B"] = Wave(vddd)
    pin = Wave(pins[0])

    # first cycle, from its clock fall: memory B holds, memory A takes the residue
    fall = LEAD_NS - CYCLE_NS // 2 - 1
    waves["CLK"].set(fall, 0.0)
    waves["SAMP_A"].pulse(fall + 1, LEAD_NS, vddd)
    points = [Point("A", "residue", LEAD_NS - 2, LEAD_NS + CYCLE_NS - 2, LEAD_NS + 200, None)]

    # then pairs of cycles: memory A holds while memory B takes the residue, and memory B holds
    # while memory A takes the next pin current
    cycles = 2 * len(pins) + 1
    for k in range(cycles):
        start = LEAD_NS + k * CYCLE_NS
        waves["CLK"].pulse(start, start + CYCLE_NS // 2 - 1, vddd)
        if k % 2 == 0:
            waves["HOLD_B"].set(start, 0.0)
            waves["HOLD_A"].set(start, vddd)
            waves["SAMP_B"].pulse(start + CYCLE_NS // 2, start + CYCLE_NS, vddd)
            if k < cycles - 2:
                points.append(Point("B", "residue", start + CYCLE_NS - 2, start + 2 * CYCLE_NS - 2,
                                    start + CYCLE_NS + 200, None))
        else:
            current = pins[k // 2]
            waves["HOLD_A"].set(start, 0.0)
            waves["HOLD_B"].set(start, vddd)
            waves["CONV0"].pulse(start, start + CYCLE_NS, vddd)
            waves["SAMP_A"].pulse(start, start + CYCLE_NS, vddd)
            points.append(Point("A", "pin", start + CYCLE_NS - 2, start + 2 * CYCLE_NS - 2,
                                start + CYCLE_NS + 200, current))
            if k // 2 + 1 < len(pins):
                pin.set(start + CYCLE_NS + PIN_STEP_NS, pins[k // 2 + 1])
    return waves, pin, points, LEAD_NS + cycles * CYCLE_NS


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    seed = os.environ.get("SIGNOFF_SEED", "")
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "corner": os.environ["SIGNOFF_CORNER"],
        "vddd": float(os.environ["SIGNOFF_VDDD"]),
        "sample": int(seed) if seed else 0,
    }


def render(template, values):
    text = (ROOT / "model" / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def ngspice(folder, deck, text):
    (folder / deck).write_text(text)
    log = folder / (Path(deck).stem + ".log")
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURE.match(line)]
    steps = [line for line in failures if "timestep too small" in line.lower()]
    if steps:
        raise StepError(f"ngspice {deck}: {steps[0]} (see {log})")
    if result.returncode != 0:
        raise BenchError(f"ngspice {deck} exited with {result.returncode}; see {log}")
    if failures:
        raise BenchError(f"ngspice {deck}: {failures[0]} (see {log})")


def lead_source():
    """Held-current source at which memory B, sampling with the digit 1, takes LEAD_HELD_UA."""
    return IDEAL_STANDING_UA + (LEAD_HELD_UA + 4.0) / DESIGN_GAIN


def fit_deck(env, step, largest):
    vddd = env["vddd"]
    waves, pin, _, stop = conversion(vddd)
    sweeps = {}
    for d, (middle, low, high) in SWEEPS.items():
        up = FINE_STEP_UA if d == 0 else COARSE_STEP_UA
        sweeps[f"SWEEP_{d}_DOWN"] = f"{middle}u {low}u {-COARSE_STEP_UA}u"
        sweeps[f"SWEEP_{d}_UP"] = f"{middle}u {high}u {up}u"
    return render("fit.sp", {
        "STEP": step,
        "LARGEST": largest,
        "HEADER": env["header"],
        "NETLIST": env["netlist"],
        **{name: wave.spice() for name, wave in waves.items()},
        **{f"{name}_START": f"{wave.start:g}" for name, wave in waves.items()},
        "PIN": pin.spice("u"),
        "PIN_START": f"{pin.start:g}u",
        "VDDD": f"{vddd:g}",
        "LEAD_HELD": f"{lead_source():.6g}u",
        "NOISE_POINTS": NOISE[0],
        "NOISE_START": NOISE[1],
        "NOISE_STOP": NOISE[2],
        "STOP": f"{stop}n",
        **sweeps,
    })


def read_waveforms(path, stop_ns):
    """The transient's waveforms as {name: array}, with 'time' in ns; the run must reach stop_ns."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise DataError(f"{path}: empty")
    names = lines[0].split()
    if names != ["time", *WAVEFORMS]:
        raise DataError(f"{path}: columns {' '.join(names)}, expected time {' '.join(WAVEFORMS)}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise DataError(f"{path}: a line is not numeric") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise DataError(f"{path}: expected {len(names)} columns on every line")
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: non-finite value")
    time = table[:, 0] * 1e9
    if np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: time does not rise")
    if time[-1] < stop_ns - 0.5:
        raise DataError(f"{path}: the transient ends at {time[-1]:.1f} ns, before {stop_ns} ns")
    return {"time": time, **{name: table[:, i + 1] for i, name in enumerate(WAVEFORMS)}}


def sample_points(waves, points, standing, vddd):
    """Sampled and held signal in uA and the digit of each pair, from the transient's waveforms."""
    def at(name, time_ns):
        return float(np.interp(time_ns, waves["time"], waves[name]))

    rows = []
    for point in points:
        memory = point.memory.lower()
        if point.source == "pin":
            sampled = at("i(vda)", point.sampled_ns)
        else:
            sampled = at(f"i(vres{memory})", point.sampled_ns)
        held = at(f"i(vhin{memory})", point.held_ns)
        digit = int(at("v(dig_lo)", point.digit_ns) > vddd / 2) + int(at("v(dig_hi)", point.digit_ns) > vddd / 2)
        rows.append((point, sampled * 1e6 - standing, held * 1e6 - standing, digit))
    return rows


def fit_transient(rows):
    """Input transfer and both memories' hold transfers from the sampled and held pairs."""
    inputs = [(p.pin, s, h) for p, s, h, _ in rows if p.source == "pin"]
    a_pairs = [(s, h, p.source == "pin") for p, s, h, _ in rows if p.memory == "A"]
    b_pairs = [(s, h) for p, s, h, _ in rows if p.memory == "B"]
    pins, _, held = np.array(inputs).T
    (c0, c1, c2, c3), input_worst = fit_input(pins, held)
    result = {"input_c0": c0, "input_c1": c1, "input_c2": c2, "input_c3": c3, "input_fit_worst": input_worst}
    sampled, held, flags = np.array(a_pairs).T
    coefficients, a_worst, shift = fit_hold(sampled, held, flags.astype(bool))
    result.update({f"hold_a_c{i}": c for i, c in enumerate(coefficients)})
    result["hold_a_fit_worst"] = a_worst
    result["hold_a_pin_shift"] = shift
    sampled, held = np.array(b_pairs).T
    coefficients, b_worst, _ = fit_hold(sampled, held)
    result.update({f"hold_b_c{i}": c for i, c in enumerate(coefficients)})
    result["hold_b_fit_worst"] = b_worst
    return result


def icarus(folder, name, sources):
    binary = folder / name
    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog {name}: {result.stderr.strip()}")
    return binary


def vvp(binary, *arguments):
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise BenchError(f"vvp {binary.name}: {text.strip()}")


def convert(folder, binary, params, currents, name, seed=1):
    inputs = folder / f"{name}_in.txt"
    codes = folder / f"{name}_codes.txt"
    inputs.write_text("".join(f"{c:.9f}\n" for c in currents))
    vvp(binary, f"+params={params}", f"+inputs={inputs}", f"+codes={codes}", f"+seed={seed}")
    table = read_table(codes, 2, rows=len(currents))
    return table[:, 1]


def edges(currents, codes):
    """The highest scanned input below mid-scale that gives code 0 and the lowest above it that gives
    the top code, each reached from mid-scale through the codes between."""
    middle = int(np.searchsorted(currents, FULL_SCALE_UA / 2))
    below = np.flatnonzero(codes[:middle] == 0)
    above = np.flatnonzero(codes[middle:] == CODES - 1)
    if below.size == 0 or above.size == 0:
        raise BenchError(f"the scan from {currents[0]:g} to {currents[-1]:g} uA does not reach both end codes")
    return currents[below[-1]], currents[middle + above[0]]


def ramp(low_edge, high_edge):
    low = low_edge - OVERDRIVE_LSB * LSB_UA
    high = high_edge + OVERDRIVE_LSB * LSB_UA
    count = int(round(HITS_PER_CODE * (high - low) / LSB_UA))
    return low + (np.arange(count) + 0.5) * (high - low) / count


def sine():
    n = np.arange(SINE_SAMPLES)
    return FULL_SCALE_UA / 2 + SINE_AMPLITUDE_UA * np.sin(2 * np.pi * SINE_CYCLES * n / SINE_SAMPLES)


def model_figures(folder, params, quiet, seed):
    binary = icarus(folder, "convert", ["model/tb_convert.sv", "model/lansi_model.sv", "rtl/lansi_ctrl.sv"])
    start, stop, step = SCAN_UA
    scan = start + step * np.arange(int(round((stop - start) / step)) + 1)
    low_edge, high_edge = edges(scan, convert(folder, binary, quiet, scan, "scan"))
    dnl, missing = measure.code_density(convert(folder, binary, quiet, ramp(low_edge, high_edge), "ramp"), CODES)
    enob = measure.enob_sine(convert(folder, binary, params, sine(), "sine", seed), SINE_CYCLES)
    return {"dnl_lsb": float(np.max(np.abs(dnl))), "missing_codes": missing, "enob": enob}


def stage_check(folder, params, rows, standing):
    """Memory B's held residue from the transistors against the model, both fed the same pin current.

    Each check starts at a pin current of the transient: memory A takes it, holds it while memory B
    takes the residue with the comparators' digit, and memory B then holds.
    """
    inputs = {p.pin: (h, d) for p, _, h, d in rows if p.source == "pin"}
    residues = [(s, h) for p, s, h, _ in rows if p.memory == "B"]
    pins = [p.pin for p, _, _, _ in rows if p.source == "pin"]
    checks = []
    for current in CHECK_PINS_UA:
        k = pins.index(current)
        if k + 1 >= len(residues):
            raise BenchError(f"stage check: the transient holds no residue of the pin current {current} uA")
        held_a, digit = inputs[current]
        checks.append((current, held_a, digit, residues[k + 1][1]))

    sources = folder / "stage_in.txt"
    results = folder / "stage_model.txt"
    sources.write_text("".join(f"{c[0]:.9f}\n" for c in checks))
    binary = icarus(folder, "stage", ["model/tb_stage.sv", "model/lansi_model.sv"])
    vvp(binary, f"+params={params}", f"+inputs={sources}", f"+results={results}")
    model = read_table(results, 4, rows=len(checks))
    worst = 0.0
    for (current, held_a, digit, held_b), (model_a, lo, hi, model_b) in zip(checks, model):
        error = abs(model_b - held_b) / LSB_UA
        worst = max(worst, error)
        print(f"stage: pin {current:.2f} uA, memory A holds {held_a + standing:.4f} uA (model "
              f"{model_a + standing:.4f} uA), digit {digit} (model {lo + hi:.0f}), memory B holds "
              f"{held_b + standing:.4f} uA (model {model_b + standing:.4f} uA), {error:.3f} LSB")
    return {"residue_error_lsb": worst}


def run(env):
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))

    # The transient takes steps of up to 1 ns, which moves a held current by under 1 nA against
    # steps of up to 0.5 ns; at ss_cold, steps of up to 1.5 or 2 ns stopped on a time step too small.
    # A run that stops so is repeated with smaller steps: 0.5 ns, then 0.25 ns.
    # The message of a retry names ngspice's log and does not quote it, because signoff voids a run
    # whose output carries ngspice's words for a failure.
    tries = (("0.5n", "1n"), ("0.5n", "0.5n"), ("0.25n", "0.25n"))
    for number, (step, largest) in enumerate(tries):
        try:
            ngspice(folder, "fit.sp", fit_deck(env, step, largest))
            break
        except StepError:
            if number == len(tries) - 1:
                raise
            kept = folder / f"fit_{largest}.log"
            (folder / "fit.log").replace(kept)
            print(f"model: the fit deck's transient stopped with steps of up to {largest}s (log in {kept.name}); "
                  f"it is run again with steps of up to {tries[number + 1][1]}s")

    standing = read_standing(folder)
    values = fit_sweeps(folder, standing)
    values.update(fit_noise(folder, values["doubler_gain"]))
    _, _, points, stop = conversion(env["vddd"])
    rows = sample_points(read_waveforms(folder / "cycles.dat", stop), points, standing, env["vddd"])
    values.update(fit_transient(rows))

    where = f"{env['corner']}" + (f" sample {env['sample']}" if env["sample"] else "")
    params = folder / "model.params"
    quiet = folder / "model_quiet.params"
    write_parameters(params, values, f"fitted by lansi.model at {where}, J = {standing:.6g} uA")
    write_parameters(quiet, {**values, "noise": 0.0}, f"fitted by lansi.model at {where}, noise left out")
    for point, sampled, held, digit in rows:
        pin = f", pin {point.pin:.2f} uA" if point.pin is not None else ""
        print(f"hold: memory {point.memory} samples {sampled + standing:.4f} uA from the {point.source}{pin}, "
              f"holds {held + standing:.4f} uA, digit {digit}")

    figures = {"standing_ua": standing,
               "input_offset_na": 1e3 * (standing + values["input_c0"] - IDEAL_STANDING_UA)}
    figures.update({name: values[name] for name in IDEAL})
    figures["stage_misfit_lsb"] = values["stage_fit_worst"] / LSB_UA
    for name in ("stage_fit_rms", "input_fit_worst", "hold_a_fit_worst", "hold_a_pin_shift", "hold_b_fit_worst"):
        figures[f"{name}_na"] = 1e3 * values[name]
    figures["noise_sample_na"] = values["noise_sample_na"]
    figures["noise_hold_na"] = values["noise_hold_na"]
    figures.update(model_figures(folder, params, quiet, seed=env["sample"] + 1))
    print("enob: estimate, with the sampled noise from .noise of the memory and the doubler")
    figures.update(stage_check(folder, quiet, rows, standing))
    return figures


def main(argv=None):
    try:
        env = environment()
        figures = run(env)
    except (BenchError, FitError, DataError, ValueError, OSError) as error:
        print(f"lansi.model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
