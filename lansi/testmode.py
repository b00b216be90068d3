import sys
from pathlib import Path

from . import post
from .datafile import DataError, read_table

USAGE = "usage: python3 -m lansi.testmode FOLDER (the --out folder of signoff sim benches/make.toml testmode)"
COLUMNS = ("corner", "IIN uA", "ITEST uA", "against held %", "against IIN %", "droop nA/100us")


def rows(folder):
    """One row per run: corner, IIN and the post figures, sorted by corner and IIN."""
    runs = sorted(Path(folder).glob("spec/testmode/*/testmode.dat"))
    if not runs:
        raise DataError(f"{folder}: no testmode runs under spec/testmode")
    table = []
    for path in runs:
        corner, found, _ = path.parent.name.partition("_iin_")
        if not found:
            raise DataError(f"{path.parent}: the folder's name gives no corner")
        figures = post.testmode(path.parent)
        iin = read_table(path, 4)[0, 1]
        table.append((corner, 1e6 * iin, figures))
    return sorted(table, key=lambda row: (row[0], row[1]))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        table = rows(argv[0])
    except DataError as error:
        print(f"lansi.testmode: {error}", file=sys.stderr)
        return 1
    print("  ".join(f"{name:>15}" for name in COLUMNS))
    for corner, iin, figures in table:
        values = (figures["itest_ua"], figures["error_pct"], figures["iin_error_pct"], figures["droop_na_per_100us"])
        print(f"{corner:>15}  {iin:>15.3g}  " + "  ".join(f"{value:>15.4g}" for value in values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
