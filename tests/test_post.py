import numpy as np
import pytest

from lansi import LSB, post
from lansi.datafile import DataError, read_table


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def adc16_text(codes=None):
    current = np.linspace(0.2e-6, 7.8e-6, 16)
    if codes is None:
        codes = np.floor(current / LSB + 0.25)
    lines = ["# iin code"] + [f"{i:.6e} {int(c)}" for i, c in zip(current, codes)]
    return "\n".join(lines) + "\n"


def adc16_hold_text(steps=None):
    current = np.concatenate([np.linspace(0.2e-6, 7.8e-6, 16), [0.0, 8e-6]])
    if steps is None:
        steps = np.full(18, -5e-9)
    sampled = current + 4e-6
    lines = ["# iin sampled held"] + [f"{i:.9e} {s:.9e} {s + d:.9e}" for i, s, d in zip(current, sampled, steps)]
    return "\n".join(lines) + "\n"


def write_adc16(folder, codes=None, steps=None, cells=True):
    write(folder, "adc16.dat", adc16_text(codes))
    write(folder, "adc16_hold.dat", adc16_hold_text(steps))
    if cells:
        write(folder, "cells.spice", MEMORY_CELLS)


def run(monkeypatch, folder, bench, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main([bench])
    return status, capsys.readouterr()


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def test_adc16_figures(tmp_path, monkeypatch, capsys):
    current = np.linspace(0.2e-6, 7.8e-6, 16)
    codes = np.round(current / LSB)
    codes[9] = codes[8]
    write_adc16(tmp_path, codes)
    status, output = run(monkeypatch, tmp_path, "adc16", capsys)
    assert status == 0
    values = figures(output.out)
    assert values["reversals"] == 1
    assert values["code_error_lsb"] == pytest.approx(abs(codes[9] - current[9] / LSB), rel=1e-4)
    assert 3 < values["inl_lsb"] < 8
    assert values["hold_error_na"] == pytest.approx(0, abs=1e-6)


def test_adc16_hold_error_with_its_mean_removed(tmp_path, monkeypatch, capsys):
    # steps of -5 nA everywhere but -45 nA at 8 uA (the last row) or at 0.2 uA (the first): the mean is
    # -7.22 nA, so the worst deviation is 37.78 nA wherever the outlier sits
    for where in (17, 0):
        steps = np.full(18, -5e-9)
        steps[where] = -45e-9
        write_adc16(tmp_path, steps=steps)
        status, output = run(monkeypatch, tmp_path, "adc16", capsys)
        assert status == 0
        values = figures(output.out)
        assert values["hold_error_na"] == pytest.approx(40 * 17 / 18, rel=1e-4)
        assert values["hold_step_min_na"] == pytest.approx(-45, rel=1e-4)
        assert values["hold_step_max_na"] == pytest.approx(-5, rel=1e-4)


@pytest.mark.parametrize("hold, cells, message", [
    (None, True, "adc16_hold.dat: missing"),
    ("".join(adc16_hold_text().splitlines(True)[:-1]), True, "expected 18"),
    (adc16_hold_text().replace("8.000000000e-06", "7.900000000e-06"), True, "one each at 0 and 8 uA"),
    (adc16_hold_text(), False, "cells.spice: missing"),
])
def test_adc16_rejects_a_bad_hold_record(tmp_path, monkeypatch, capsys, hold, cells, message):
    write_adc16(tmp_path, cells=cells)
    if hold is None:
        (tmp_path / "adc16_hold.dat").unlink()
    else:
        write(tmp_path, "adc16_hold.dat", hold)
    status, output = run(monkeypatch, tmp_path, "adc16", capsys)
    assert status == 1
    assert message in output.err
    assert output.out == ""


def test_convert_one_line(tmp_path, monkeypatch, capsys):
    write(tmp_path, "adc16.dat", "3.2e-6 51\n")
    status, output = run(monkeypatch, tmp_path, "convert", capsys)
    assert status == 0
    values = figures(output.out)
    assert values["code_error_lsb"] == pytest.approx(0.2, rel=1e-6)


def test_hold_in_nanoamperes(tmp_path, monkeypatch, capsys):
    write(tmp_path, "hold.dat", "0 1e-7\n4e-6 4.1e-6\n8e-6 8.112e-6\n")
    status, output = run(monkeypatch, tmp_path, "hold", capsys)
    assert status == 0
    assert figures(output.out)["sig_error_na"] == pytest.approx(8, rel=1e-6)


def test_cft_lines_in_either_order(tmp_path, monkeypatch, capsys):
    write(tmp_path, "cft.dat", "1 -5e-9\n0 4e-8\n")
    status, output = run(monkeypatch, tmp_path, "cft", capsys)
    assert status == 0
    assert figures(output.out)["reduction_pct"] == pytest.approx(87.5)
    write(tmp_path, "cft.dat", "0 4e-8\n1 -5e-9\n")
    status, output = run(monkeypatch, tmp_path, "cft", capsys)
    assert figures(output.out)["reduction_pct"] == pytest.approx(87.5)


def test_cft_needs_both_flags(tmp_path, monkeypatch, capsys):
    write(tmp_path, "cft.dat", "1 -5e-9\n1 4e-8\n")
    status, output = run(monkeypatch, tmp_path, "cft", capsys)
    assert status == 1
    assert "flagged" in output.err


def test_ripple_worst_of_both_memories(tmp_path, monkeypatch, capsys):
    rows = [
        "# memory iin_a offset_s held_with_ripple held_quiet",
        "1 -1e-6 1.5e-9 3.02e-6 3e-6",
        "2 -1e-6 1.5e-9 1.975e-6 2e-6",
        "1 9e-6 5.15e-8 13.011e-6 13e-6",
        "2 9e-6 5.15e-8 14.004e-6 14e-6",
    ]
    write(tmp_path, "ripple.dat", "\n".join(rows) + "\n")
    status, output = run(monkeypatch, tmp_path, "ripple", capsys)
    assert status == 0
    values = figures(output.out)
    assert values["shift_na"] == pytest.approx(25)
    assert values["shift_input_na"] == pytest.approx(20)
    assert values["shift_residue_na"] == pytest.approx(25)
    # the worst moves to the input memory when its shift is the larger
    rows[1] = "1 -1e-6 1.5e-9 2.96e-6 3e-6"
    write(tmp_path, "ripple.dat", "\n".join(rows) + "\n")
    status, output = run(monkeypatch, tmp_path, "ripple", capsys)
    values = figures(output.out)
    assert values["shift_na"] == pytest.approx(40)
    assert values["shift_input_na"] == pytest.approx(40)


def test_ripple_needs_both_memories(tmp_path, monkeypatch, capsys):
    write(tmp_path, "ripple.dat", "1 -1e-6 1.5e-9 3.02e-6 3e-6\n1 9e-6 1.5e-9 13e-6 13e-6\n")
    status, output = run(monkeypatch, tmp_path, "ripple", capsys)
    assert status == 1
    assert "residue memory" in output.err
    write(tmp_path, "ripple.dat", "0 4.02e-6 4e-6\n")
    status, output = run(monkeypatch, tmp_path, "ripple", capsys)
    assert status == 1
    assert "columns" in output.err


def test_testpin(tmp_path, monkeypatch, capsys):
    write(tmp_path, "testpin.dat", "1e-6 1.015e-6\n7e-6 7.07e-6\n")
    status, output = run(monkeypatch, tmp_path, "testpin", capsys)
    assert figures(output.out)["error_pct"] == pytest.approx(1.5)


def test_fvf_takes_the_smallest_margin(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(0, 9, 2000)
    s = 1j * frequency
    for name, pole in (("fvf_a.dat", 1e6), ("fvf_b.dat", 3e5)):
        gain = 1e3 / ((1 + s / 1e3) * (1 + s / pole))
        rows = [f"{f:.9e} {g.real:.9e} {g.imag:.9e}" for f, g in zip(frequency, gain)]
        write(tmp_path, name, "\n".join(rows) + "\n")
    status, output = run(monkeypatch, tmp_path, "fvf", capsys)
    assert status == 0
    # the lower second pole gives the smaller margin
    assert 25 < figures(output.out)["pm_deg"] < 35


def loop_text(second_pole):
    frequency = np.logspace(3, 10, 1500)
    s = 1j * frequency
    gain = 1e3 / ((1 + s / 1e4) * (1 + s / second_pole))
    return "\n".join(f"{f:.9e} {g.real:.9e} {g.imag:.9e}" for f, g in zip(frequency, gain)) + "\n"


def write_doubler_loops(folder, weak=None, weak_pole=3e6):
    for name in post.DOUBLER_LOOPS + post.TEST_COPY_LOOPS:
        write(folder, name, loop_text(weak_pole if name == weak else 1e8))


@pytest.mark.parametrize("weak", [post.DOUBLER_LOOPS[0], post.DOUBLER_LOOPS[-1]])
def test_doubler_takes_the_worst_loop(tmp_path, monkeypatch, capsys, weak):
    write_doubler_loops(tmp_path, weak)
    status, output = run(monkeypatch, tmp_path, "doubler", capsys)
    assert status == 0
    # a second pole at 3 MHz pulls the crossing to 5 MHz and leaves about 31 degrees
    values = figures(output.out)
    assert 28 < values["pm_deg"] < 34
    assert 82 < values["test_pm_deg"] < 86


@pytest.mark.parametrize("weak", [post.TEST_COPY_LOOPS[0], post.TEST_COPY_LOOPS[-1]])
def test_doubler_test_copy_loop_apart(tmp_path, monkeypatch, capsys, weak):
    write_doubler_loops(tmp_path, weak)
    status, output = run(monkeypatch, tmp_path, "doubler", capsys)
    assert status == 0
    values = figures(output.out)
    assert 28 < values["test_pm_deg"] < 34
    assert 82 < values["pm_deg"] < 86


def test_doubler_margin_of_a_clean_loop(tmp_path, monkeypatch, capsys):
    write_doubler_loops(tmp_path)
    status, output = run(monkeypatch, tmp_path, "doubler", capsys)
    assert status == 0
    # crossing near 10 MHz with the second pole at 100 MHz: 90 - 5.7 degrees
    assert 82 < figures(output.out)["pm_deg"] < 86


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "empty"),
    ("1e3 1e3\n", "columns"),
    ("1e3 -1e3 0\n1e10 -1e-3 0\n", "positive real"),
    ("1e3 1e3 0\n1e4 nan 0\n", "non-finite"),
])
def test_doubler_rejects_a_bad_loop(tmp_path, monkeypatch, capsys, text, message):
    for name in (post.DOUBLER_LOOPS[5], post.TEST_COPY_LOOPS[1]):
        write_doubler_loops(tmp_path)
        path = tmp_path / name
        if text is None:
            path.unlink()
        else:
            path.write_text(text)
        status, output = run(monkeypatch, tmp_path, "doubler", capsys)
        assert status == 1
        assert message in output.err
        assert output.out == ""


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "empty"),
    ("# only a comment\n", "empty"),
    ("3.2e-6 fifty\n", "not a number"),
    ("3.2e-6 51 7\n", "columns"),
    ("3.2e-6 nan\n", "non-finite"),
    ("3.2e-6 51.5\n", "whole numbers"),
    ("3.2e-6 51\n4e-6 64\n", "expected 1 data lines"),
])
def test_convert_rejects_bad_files(tmp_path, monkeypatch, capsys, text, message):
    if text is not None:
        write(tmp_path, "adc16.dat", text)
    status, output = run(monkeypatch, tmp_path, "convert", capsys)
    assert status == 1
    assert message in output.err
    assert output.out == ""


def test_adc16_needs_sixteen_conversions(tmp_path, monkeypatch, capsys):
    write_adc16(tmp_path)
    write(tmp_path, "adc16.dat", "".join(adc16_text().splitlines(True)[:-1]))
    status, output = run(monkeypatch, tmp_path, "adc16", capsys)
    assert status == 1
    assert "expected 16" in output.err


def test_missing_folder_and_unknown_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["adc16"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise"]) == 1
    assert "unknown bench" in capsys.readouterr().err


def test_read_table_skips_comments(tmp_path):
    path = write(tmp_path, "x.dat", "# a b\n\n1 2\n  3 4  \n")
    assert read_table(path, 2).tolist() == [[1, 2], [3, 4]]
    with pytest.raises(DataError):
        read_table(path, 3)


MEMORY_CELLS = """.subckt si_memory VDDA VSS D HIN RES VREF VCP VFB VFBC SMP SMPB HLD HLDB JN JNB
X13 y3 gr vs vs sg13_lv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.3u pre_layout=0
X42 vs g x vs sg13_lv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.3u pre_layout=0
.ends si_memory
"""


SINK_CELLS = """.subckt si_input VDDA VSS IIN DA VFB VFBC INA INAB
xj IIN VFBC JS VSS sg13_lv_nmos w=1u l=0.5u
xjs JS VFB VSS VSS sg13_lv_nmos w=1u l=2u
.ends si_input
"""


def readings_text(iin=1e-6, itest=None, held=None):
    after = np.array([0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6])
    if held is None:
        held = iin + 50e-9 + 0.2e-3 * after
    if itest is None:
        itest = held * 1.01
    lines = ["# after_freeze_s iin_A itest_A held_A"]
    lines += [f"{a:.6e} {iin:.6e} {t:.9e} {h:.9e}" for a, t, h in zip(after, itest, held)]
    return "\n".join(lines) + "\n"


def test_testmode_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path, "cells.spice", MEMORY_CELLS + SINK_CELLS)
    write(tmp_path, "testmode.dat", readings_text())
    status, output = run(monkeypatch, tmp_path, "testmode", capsys)
    assert status == 0
    values = figures(output.out)
    assert values["error_pct"] == pytest.approx(1.0, rel=1e-6)
    # the last reading is 1.01 (1 uA + 70 nA)
    assert values["iin_error_pct"] == pytest.approx(100 * (1.01 * 1.07e-6 - 1e-6) / 1e-6, rel=1e-6)
    assert values["droop_na_per_100us"] == pytest.approx(1.01 * 20, rel=1e-6)
    assert values["held_droop_na_per_100us"] == pytest.approx(20, rel=1e-6)
    assert values["window_start_us"] == pytest.approx(0.5)
    assert values["window_end_us"] == pytest.approx(100)


def test_testmode_worst_reading_in_either_direction(tmp_path, monkeypatch, capsys):
    write(tmp_path, "cells.spice", MEMORY_CELLS + SINK_CELLS)
    held = np.full(8, 4e-6)
    for low, high in ((0.97, 1.02), (1.02, 0.97)):
        itest = held.copy()
        itest[1] *= low
        itest[5] *= high
        write(tmp_path, "testmode.dat", readings_text(4e-6, itest, held))
        status, output = run(monkeypatch, tmp_path, "testmode", capsys)
        values = figures(output.out)
        assert values["error_pct"] == pytest.approx(3, rel=1e-6)
        assert values["iin_error_pct"] == pytest.approx(3, rel=1e-6)
    # a falling current droops with a negative sign
    write(tmp_path, "testmode.dat", readings_text(4e-6, held - 0.1e-3 * np.arange(8) * 1e-6, held))
    status, output = run(monkeypatch, tmp_path, "testmode", capsys)
    assert figures(output.out)["droop_na_per_100us"] < 0


@pytest.mark.parametrize("cells, message", [
    (None, "missing"),
    (MEMORY_CELLS.replace("X42 vs g x vs", "X42 y3 gr vs vs") + SINK_CELLS, "not Mm"),
    (MEMORY_CELLS.replace("X42", "X41") + SINK_CELLS, "no device x42"),
    (MEMORY_CELLS, "no device xjs"),
])
def test_testmode_checks_the_probed_device(tmp_path, monkeypatch, capsys, cells, message):
    if cells is not None:
        write(tmp_path, "cells.spice", cells)
    write(tmp_path, "testmode.dat", readings_text())
    status, output = run(monkeypatch, tmp_path, "testmode", capsys)
    assert status == 1
    assert message in output.err
    assert output.out == ""


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "empty"),
    ("5e-7 1e-6 1e-6\n", "columns"),
    ("5e-7 1e-6 1e-6 1e-6\n", "two readings"),
    ("5e-7 1e-6 1e-6 1e-6\n5e-7 1e-6 1e-6 1e-6\n", "rise"),
    ("5e-7 1e-6 1e-6 1e-6\n1e-6 4e-6 1e-6 1e-6\n", "one positive input"),
    ("5e-7 1e-6 1e-6 1e-6\n1e-6 1e-6 nan 1e-6\n", "non-finite"),
])
def test_testmode_rejects_bad_files(tmp_path, monkeypatch, capsys, text, message):
    write(tmp_path, "cells.spice", MEMORY_CELLS + SINK_CELLS)
    if text is not None:
        write(tmp_path, "testmode.dat", text)
    status, output = run(monkeypatch, tmp_path, "testmode", capsys)
    assert status == 1
    assert message in output.err
    assert output.out == ""


def freeze_text(iin=1e-6, sampled=5.05e-6, held=5.07e-6, itest=1.07e-6, itest_off=0.5e-9, sink=4.02e-6):
    values = f"{iin:.6e} {sampled:.9e} {held:.9e} {itest:.9e} {itest_off:.6e} {sink:.9e}"
    return f"# iin sampled held itest off sink\n{values}\n"


def test_testfreeze_against_the_stage_current(tmp_path, monkeypatch, capsys):
    # J of 4.02 uA leaves 1.05 uA of stage current in the 5.07 uA held, and the sampled 5.05 uA less
    # IIN and J leaves 30 nA that the pin still delivered at the sample. Against IIN and the hold step,
    # 1.02 uA, the same readings are 5 % and 0.88 % off.
    write(tmp_path, "cells.spice", MEMORY_CELLS + SINK_CELLS)
    for itest, input_error in ((1.071e-6, 5.0), (1.029e-6, 0.9 / 1.02)):
        write(tmp_path, "testfreeze.dat", freeze_text(itest=itest))
        status, output = run(monkeypatch, tmp_path, "testfreeze", capsys)
        assert status == 0
        values = figures(output.out)
        assert values["error_pct"] == pytest.approx(2.0, rel=1e-4)
        assert values["input_error_pct"] == pytest.approx(input_error, rel=1e-4)
        assert values["stage_ua"] == pytest.approx(1.05, rel=1e-6)
        assert values["sink_ua"] == pytest.approx(4.02, rel=1e-6)
        assert values["pin_settling_na"] == pytest.approx(30, rel=1e-4)
        assert values["hold_step_na"] == pytest.approx(20, rel=1e-4)
        assert values["itest_off_na"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("text, cells, message", [
    (None, MEMORY_CELLS + SINK_CELLS, "missing"),
    (freeze_text() + freeze_text().splitlines()[1] + "\n", MEMORY_CELLS + SINK_CELLS, "expected 1 data lines"),
    ("1e-6 5e-6 5e-6 1e-6 0\n", MEMORY_CELLS + SINK_CELLS, "columns"),
    (freeze_text(iin=0), MEMORY_CELLS + SINK_CELLS, "positive input"),
    (freeze_text(sink=5.1e-6), MEMORY_CELLS + SINK_CELLS, "J sink"),
    (freeze_text(sink=-1e-9), MEMORY_CELLS + SINK_CELLS, "J sink"),
    (freeze_text(), MEMORY_CELLS.replace("X42", "X41") + SINK_CELLS, "no device x42"),
    (freeze_text(), MEMORY_CELLS + SINK_CELLS.replace("JS VFB VSS VSS", "JS VFBC VSS VSS"), "not the J sink"),
    (freeze_text(), MEMORY_CELLS, "no device xjs"),
    (freeze_text(), None, "missing"),
])
def test_testfreeze_rejects_bad_runs(tmp_path, monkeypatch, capsys, text, cells, message):
    if cells is not None:
        write(tmp_path, "cells.spice", cells)
    if text is not None:
        write(tmp_path, "testfreeze.dat", text)
    status, output = run(monkeypatch, tmp_path, "testfreeze", capsys)
    assert status == 1
    assert message in output.err
    assert output.out == ""


def settle_row(start, read, early, late, join=133e-9):
    return f"{join:.6e} {start:.6e} 115e-9 {read:.6e} 400e-9 {early:.6e} 700e-9 {late:.6e}"


def test_settle_against_the_drift_line(tmp_path, monkeypatch, capsys):
    # the down step's settled value moves 3 nA from 400 to 700 ns, so at 115 ns it is 2.85 nA below 2.002 uA
    rows = [settle_row(14e-6, 2.010e-6, 2.002e-6, 2.005e-6), settle_row(2e-6, 13.996e-6, 14e-6, 14e-6)]
    write(tmp_path, "settle.dat", "# join from t i t i t i\n" + "\n".join(rows) + "\n")
    status, output = run(monkeypatch, tmp_path, "settle", capsys)
    assert status == 0
    values = figures(output.out)
    assert values["error_down_na"] == pytest.approx(10.85, rel=1e-4)
    assert values["error_up_na"] == pytest.approx(4.0, rel=1e-4)
    assert values["error_na"] == pytest.approx(10.85, rel=1e-4)
    assert values["drift_na_per_us"] == pytest.approx(10.0, rel=1e-4)
    assert values["low_ua"] == pytest.approx(1.99915, rel=1e-6)
    assert values["high_ua"] == pytest.approx(14.0, rel=1e-6)
    assert values["join_ns"] == pytest.approx(133, rel=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_settle_takes_the_worse_step(tmp_path, monkeypatch, capsys, swap):
    rows = [settle_row(14e-6, 2.003e-6, 2e-6, 2e-6), settle_row(2e-6, 13.988e-6, 14e-6, 14e-6)]
    if swap:
        rows.reverse()
    write(tmp_path, "settle.dat", "\n".join(rows) + "\n")
    status, output = run(monkeypatch, tmp_path, "settle", capsys)
    assert status == 0
    assert figures(output.out)["error_na"] == pytest.approx(12.0, rel=1e-4)
    rows = [settle_row(14e-6, 2.013e-6, 2e-6, 2e-6), settle_row(2e-6, 13.998e-6, 14e-6, 14e-6)]
    if swap:
        rows.reverse()
    write(tmp_path, "settle.dat", "\n".join(rows) + "\n")
    status, output = run(monkeypatch, tmp_path, "settle", capsys)
    assert figures(output.out)["error_na"] == pytest.approx(13.0, rel=1e-4)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "empty"),
    (settle_row(14e-6, 2e-6, 2e-6, 2e-6) + "\n", "expected 2 data lines"),
    (settle_row(14e-6, 2e-6, 2e-6, 2e-6) + "\n" + settle_row(13e-6, 2e-6, 2e-6, 2e-6) + "\n", "one step down and one step up"),
    (settle_row(14e-6, 2e-6, 2e-6, 2e-6) + "\n" + settle_row(9e-6, 14e-6, 14e-6, 14e-6) + "\n", "one step down and one step up"),
    (settle_row(14e-6, 2e-6, 2e-6, 2e-6, join=0) + "\n" + settle_row(2e-6, 14e-6, 14e-6, 14e-6) + "\n", "inside the 250 ns cycle"),
    (settle_row(14e-6, 2e-6, 2e-6, 2e-6).replace("400e-9", "800e-9") + "\n" + settle_row(2e-6, 14e-6, 14e-6, 14e-6) + "\n",
     "must be positive and rise"),
    (settle_row(14e-6, 2e-6, 2e-6, 2e-6) + "\n1e-7 2e-6 115e-9 nan 400e-9 1.4e-5 700e-9 1.4e-5\n", "non-finite"),
    (settle_row(14e-6, 2e-6, 2e-6, 2e-6) + " 1\n" + settle_row(2e-6, 14e-6, 14e-6, 14e-6) + "\n", "expected 8 columns"),
])
def test_settle_rejects_bad_files(tmp_path, monkeypatch, capsys, text, message):
    if text is not None:
        write(tmp_path, "settle.dat", text)
    status, output = run(monkeypatch, tmp_path, "settle", capsys)
    assert status == 1
    assert message in output.err
    assert output.out == ""
