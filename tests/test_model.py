import shutil
import subprocess

import numpy as np
import pytest

from lansi import fit, measure, model
from lansi.datafile import DataError


def ideal_code(x):
    total = 0
    for _ in range(7):
        digit = int(x > 3.0) + int(x > 5.0)
        total = 2 * total + digit
        x = 2.0 * x - 4.0 * digit
    return (total + 1) >> 1


# fit

def test_hold_cubic_known_answer():
    s = np.linspace(-2, 10, 6)
    c = (0.02, -0.003, 0.0004, -0.00005)
    held = s + np.polynomial.polynomial.polyval(s, c)
    assert fit.fit_hold(s, held) == pytest.approx(c, abs=1e-9)


def test_hold_needs_five_points():
    with pytest.raises(fit.FitError):
        fit.fit_hold([0, 2, 4, 6], [0, 2, 4, 6])


def test_stage_known_answer():
    truth = {"doubler_gain": 2.012, "doubler_offset": -0.031, "sub1": 4.021, "sub2": 8.047}
    sweeps = {}
    for digit, sub in ((0, 0.0), (1, truth["sub1"]), (2, truth["sub2"])):
        held = np.linspace(-1.5, 9.5, 60)
        sampled = truth["doubler_gain"] * held + truth["doubler_offset"] - sub
        sweeps[digit] = (held, sampled)
    result = fit.fit_stage(sweeps)
    for name, value in truth.items():
        assert result[name] == pytest.approx(value, abs=1e-9)


def test_stage_needs_every_digit():
    held = np.linspace(0, 4, 20)
    with pytest.raises(fit.FitError):
        fit.fit_stage({0: (held, 2 * held), 1: (held, 2 * held - 4)})


@pytest.mark.parametrize("crossing", [3.23, 5.17])
def test_threshold_known_answer(crossing):
    x = np.arange(-1, 10, 0.02)
    assert fit.threshold(x, np.tanh((x - crossing) / 0.05), "test") == pytest.approx(crossing, abs=0.002)


def test_threshold_refuses_falling_and_double_crossings():
    x = np.arange(0, 8, 0.02)
    with pytest.raises(fit.FitError):
        fit.threshold(x, -np.tanh(x - 3), "test")
    with pytest.raises(fit.FitError):
        fit.threshold(x, np.cos(x), "test")


def test_sampled_noise_white_known_answer():
    f = np.linspace(1e5, 1e8, 200)
    gain = np.full_like(f, 1e4)
    density = np.full_like(f, 1e-7)
    held = np.full_like(f, 2e-12)
    result = fit.sampled_noise(f, density, gain, held, 2.0)
    band = f[-1] - f[0]
    assert result["noise_sample_na"] == pytest.approx(1e9 * 1e-7 * np.sqrt(band) / 1e4, rel=1e-9)
    assert result["noise_hold_na"] == pytest.approx(1e9 * 2 * 2e-12 * np.sqrt(band), rel=1e-9)
    total = np.hypot(result["noise_sample_na"], result["noise_hold_na"])
    assert result["noise"] == pytest.approx(total / 1e3, rel=1e-9)


def test_parameters_round_trip_and_garbled(tmp_path):
    path = tmp_path / "p.params"
    fit.write_parameters(path, fit.IDEAL, "ideal")
    assert fit.read_parameters(path) == fit.IDEAL
    path.write_text(path.read_text().replace("sub2 8", "sub2 eight"))
    with pytest.raises(DataError):
        fit.read_parameters(path)
    path.write_text("hold_c0 0\n")
    with pytest.raises(DataError):
        fit.read_parameters(path)


def test_fit_folder_refuses_garbled_stage(tmp_path):
    (tmp_path / "stage.dat").write_text("1 2 3 4 five\n")
    with pytest.raises(DataError):
        fit.fit_folder(tmp_path, 5)


# code statistics

def test_code_density_ideal_and_missing():
    ramp = (np.arange(130 * 32) + 0.5) / 32 - 1
    codes = np.array([min(127, max(0, int(np.floor(x + 0.5)))) for x in ramp])
    dnl, missing = measure.code_density(codes)
    assert np.max(np.abs(dnl)) < 0.05 and missing == 0
    codes[codes == 60] = 61
    dnl, missing = measure.code_density(codes)
    assert missing == 1
    assert dnl[60 - 1] == pytest.approx(-1.0)
    assert dnl[61 - 1] == pytest.approx(1.0, abs=0.05)


def test_code_density_refuses_short_and_garbled():
    with pytest.raises(ValueError):
        measure.code_density(np.arange(128).repeat(4))
    with pytest.raises(ValueError, match="end codes"):
        measure.code_density(np.arange(127).repeat(32))
    with pytest.raises(ValueError):
        measure.code_density(np.full(128 * 32, 3.5))


def test_enob_ideal_and_noisy():
    n = np.arange(4096)
    x = 63.68 * np.sin(2 * np.pi * 67 * n / 4096) + 64
    assert measure.enob_sine(np.round(x), 67) == pytest.approx(7.0, abs=0.1)
    noisy = np.round(x + np.random.default_rng(3).normal(0, 1.0, x.size))
    rms = np.sqrt(1 / 12 + 1.0)
    expected = (20 * np.log10(63.68 / np.sqrt(2) / rms) - 1.76) / 6.02
    assert measure.enob_sine(noisy, 67) == pytest.approx(expected, abs=0.1)


# the bench's waveforms and the model in Icarus

def test_wave_times_rise():
    wave = model.Wave()
    wave.pulse(0, 124, 1.2)
    wave.pulse(250, 374, 1.2)
    times = [t for t, _ in wave.points]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert wave.points[1] == (1.0, 1.2)


def test_held_source_sets_the_digit():
    gain = model.DESIGN_GAIN
    assert model.held_source(4.0) == pytest.approx(4.0 + 4.0 / gain)
    assert model.held_source(9.0) == pytest.approx(4.0 + 17.0 / gain)
    assert model.held_source(-1.0) == pytest.approx(4.0 - 1.0 / gain)


def icarus(tmp_path, name, sources):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    return model.icarus(tmp_path, name, sources)


def test_ideal_model_converts_like_the_ideal_sum(tmp_path):
    params = tmp_path / "ideal.params"
    fit.write_parameters(params, fit.IDEAL, "ideal")
    binary = icarus(tmp_path, "convert", ["model/tb_convert.sv", "model/lansi_model.sv", "rtl/lansi_ctrl.sv"])
    currents = np.linspace(0.0123, 7.9871, 97)
    codes = model.convert(tmp_path, binary, params, currents, "ideal")
    assert list(codes.astype(int)) == [ideal_code(x) for x in currents]


def test_ideal_model_stage(tmp_path):
    params = tmp_path / "ideal.params"
    fit.write_parameters(params, {**fit.IDEAL, "doubler_gain": 2.01}, "ideal but the gain")
    binary = icarus(tmp_path, "stage", ["model/tb_stage.sv", "model/lansi_model.sv"])
    inputs = tmp_path / "in.txt"
    inputs.write_text("-1\n4\n9\n")
    results = tmp_path / "out.txt"
    model.vvp(binary, f"+params={params}", f"+inputs={inputs}", f"+results={results}")
    table = np.loadtxt(results)
    assert table[:, 0] == pytest.approx([-1, 4, 9])
    assert list(table[:, 1] + table[:, 2]) == [0, 1, 2]
    assert table[:, 3] == pytest.approx([-2.01, 4.04, 10.09])


def test_model_refuses_a_missing_parameter(tmp_path):
    params = tmp_path / "short.params"
    params.write_text("".join(f"{k} {v}\n" for k, v in fit.IDEAL.items() if k != "thr_hi"))
    binary = icarus(tmp_path, "convert", ["model/tb_convert.sv", "model/lansi_model.sv", "rtl/lansi_ctrl.sv"])
    with pytest.raises(model.BenchError, match="thr_hi"):
        model.convert(tmp_path, binary, params, [1.0], "short")


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main() == 1
    assert "not run by signoff" in capsys.readouterr().err


@pytest.mark.parametrize("line, failed", [
    ("doAnalyses: Too many iterations without convergence", True),
    ("Error: no such vector sampled", True),
    ("Warning: source stepping failed", True),
    ("noise simulation(s) aborted", True),
    ("Warning: Dynamic gmin stepping failed", False),
    ("Note: Source stepping completed", False),
])
def test_ngspice_failure_lines(line, failed):
    assert bool(model.FAILURE.match(line)) == failed


# make model

def test_linearity_known_answer():
    from lansi import model_report

    ramp = (np.arange(130 * 32) + 0.5) / 32 - 1
    codes = np.array([min(127, max(0, int(np.floor(x + 0.5)))) for x in ramp])
    codes[codes == 40] = 41
    _, dnl, inl = model_report.linearity(codes)
    assert dnl[39] == pytest.approx(-1.0)
    assert inl[39] == pytest.approx(-1.0, abs=0.1)
    assert inl[0] == pytest.approx(0.0) and inl[-1] == pytest.approx(0.0)


def test_worst_difference_both_orders():
    from lansi import model_report

    assert model_report.worst_difference([3, 12, 20], [3, 11, 22]) == 2
    assert model_report.worst_difference([3, 11, 22], [3, 12, 20]) == 2
    with pytest.raises(ValueError):
        model_report.worst_difference([1, 2], [1])


def test_adc16_case_is_readable():
    from lansi.datafile import read_table

    table = read_table("tests/cases/adc16_tt.dat", 2, rows=16)
    assert np.all(np.diff(table[:, 0]) > 0)


def test_sweep_halves_join_in_rising_order(tmp_path):
    (tmp_path / "stage_1_down.dat").write_text("8e-6 1\n7e-6 2\n6e-6 3\n")
    (tmp_path / "stage_1_up.dat").write_text("8e-6 1\n9e-6 0\n")
    table = fit.sweep(tmp_path, 1, 2)
    assert list(table[:, 0]) == [6e-6, 7e-6, 8e-6, 9e-6]
    assert list(table[:, 1]) == [3, 2, 1, 0]
    (tmp_path / "stage_1_up.dat").write_text("8.5e-6 1\n9e-6 0\n")
    with pytest.raises(fit.FitError):
        fit.sweep(tmp_path, 1, 2)
