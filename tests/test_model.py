import os
import shutil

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

def test_input_cubic_known_answer():
    pin = np.array([0.2, 2.6, 4.0, 7.8, 5.4, 1.1])
    c = (0.03, 0.998, 2e-4, -6e-5)
    held = np.polynomial.polynomial.polyval(pin, c)
    coefficients, worst = fit.fit_input(pin, held)
    assert coefficients == pytest.approx(c, abs=1e-9)
    assert worst < 1e-9


def test_input_refuses_short_narrow_and_garbled():
    with pytest.raises(fit.FitError):
        fit.fit_input([0.2, 2.6, 4.0, 7.8], [0.2, 2.6, 4.0, 7.8])
    with pytest.raises(fit.FitError):
        fit.fit_input([1, 2, 3, 4, 5], [1, 2, 3, 4, 5])
    with pytest.raises(fit.FitError):
        fit.fit_input([0.2, 2.6, 4.0, 7.8, 5.4], [0.2, 2.6, np.nan, 7.8, 5.4])
    with pytest.raises(fit.FitError):
        fit.fit_input([0.2, 2.6, 4.0, 7.8, 5.4], [0.2, 2.6, 4.0, 7.8])


def test_hold_cubic_known_answer():
    s = np.linspace(-2, 10, 6)
    c = (0.02, -0.003, 0.0004, -0.00005)
    held = s + np.polynomial.polynomial.polyval(s, c)
    coefficients, worst, shift = fit.fit_hold(s, held)
    assert coefficients == pytest.approx(c, abs=1e-9)
    assert worst < 1e-9 and shift == 0.0


def test_hold_shift_of_the_pin_samples_known_answer():
    c = (0.012, -0.0008, 1e-5, -4e-5)
    sampled = np.array([3.5, 0.2, 2.6, 4.0, 7.8, 5.4])
    pin = np.array([False, True, True, True, True, True])
    held = sampled + np.polynomial.polynomial.polyval(sampled, c) - 0.012 * pin
    coefficients, _, shift = fit.fit_hold(sampled, held, pin)
    assert coefficients == pytest.approx(c, abs=1e-9)
    assert shift == pytest.approx(-0.012, abs=1e-9)
    with pytest.raises(fit.FitError):
        fit.fit_hold(sampled, held, np.ones(6, dtype=bool))


def test_hold_refuses_short_and_garbled():
    with pytest.raises(fit.FitError):
        fit.fit_hold([0, 2, 4, 6], [0, 2, 4, 6])
    with pytest.raises(fit.FitError):
        fit.fit_hold([0, 2, 4, 6, 8], [0, 2, 4, 6, np.inf])
    with pytest.raises(fit.FitError):
        fit.fit_hold([0, 2, 4, 6, 8, 9], [0, 2, 4, 6, 8, 9], [True, False, False])


def test_stage_known_answer():
    truth = {"doubler_gain": 2.012, "doubler_offset": -0.031, "doubler_c2": -0.0019, "doubler_c3": 0.00033,
             "residue_c2": 0.0006, "residue_c3": -3e-5, "sub1": 4.021, "sub2": 8.047}
    sweeps = {d: (np.linspace(-1.5, 9.5, 60), None) for d in (0, 1, 2)}
    sweeps = {d: (held, fit.stage_residue(truth, held, d)) for d, (held, _) in sweeps.items()}
    result = fit.fit_stage(sweeps, 4.0)
    for name, value in truth.items():
        assert result[name] == pytest.approx(value, abs=1e-8)
    assert result["stage_fit_worst"] < 1e-8


def test_stage_residue_solves_its_own_terms():
    values = {**fit.IDEAL, "residue_c2": 0.01, "residue_c3": -0.001}
    r = fit.stage_residue(values, np.array([1.0, 4.0]), 1)
    assert r - 0.01 * r**2 + 0.001 * r**3 == pytest.approx([2.0 - 4.0, 8.0 - 4.0], abs=1e-12)


def test_stage_misfit_of_a_bump_that_no_cubic_follows():
    held = np.linspace(-1.5, 9.5, 60)
    bump = 0.05 * np.exp(-((held - 4.0) / 0.3) ** 2)
    sweeps = {d: (held, 2.0 * held - 4.0 * d + bump) for d in (0, 1, 2)}
    result = fit.fit_stage(sweeps, 4.0)
    assert 0.02 < result["stage_fit_worst"] < 0.05


def test_stage_leaves_out_residues_outside_the_memory_range():
    held = np.linspace(-1.5, 9.5, 60)
    sweeps = {d: (held, 2.0 * held - 4.0 * d) for d in (0, 1, 2)}
    sweeps[0] = (held, np.where(2.0 * held > 10.5, 30.0, 2.0 * held))
    assert fit.fit_stage(sweeps, 4.0)["stage_fit_worst"] < 1e-9
    sweeps[2] = (held, np.full_like(held, 30.0))
    with pytest.raises(fit.FitError):
        fit.fit_stage(sweeps, 4.0)


def test_stage_needs_every_digit():
    held = np.linspace(0, 4, 20)
    with pytest.raises(fit.FitError):
        fit.fit_stage({0: (held, 2 * held), 1: (held, 2 * held - 4)}, 4.0)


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
    text = path.read_text()
    path.write_text(text.replace("sub2 8", "sub2 eight"))
    with pytest.raises(DataError):
        fit.read_parameters(path)
    path.write_text(text + "sub2 8\n")
    with pytest.raises(DataError):
        fit.read_parameters(path)
    path.write_text("input_c0 0\n")
    with pytest.raises(DataError):
        fit.read_parameters(path)


def test_standing_current_read_and_refused(tmp_path):
    path = tmp_path / "standing.dat"
    path.write_text("standing 4.02134E-06\n")
    assert fit.read_standing(tmp_path) == pytest.approx(4.02134)
    path.write_text("standing 4.02134E-05\n")
    with pytest.raises(fit.FitError):
        fit.read_standing(tmp_path)
    path.write_text("standing four\n")
    with pytest.raises(DataError):
        fit.read_standing(tmp_path)
    path.unlink()
    with pytest.raises(DataError):
        fit.read_standing(tmp_path)


def test_fit_sweeps_refuses_garbled_stage(tmp_path):
    (tmp_path / "stage_0_down.dat").write_text("6e-6 6e-6 five\n")
    (tmp_path / "stage_0_up.dat").write_text("6e-6 6e-6 8e-6 -0.1 -0.2\n")
    with pytest.raises(DataError):
        fit.fit_sweeps(tmp_path, 4.0)


def test_fit_sweeps_known_answer(tmp_path):
    def write(name, rows):
        (tmp_path / name).write_text("".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))

    standing = 4.02
    truth = {**fit.IDEAL, "doubler_gain": 2.025, "doubler_offset": -0.05, "sub1": 4.03, "sub2": 8.05}
    for digit, (middle, low, high) in model.SWEEPS.items():
        step = model.FINE_STEP_UA if digit == 0 else model.COARSE_STEP_UA
        for half, end, size in (("down", low, -model.COARSE_STEP_UA), ("up", high, step)):
            source = np.arange(middle, end + size / 2, size)
            held = source - 0.005
            residue = fit.stage_residue(truth, held - standing, digit) + standing
            rows = [source * 1e-6, held * 1e-6, residue * 1e-6]
            if digit == 0 and half == "up":
                rows += [np.tanh((held - standing - 3.1) / 0.05), np.tanh((held - standing - 5.2) / 0.05)]
            write(f"stage_{digit}_{half}.dat", np.array(rows).T)
    result = fit.fit_sweeps(tmp_path, standing)
    for name in ("doubler_gain", "doubler_offset", "sub1", "sub2"):
        assert result[name] == pytest.approx(truth[name], abs=1e-6)
    assert result["thr_lo"] == pytest.approx(3.1, abs=0.002)
    assert result["thr_hi"] == pytest.approx(5.2, abs=0.002)


def test_sweep_halves_join_in_rising_order(tmp_path):
    (tmp_path / "stage_1_down.dat").write_text("8e-6 7.99e-6 1\n7e-6 6.99e-6 2\n6e-6 5.99e-6 3\n")
    (tmp_path / "stage_1_up.dat").write_text("8e-6 7.99e-6 1\n9e-6 8.99e-6 0\n")
    table = fit.sweep(tmp_path, 1)
    assert list(table[:, 0]) == [6e-6, 7e-6, 8e-6, 9e-6]
    assert list(table[:, 2]) == [3, 2, 1, 0]
    (tmp_path / "stage_1_up.dat").write_text("8.5e-6 8.49e-6 1\n9e-6 8.99e-6 0\n")
    with pytest.raises(fit.FitError):
        fit.sweep(tmp_path, 1)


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


def test_ramp_edges_walk_out_from_mid_scale_past_the_folds():
    scan = np.arange(-2.0, 10.5, 0.02)
    lsb = model.LSB_UA
    codes = np.clip(np.floor((scan - 0.3) / lsb) + 1, 0, 127)
    codes[scan < -1.0] = 1
    codes[scan > 9.5] = 126
    low, high = model.edges(scan, codes)
    assert low == pytest.approx(0.28) and codes[scan > low][0] == 1
    assert high == pytest.approx(0.3 + 126 * lsb, abs=0.02) and codes[scan < high][-1] == 126
    currents = model.ramp(low, high)
    assert currents[0] > low - 4 * lsb and currents[-1] < high + 4 * lsb
    assert currents.size == round(32 * (high - low + 8 * lsb) / lsb)
    with pytest.raises(model.BenchError, match="end codes"):
        model.edges(scan, np.clip(codes, 1, 127))
    with pytest.raises(model.BenchError, match="end codes"):
        model.edges(scan, np.clip(codes, 0, 126))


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


def test_conversion_alternates_the_memories():
    waves, pin, points, stop = model.conversion(1.2)
    for wave in [*waves.values(), pin]:
        times = [t for t, _ in wave.points]
        assert all(b > a for a, b in zip(times, times[1:]))
    assert stop == model.LEAD_NS + (2 * len(model.PINS_UA) + 1) * model.CYCLE_NS
    assert [p.memory for p in points] == ["A"] + ["B", "A"] * len(model.PINS_UA)
    assert [p.pin for p in points if p.source == "pin"] == list(model.PINS_UA)
    assert all(p.held_ns - p.sampled_ns == model.CYCLE_NS for p in points)
    assert points[-1].held_ns == stop - 2

    def level(wave, time_ns):
        return np.interp(time_ns, *zip(*wave.points))

    for p in points:
        # the memory that opens holds in the next cycle, and the other one does not hold with it
        hold, other = ("HOLD_A", "HOLD_B") if p.memory == "A" else ("HOLD_B", "HOLD_A")
        assert level(waves[hold], p.held_ns) == 1.2 and level(waves[other], p.held_ns) == 0.0
        assert level(waves["CONV0"], p.sampled_ns) == (1.2 if p.source == "pin" else 0.0)
        if p.source == "pin":
            assert level(pin, p.sampled_ns) == pytest.approx(p.pin)
            assert level(pin, p.sampled_ns - 480) == pytest.approx(p.pin)


def test_check_pins_have_their_residues():
    pins = list(model.PINS_UA)
    assert all(current in pins and pins.index(current) < len(pins) - 1 for current in model.CHECK_PINS_UA)


def write_waves(path, rows, names=None):
    names = names or ["time", *model.WAVEFORMS]
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))


def test_waveforms_read_and_refused(tmp_path):
    path = tmp_path / "cycles.dat"
    rows = [[t * 1e-9] + [t * 1e-6] * 5 + [0.0, 1.2, 0.5] for t in (0.0, 1000.0, 2000.0)]
    write_waves(path, rows)
    waves = model.read_waveforms(path, 2000)
    assert list(waves["time"]) == pytest.approx([0, 1000, 2000])
    assert waves["v(dig_hi)"][1] == 1.2
    with pytest.raises(DataError, match="ends"):
        model.read_waveforms(path, 2880)
    write_waves(path, rows, ["time", *reversed(model.WAVEFORMS)])
    with pytest.raises(DataError, match="columns"):
        model.read_waveforms(path, 2000)
    write_waves(path, [rows[1], rows[0], rows[2]])
    with pytest.raises(DataError, match="rise"):
        model.read_waveforms(path, 2000)
    write_waves(path, rows)
    path.write_text(path.read_text().replace("1.200000000e+00", "nan", 1))
    with pytest.raises(DataError):
        model.read_waveforms(path, 2000)


def test_sample_points_reads_each_pair():
    time = np.arange(0.0, 3001.0, 1.0)
    waves = {"time": time}
    for name in model.WAVEFORMS:
        waves[name] = np.zeros_like(time)
    # memory A samples 12 uA from the pin until 500 ns and holds 11.99 uA with the digit 2;
    # memory B samples 3 uA from the residue node until 1000 ns and holds 3.01 uA with the digit 0
    waves["i(vda)"] = np.where(time <= 500, 12e-6, 0.0)
    waves["i(vhina)"] = np.where((time > 500) & (time <= 1000), 11.99e-6, 0.0)
    waves["v(dig_lo)"] = np.where((time > 600) & (time <= 1000), 1.2, 0.0)
    waves["v(dig_hi)"] = waves["v(dig_lo)"]
    waves["i(vresb)"] = np.where((time > 600) & (time <= 1000), 3e-6, 0.0)
    waves["i(vhinb)"] = np.where(time > 1000, 3.01e-6, 0.0)
    points = [model.Point("A", "pin", 498, 998, 800, 8.0), model.Point("B", "residue", 998, 1498, 1300, None)]
    rows = model.sample_points(waves, points, 4.0, 1.2)
    assert [r[1:] for r in rows] == [pytest.approx((8.0, 7.99, 2)), pytest.approx((-1.0, -0.99, 0))]


def test_fit_transient_known_answer():
    input_c = (0.009, 0.9999, 1e-5, -6.5e-5)
    hold_a = (0.0126, -0.0008, 2e-5, -4.4e-5)
    hold_b = (0.0134, -0.0012, 1.4e-4, -5e-5)
    a_res = 3.5
    rows = [(model.Point("A", "residue", 0, 0, 0, None), a_res,
             a_res + np.polynomial.polynomial.polyval(a_res, hold_a), 1)]
    for current, residue in zip(model.PINS_UA, (3.0, 0.4, 5.2, 4.0, 7.6)):
        rows.append((model.Point("B", "residue", 0, 0, 0, None), residue,
                     residue + np.polynomial.polynomial.polyval(residue, hold_b), 0))
        held = np.polynomial.polynomial.polyval(current, input_c)
        # memory A's input samples follow its residue hold less 12 nA
        sampled = held
        for _ in range(20):
            sampled = held - np.polynomial.polynomial.polyval(sampled, hold_a) + 0.012
        rows.append((model.Point("A", "pin", 0, 0, 0, current), sampled, held, 0))
    result = model.fit_transient(rows)
    assert [result[f"input_c{i}"] for i in range(4)] == pytest.approx(input_c, abs=1e-9)
    assert [result[f"hold_b_c{i}"] for i in range(4)] == pytest.approx(hold_b, abs=1e-9)
    assert [result[f"hold_a_c{i}"] for i in range(4)] == pytest.approx(hold_a, abs=1e-9)
    assert result["hold_a_pin_shift"] == pytest.approx(-0.012, abs=1e-9)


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


def test_model_stage_takes_the_input_transfer_the_curvature_and_memory_b(tmp_path):
    values = {**fit.IDEAL, "input_c0": 0.05, "input_c1": 0.99, "doubler_c2": 0.01, "doubler_c3": -0.001,
              "residue_c2": 0.004, "residue_c3": -0.0002, "hold_a_c0": 0.3, "hold_b_c0": 0.02, "hold_b_c1": -0.01}
    params = tmp_path / "bent.params"
    fit.write_parameters(params, values, "bent")
    binary = icarus(tmp_path, "stage", ["model/tb_stage.sv", "model/lansi_model.sv"])
    inputs = tmp_path / "in.txt"
    inputs.write_text("2\n4\n")
    results = tmp_path / "out.txt"
    model.vvp(binary, f"+params={params}", f"+inputs={inputs}", f"+results={results}")
    table = np.loadtxt(results)
    held = 0.05 + 0.99 * np.array([2.0, 4.0])
    residue = np.array([fit.stage_residue(values, h, d) for h, d in zip(held, (0, 1))])
    assert list(table[:, 1] + table[:, 2]) == [0, 1]
    assert table[:, 0] == pytest.approx(held, abs=1e-9)
    assert table[:, 3] == pytest.approx(residue + 0.02 - 0.01 * residue, abs=1e-9)
    assert residue[1] == pytest.approx(2 * held[1] + 0.01 * held[1] ** 2 - 0.001 * held[1] ** 3 - 4.0, abs=0.2)


def test_model_memories_take_their_own_hold(tmp_path):
    # A held offset d in memory B (cycles 2, 4 and 6) reaches the input as d (1/2 + 1/8 + 1/32), and in
    # memory A (cycles 3, 5 and 7) as d (1/4 + 1/16 + 1/64): -0.19 uA moves the codes by 2 and 1 LSB.
    binary = icarus(tmp_path, "convert", ["model/tb_convert.sv", "model/lansi_model.sv", "rtl/lansi_ctrl.sv"])
    currents = np.linspace(1.0123, 6.9871, 61)
    codes = {}
    for name in ("none", "hold_a_c0", "hold_b_c0"):
        params = tmp_path / f"{name}.params"
        values = dict(fit.IDEAL) if name == "none" else {**fit.IDEAL, name: -0.19}
        fit.write_parameters(params, values, name)
        codes[name] = model.convert(tmp_path, binary, params, currents, name)
    assert np.mean(codes["hold_a_c0"] - codes["none"]) == pytest.approx(-1.0, abs=0.25)
    assert np.mean(codes["hold_b_c0"] - codes["none"]) == pytest.approx(-2.0, abs=0.25)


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
    ('doAnalyses: TRAN:  Timestep too small; time = 1.245e-07, timestep = 1.25e-21: trouble with node "iref"', True),
    ("Warning: Dynamic gmin stepping failed", False),
    ("Note: Source stepping completed", False),
])
def test_ngspice_failure_lines(line, failed):
    assert bool(model.FAILURE.match(line)) == failed


def fake_ngspice(tmp_path, monkeypatch, log, status):
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\nprintf '%s\\n' {log!r}\nexit {status}\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}:{os.environ['PATH']}")


@pytest.mark.parametrize("log, status, error", [
    ('doAnalyses: TRAN:  Timestep too small; time = 1.3e-08: trouble with node "iref"', 1, model.StepError),
    ('doAnalyses: TRAN:  Timestep too small; time = 1.3e-08: trouble with node "iref"', 0, model.StepError),
    ("Error: no such vector held", 0, model.BenchError),
    ("segmentation fault", 139, model.BenchError),
])
def test_ngspice_failures_and_which_are_retried(tmp_path, monkeypatch, log, status, error):
    fake_ngspice(tmp_path, monkeypatch, log, status)
    with pytest.raises(error) as caught:
        model.ngspice(tmp_path, "fit.sp", "deck\n")
    assert (caught.type is model.StepError) == (error is model.StepError)


def test_ngspice_clean_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Note: Dynamic gmin stepping completed", 0)
    model.ngspice(tmp_path, "fit.sp", "deck\n")
    assert (tmp_path / "fit.sp").read_text() == "deck\n"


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


def test_adc16_run_codes_read_and_refused(tmp_path):
    from lansi import model_report

    currents = 0.2e-6 + np.arange(16) * 7.6e-6 / 15
    lines = "# iin_A code\n" + "".join(f"{c:.6g} {round(c / 62.5e-9)}\n" for c in currents)
    (tmp_path / "adc16.dat").write_text(lines)
    current, code = model_report.adc16_codes(tmp_path)
    assert current == pytest.approx(currents, rel=1e-5) and code[-1] == 125
    (tmp_path / "adc16.dat").write_text(lines.replace(" 125\n", " 125.5\n"))
    with pytest.raises(DataError):
        model_report.adc16_codes(tmp_path)
    (tmp_path / "adc16.dat").write_text("".join(lines.splitlines(keepends=True)[:-1]))
    with pytest.raises(DataError):
        model_report.adc16_codes(tmp_path)
