"""Datasheet figures from the data files of a sign-off run's spec folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import LSB  # noqa: E402
from .datafile import DataError, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def _corner_tables(run, bench, name, columns):
    tables = {}
    for corner in CORNERS:
        path = Path(run) / bench / corner / name
        if path.is_file():
            tables[corner] = read_table(path, columns)
    if not tables:
        raise DataError(f"{run}/{bench}/*/{name}: no corner has this file")
    return tables


def transfer(run, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    for corner, table in _corner_tables(run, "adc16", "adc16.dat", 2).items():
        current, code = table[:, 0], table[:, 1]
        upper.plot(current * 1e6, code, "o-", markersize=3, label=corner)
        lower.plot(current * 1e6, code - current / LSB, "o-", markersize=3, label=corner)
    upper.set_ylabel("code")
    upper.legend()
    lower.set_ylabel("code - IIN / LSB")
    lower.set_xlabel("IIN (uA)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(out) / "transfer.png", dpi=80)
    plt.close(figure)


def hold(run, out):
    figure, axes = plt.subplots(figsize=(5, 3))
    for corner, table in _corner_tables(run, "hold", "hold.dat", 2).items():
        error = table[:, 1] - table[:, 0]
        axes.plot(table[:, 0] * 1e6, (error - error.mean()) * 1e9, "o-", markersize=3, label=corner)
    axes.set_xlabel("sampled current (uA)")
    axes.set_ylabel("hold error, mean removed (nA)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(Path(out) / "hold_error.png", dpi=80)
    plt.close(figure)


def ripple(run, out, amplitude="0.05"):
    tables = {}
    for corner in CORNERS:
        path = Path(run) / "ripple" / f"{corner}_ripple_{amplitude}" / "ripple.dat"
        if path.is_file():
            tables[corner] = read_table(path, 5)
    if not tables:
        raise DataError(f"{run}/ripple/*_ripple_{amplitude}/ripple.dat: no corner has this file")
    figure, panels = plt.subplots(1, 2, figsize=(7, 3), sharey=True)
    for panel, (memory, title) in zip(panels, ((1, "input sample, memory A"), (2, "residue sample"))):
        for corner, table in tables.items():
            for current, style in zip(sorted(set(table[:, 1])), ("o-", "s--")):
                rows = (table[:, 0] == memory) & (table[:, 1] == current)
                shift = table[rows, 3] - table[rows, 4]
                panel.plot(table[rows, 2] * 1e9, shift * 1e6, style, markersize=3,
                           label=f"{corner}, input {current * 1e6:g} uA")
        panel.set_title(title, fontsize=9)
        panel.set_xlabel("start of the square wave (ns)")
        panel.grid(True, alpha=0.3)
    panels[0].set_ylabel("held current moved (uA)")
    panels[1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(Path(out) / "ripple.png", dpi=80)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m lansi.plots RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    run, out = argv
    Path(out).mkdir(parents=True, exist_ok=True)
    try:
        transfer(run, out)
        hold(run, out)
        ripple(run, out)
    except DataError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
