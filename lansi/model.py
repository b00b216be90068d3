"""The model bench, run by signoff as a command bench from the project's root."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import LSB, measure
from .datafile import DataError, read_table
from .fit import IDEAL, FitError, STANDING_UA, fit_folder, read_parameters, write_parameters

ROOT = Path(__file__).resolve().parent.parent
LSB_UA = LSB * 1e6
CODES = 128
FULL_SCALE_UA = 8.0

# stage points: the residue that memory B takes, with the digit that makes it; the check's
# points (memory B at 2, 8 and 14 uA) follow the fit's at tt without mismatch
FIT_RESIDUES_UA = ((-1.8, 0), (1.2, 0), (4.6, 1), (7.0, 2), (8.8, 2), (10.1, 2))
CHECK_RESIDUES_UA = ((-2.0, 0), (4.0, 1), (10.0, 2))
CYCLE_NS = 250
DESIGN_GAIN = 2.025
STAGE_CYCLES = 3

# dc sweeps of the held current (J + x) with the digit d, each from the middle of the memory range
# down to the first and up to the second end
SWEEPS = {0: (6.0, 2.5, 10.5), 1: (8.0, 4.5, 11.5), 2: (10.0, 6.5, 13.5)}
# Both comparators decide on the rising half of the digit-0 sweep, whose 0.02 uA step sets how closely
# their thresholds are found (a 0.04 uA step moved them by up to 11 nA); the other halves enter only
# the straight-line fit of gain, offset and digit sources, and take 0.05 uA steps.
FINE_STEP_UA = 0.02
COARSE_STEP_UA = 0.05
NOISE = ("20", "100k", "10g")

# The ramp overdrives both ends, so that a reference or offset error of a sample still reaches the end
# codes; the sine stays inside the full scale.
HITS_PER_CODE = 32
RAMP_UA = (-0.5, 9.0)
SINE_SAMPLES = 4096
SINE_CYCLES = 67
SINE_AMPLITUDE_UA = 3.98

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


class BenchError(Exception):
    pass


class Wave:
    """Piecewise-linear control or current source with 1 ns edges."""

    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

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
    if result.returncode != 0:
        raise BenchError(f"ngspice {deck} exited with {result.returncode}; see {log}")
    for line in log.read_text().splitlines():
        if FAILURE.match(line):
            raise BenchError(f"ngspice {deck}: {line.strip()} (see {log})")


def held_source(held_ua):
    """Current into HIN that makes memory A take held_ua, with the digit its comparators set."""
    for digit in (0, 1, 2):
        source = (held_ua + 4.0 * digit) / DESIGN_GAIN
        if digit == int(source > 3.0) + int(source > 5.0):
            return source + STANDING_UA
    raise BenchError(f"no digit makes memory A take {held_ua} uA")


def fit_deck(env, residues, step, largest):
    """The fit deck, its stage transient taking memory B to each (residue, digit) in turn."""
    vddd = env["vddd"]
    waves = {name: Wave() for name in ("SAMP_A", "HOLD_A", "SAMP_B", "HOLD_B")}
    # the clock starts high, so that the comparators start in reset and not on a metastable latch
    waves["CLK"] = Wave(vddd)
    held = Wave()
    waves["SAMP_A"].pulse(2.0, 20.0, vddd)
    waves["SAMP_B"].pulse(2.0, 20.0, vddd)
    for p, (residue, digit) in enumerate(residues):
        first = (1 + STAGE_CYCLES * p) * CYCLE_NS
        waves["HOLD_B"].set(first, 0.0)
        waves["SAMP_A"].pulse(first, first + CYCLE_NS, vddd)
        held.pulse(first + 1, first + CYCLE_NS, held_source((residue + 4.0 * digit) / DESIGN_GAIN))
        waves["HOLD_A"].pulse(first + CYCLE_NS, first + 2 * CYCLE_NS, vddd)
        waves["SAMP_B"].pulse(first + CYCLE_NS + 125, first + 2 * CYCLE_NS, vddd)
        waves["HOLD_B"].set(first + 2 * CYCLE_NS, vddd)
    cycles = 1 + STAGE_CYCLES * len(residues)
    for k in range(cycles):
        waves["CLK"].pulse(k * CYCLE_NS, k * CYCLE_NS + 124, vddd)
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
        "HELD": held.spice("u"),
        "VDDD": f"{vddd:g}",
        "NOISE_POINTS": NOISE[0],
        "NOISE_START": NOISE[1],
        "NOISE_STOP": NOISE[2],
        "STOP": f"{cycles * CYCLE_NS}n",
        "POINTS": len(residues),
        "PERIOD": f"{STAGE_CYCLES * CYCLE_NS}n",
        "FIRST_HOLD_A": f"{3 * CYCLE_NS - 2}n",
        "FIRST_DIGIT": f"{2 * CYCLE_NS + 200}n",
        "FIRST_HOLD_B": f"{4 * CYCLE_NS - 2}n",
        **sweeps,
    })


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


def ramp():
    low, high = RAMP_UA
    count = int(round(CODES * HITS_PER_CODE * (high - low) / FULL_SCALE_UA))
    return low + (np.arange(count) + 0.5) * (high - low) / count


def sine():
    n = np.arange(SINE_SAMPLES)
    return FULL_SCALE_UA / 2 + SINE_AMPLITUDE_UA * np.sin(2 * np.pi * SINE_CYCLES * n / SINE_SAMPLES)


def model_figures(folder, params, quiet, seed):
    binary = icarus(folder, "convert", ["model/tb_convert.sv", "model/lansi_model.sv", "rtl/lansi_ctrl.sv"])
    dnl, missing = measure.code_density(convert(folder, binary, quiet, ramp(), "ramp"), CODES)
    enob = measure.enob_sine(convert(folder, binary, params, sine(), "sine", seed), SINE_CYCLES)
    return {"dnl_lsb": float(np.max(np.abs(dnl))), "missing_codes": missing, "enob": enob}


def invert_hold(values, held):
    """Input that the model's memory stores as held, solved by fixed-point steps."""
    coefficients = [values[f"hold_c{i}"] for i in range(4)]
    x = np.array(held, dtype=float)
    for _ in range(20):
        x = held - np.polynomial.polynomial.polyval(x, coefficients)
    return x


def stage_check(env, folder, params, values):
    """Memory B's held residue from the transistors against the model, fed memory A's held current."""
    count = len(FIT_RESIDUES_UA) + len(CHECK_RESIDUES_UA)
    table = read_table(folder / "stage.dat", 5, rows=count)[len(FIT_RESIDUES_UA):]
    held_a = table[:, 0] * 1e6 - STANDING_UA
    digits = (table[:, 1] > env["vddd"] / 2).astype(int) + (table[:, 2] > env["vddd"] / 2).astype(int)
    held_b = table[:, 4] * 1e6 - STANDING_UA

    inputs = folder / "stage_in.txt"
    results = folder / "stage_model.txt"
    inputs.write_text("".join(f"{x:.9f}\n" for x in invert_hold(values, held_a)))
    binary = icarus(folder, "stage", ["model/tb_stage.sv", "model/lansi_model.sv"])
    vvp(binary, f"+params={params}", f"+inputs={inputs}", f"+results={results}")
    model = read_table(results, 4, rows=len(held_a))
    if np.max(np.abs(model[:, 0] - held_a)) > 1e-4:
        raise BenchError("stage check: the model's memory A does not hold the transistors' current")
    model_digits = model[:, 1] + model[:, 2]
    error = np.abs(model[:, 3] - held_b) / LSB_UA
    for x, d, dm, b, bm, e in zip(held_a, digits, model_digits, held_b, model[:, 3], error):
        print(f"stage: memory A holds {x + STANDING_UA:.4f} uA, digit {d} (model {dm:.0f}), "
              f"memory B holds {b + STANDING_UA:.4f} uA (model {bm + STANDING_UA:.4f} uA), {e:.3f} LSB")
    return {"residue_error_lsb": float(np.max(error))}


def run(env):
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))

    check = env["corner"] == "tt" and not env["sample"]
    residues = FIT_RESIDUES_UA + (CHECK_RESIDUES_UA if check else ())
    # The stage transient takes steps of up to 1 ns, which moves a held current by under 1 nA against
    # steps of up to 0.5 ns and takes a fifth less time; at ss_cold, steps of up to 1.5 or 2 ns stopped
    # on a time step too small. A run that stops so is repeated with smaller steps: 0.5 ns, then
    # 0.25 ns (the steps that one mismatch sample at ss_cold needed).
    tries = (("0.5n", "1n"), ("0.5n", "0.5n"), ("0.25n", "0.25n"))
    for number, (step, largest) in enumerate(tries):
        try:
            ngspice(folder, "fit.sp", fit_deck(env, residues, step, largest))
            break
        except BenchError as error:
            if number == len(tries) - 1:
                raise
            print(f"model: {error}; the fit deck is run again with steps of up to {tries[number + 1][1]}s")
    values = fit_folder(folder, len(FIT_RESIDUES_UA))
    where = f"{env['corner']}" + (f" sample {env['sample']}" if env["sample"] else "")
    params = folder / "model.params"
    quiet = folder / "model_quiet.params"
    write_parameters(params, values, f"fitted by lansi.model at {where}")
    write_parameters(quiet, {**values, "noise": 0.0}, f"fitted by lansi.model at {where}, noise left out")

    figures = {name: values[name] for name in IDEAL}
    for name in ("stage_fit_rms", "stage_fit_worst", "hold_fit_worst"):
        figures[name] = values[name]
    figures["noise_sample_na"] = values["noise_sample_na"]
    figures["noise_hold_na"] = values["noise_hold_na"]
    figures.update(model_figures(folder, params, quiet, seed=env["sample"] + 1))
    print("enob: estimate, with the sampled noise from .noise of the memory and the doubler")

    if check:
        figures.update(stage_check(env, folder, quiet, read_parameters(quiet)))
    else:
        print("residue_error_lsb: not run here; the transistor stage is compared at tt without "
              "mismatch only, where model_agreement is judged")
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
