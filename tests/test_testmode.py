import pytest

from lansi import testmode
from test_post import MEMORY_CELLS, SINK_CELLS, readings_text


def make_run(folder, name, iin, scale=1.01):
    run = folder / "spec" / "testmode" / name
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(MEMORY_CELLS + SINK_CELLS)
    held = iin + 50e-9
    (run / "testmode.dat").write_text(readings_text(iin, [scale * held] * 8, [held] * 8))


def test_rows_sorted_by_corner_and_current(tmp_path):
    make_run(tmp_path, "tt_iin_7e-06", 7e-6)
    make_run(tmp_path, "tt_iin_1e-06", 1e-6, scale=0.98)
    make_run(tmp_path, "ff_hot_iin_4e-06", 4e-6)
    table = testmode.rows(tmp_path)
    assert [(corner, round(iin, 3)) for corner, iin, _ in table] == [("ff_hot", 4), ("tt", 1), ("tt", 7)]
    assert table[1][2]["error_pct"] == pytest.approx(2, rel=1e-6)
    assert table[1][2]["iin_error_pct"] == pytest.approx(100 * (0.98 * 1.05 - 1), rel=1e-6)
    assert table[2][2]["error_pct"] == pytest.approx(1, rel=1e-6)


def test_main_prints_one_line_a_run(tmp_path, capsys):
    make_run(tmp_path, "ss_cold_iin_4e-06", 4e-6)
    assert testmode.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert lines[1].split()[:2] == ["ss_cold", "4"]


def test_no_runs_or_an_unnamed_run_fails(tmp_path, capsys):
    assert testmode.main([str(tmp_path)]) == 1
    assert "no testmode runs" in capsys.readouterr().err
    make_run(tmp_path, "tt_4u", 4e-6)
    assert testmode.main([str(tmp_path)]) == 1
    assert "no corner" in capsys.readouterr().err


def test_a_bad_run_fails(tmp_path, capsys):
    make_run(tmp_path, "tt_iin_4e-06", 4e-6)
    (tmp_path / "spec" / "testmode" / "tt_iin_4e-06" / "cells.spice").unlink()
    assert testmode.main([str(tmp_path)]) == 1
    assert "cells.spice" in capsys.readouterr().err
