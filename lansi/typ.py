import math
import re
import subprocess
import sys
import tomllib

from . import FULL_SCALE

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
FIGURE = re.compile(r"\bcode\s*=\s*(\d+)\b")


class ValueProblem(Exception):
    pass


def parse_current(text):
    """Amperes from a SPICE-style value such as 3.2u, 3200n or 3.2e-6."""
    value = text.strip()
    if not value:
        raise ValueProblem("IIN is empty: give a current such as IIN=3.2u")
    if value.startswith("-"):
        raise ValueProblem(f"IIN={text} is negative: the photodiode current is 0 to 8u")
    if value.startswith("+"):
        value = value[1:]
    match = NUMBER.match(value)
    suffix = value[match.end():].lower() if match else None
    if match is None or suffix not in SCALE:
        raise ValueProblem(f"IIN={text} is not a current: use a number with an optional f, p, n, u or m suffix")
    amperes = float(match.group()) * SCALE[suffix]
    if not math.isfinite(amperes):
        raise ValueProblem(f"IIN={text} is not a finite current")
    return amperes


class ConfigProblem(Exception):
    pass


def netlist_label(config):
    """Which blocks the run simulates extracted, from the layout keys of the sign-off configuration."""
    try:
        with open(config, "rb") as file:
            settings = tomllib.load(file)
    except OSError as error:
        raise ConfigProblem(f"{config}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigProblem(f"{config}: not valid TOML ({error})") from None

    library = settings.get("library")
    entries = settings.get("cell", [])
    if not isinstance(library, dict) or not isinstance(library.get("cells"), list) or not isinstance(entries, list):
        raise ConfigProblem(f"{config}: no [library] cells list to take the blocks from")

    # a [[cell]] entry overrides the library's default layout, and "" takes it away
    default = library.get("layout", "")
    layouts = {name: default for name in library["cells"]}
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise ConfigProblem(f"{config}: a [[cell]] entry has no name")
        layouts[entry["name"]] = entry.get("layout", layouts.get(entry["name"], default))
    if not layouts or not all(isinstance(name, str) for name in layouts):
        raise ConfigProblem(f"{config}: no [library] cells list to take the blocks from")
    for name, layout in layouts.items():
        if not isinstance(layout, str):
            raise ConfigProblem(f"{config}: the layout of {name} is not a path")

    extracted = [name for name, layout in layouts.items() if layout]
    if not extracted:
        return "every block schematic"
    if len(extracted) == len(layouts):
        return "every block extracted"
    names = extracted[0] if len(extracted) == 1 else ", ".join(extracted[:-1]) + " and " + extracted[-1]
    return f"{names} extracted, other blocks schematic"


def run_convert(config, amperes):
    command = ["signoff", "sim", config, "convert", "--corner", "tt", "--at", f"iin={amperes:.6g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    codes = FIGURE.findall(result.stdout)
    if result.returncode != 0 or len(codes) != 1:
        sys.stderr.write(output)
        raise RuntimeError(f"'{' '.join(command)}' gave no code (exit status {result.returncode})")
    return int(codes[0])


USAGE = "usage: python3 -m lansi.typ [--config CONFIG] IIN"


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    config = "signoff/lansi.toml"
    if len(argv) == 3 and argv[0] == "--config":
        config = argv[1]
        argv = argv[2:]
    if len(argv) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    text = argv[0]

    try:
        amperes = parse_current(text)
    except ValueProblem as problem:
        print(f"make typ: {problem}", file=sys.stderr)
        return 2

    try:
        label = netlist_label(config)
    except ConfigProblem as problem:
        print(f"make typ: {problem}", file=sys.stderr)
        return 1

    try:
        code = run_convert(config, amperes)
    except (RuntimeError, OSError) as error:
        print(f"make typ: {error}", file=sys.stderr)
        return 1

    print(f"IIN={text.strip()} code={code} ({label})")
    if amperes > FULL_SCALE:
        print("note: IIN is above the 8u full scale, so the code is clipped at full scale", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
