import pytest

from lansi import logic
from lansi.logic import BenchError

NAMES = ("results", "checks", "failures")


def test_known_log():
    text = "FAIL 5.0 ns: something\nresults = 438\nchecks = 66807\nfailures = 2\n$finish called at 1 (1ps)\n"
    assert logic.bench_figures(text, NAMES, "log") == {"results": 438, "checks": 66807, "failures": 2}


@pytest.mark.parametrize("text, message", [
    ("results = 438\nchecks = 66807\n", "no failures"),
    ("results = 438\nchecks = 66807\nfailures = x\n", "no failures"),
    ("results = 438\nchecks = 66807\nfailures = 0\nfailures = 0\n", "twice"),
    ("results = 438\nchecks = 66807\nfailures = -1\n", "negative"),
    ("", "no results, checks, failures"),
])
def test_garbled_log(text, message):
    with pytest.raises(BenchError, match=message):
        logic.bench_figures(text, NAMES, "log")


def test_benches_run(tmp_path, capsys):
    assert logic.main(["--check", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "failures = 0" in out
    assert "reset_unknowns = 0" in out


def test_missing_parameters_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "PARAMETERS", str(tmp_path / "none.params"))
    with pytest.raises(BenchError, match="status"):
        logic.figures(tmp_path)


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken(;\n")
    monkeypatch.setattr(logic, "SOURCES", [*logic.SOURCES, str(broken)])
    with pytest.raises(BenchError, match="compilation"):
        logic.figures(tmp_path / "run")
