import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/lansi_ctrl.sv", "model/lansi_model.sv"]
PARAMETERS = "tests/cases/ideal.params"
BENCHES = {
    "tb_lansi_ctrl": ("results", "checks", "failures"),
    "tb_lansi_reset": ("reset_samples", "reset_unknowns"),
}
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


class BenchError(Exception):
    pass


def bench_figures(text, names, where):
    """The named counts from a bench's log, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{where}: {match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: no {', '.join(missing)} in the log")
    negative = [name for name in names if found[name] < 0]
    if negative:
        raise BenchError(f"{where}: negative {', '.join(negative)}")
    return found


def run(command, log, where):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise BenchError(f"{where}: {command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{where}: no end after 600 s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{where}: {command[0]} ended with status {result.returncode}, see {log}")
    return result.stdout


def figures(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = {}
    for bench, names in BENCHES.items():
        program = folder / bench
        run(["iverilog", "-g2012", "-o", str(program), *SOURCES, f"tests/rtl/{bench}.sv"],
            folder / f"{bench}.compile.log", f"{bench} compilation")
        output = run(["vvp", "-n", str(program), f"+params={PARAMETERS}", "+seed=1"],
                     folder / f"{bench}.log", bench)
        result.update(bench_figures(output, names, f"{folder / bench}.log"))

    # a bench that compared nothing has not run
    for name in ("results", "checks", "reset_samples"):
        if result[name] == 0:
            raise BenchError(f"{name} is 0, so the bench checked nothing")
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    strict = "--check" in argv
    argv = [arg for arg in argv if arg != "--check"]
    if len(argv) > 1:
        print("usage: python3 -m lansi.logic [--check] [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        result = figures(folder)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name in ("failures", "reset_unknowns", "results", "checks", "reset_samples"):
        print(f"{name} = {result[name]}")
    if strict and (result["failures"] or result["reset_unknowns"]):
        print(f"logic: {result['failures']} failures, {result['reset_unknowns']} unknown output bits after reset; "
              f"see {folder}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
