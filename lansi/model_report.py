"""Transfer, DNL and INL of the fitted model, and its codes against those of an adc16 run."""

import sys
from pathlib import Path

import numpy as np

from . import LSB
from .datafile import DataError, read_table
from .model import BenchError, convert, icarus

CODES = 128
ADC16_ROWS = 16


def linearity(code):
    """DNL and end-point INL in LSB of every inner code, from a ramp's code density."""
    c = np.asarray(code, dtype=int)
    hits = np.bincount(c, minlength=CODES)[1:CODES - 1]
    dnl = hits / hits.mean() - 1.0
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return np.arange(1, CODES - 1), dnl, inl


def adc16_codes(run):
    """Currents in A and codes of a finished adc16 run, from its folder."""
    path = Path(run) / "adc16.dat"
    table = read_table(path, 2, rows=ADC16_ROWS)
    current, code = table[:, 0], table[:, 1]
    if np.any(np.diff(current) <= 0):
        raise DataError(f"{path}: the currents do not rise")
    if np.any(current <= 0) or np.any(current > 10e-6):
        raise DataError(f"{path}: a current lies outside 0 to 10 uA")
    if np.any(code != np.round(code)) or np.any(code < 0) or np.any(code >= CODES):
        raise DataError(f"{path}: codes must be whole numbers from 0 to {CODES - 1}")
    return current, code


def worst_difference(model_codes, transistor_codes):
    a = np.asarray(model_codes, dtype=float)
    b = np.asarray(transistor_codes, dtype=float)
    if a.size != b.size or a.size == 0:
        raise ValueError("model and transistor codes differ in number")
    return int(np.max(np.abs(a - b)))


def plots(ramp, out, where):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    current, code = ramp[:, 0], ramp[:, 1]
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.plot(current, code, linewidth=1)
    axes.set_xlabel("IIN (uA)")
    axes.set_ylabel("code")
    axes.set_title(f"model transfer, {where}", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(out) / "model_transfer.png", dpi=80)
    plt.close(figure)

    codes, dnl, inl = linearity(code)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4), sharex=True)
    upper.bar(codes, dnl, width=1.0)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"model linearity from a ramp, {where}", fontsize=9)
    lower.plot(codes, inl, linewidth=1)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(out) / "model_linearity.png", dpi=80)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m lansi.model_report MODEL_RUN IMAGE_FOLDER ADC16_RUN", file=sys.stderr)
        return 2
    run, out, adc16 = (Path(a) for a in argv)
    try:
        log = run / "command.log"
        if not log.is_file() or "residue_error_lsb = " not in log.read_text():
            raise DataError(f"{run}: the model bench did not finish there (no residue_error_lsb in command.log)")
        ramp = read_table(run / "ramp_codes.txt", 2)
        currents, codes = adc16_codes(adc16)
        params = run / "model_quiet.params"
        if not params.is_file():
            raise DataError(f"{params}: missing")
        binary = icarus(run, "convert", ["model/tb_convert.sv", "model/lansi_model.sv", "rtl/lansi_ctrl.sv"])
        model_codes = convert(run, binary, params, currents / 1e-6, "adc16")
        difference = worst_difference(model_codes, codes)
        out.mkdir(parents=True, exist_ok=True)
        plots(ramp, out, "tt, si_memory extracted")
    except (DataError, BenchError, ValueError, OSError) as error:
        print(f"model_report: {error}", file=sys.stderr)
        return 1
    for current, ours, theirs in zip(currents, model_codes, codes):
        print(f"IIN {current / 1e-6:.4f} uA: model {ours:.0f}, transistors {theirs:.0f}")
    print(f"model_adc16_difference_lsb = {difference}")
    print(f"(codes of the model fitted at tt against the adc16 run in {adc16}, one LSB is {LSB * 1e9:.1f} nA)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
