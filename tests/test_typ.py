import pytest

from lansi import typ


@pytest.mark.parametrize("text, amperes", [
    ("3.2u", 3.2e-6),
    ("3200n", 3.2e-6),
    ("3.2e-6", 3.2e-6),
    ("3.2U", 3.2e-6),
    (".5u", 0.5e-6),
    ("0", 0.0),
    ("7f", 7e-15),
    ("2p", 2e-12),
    ("0.004m", 4e-6),
    (" 8u ", 8e-6),
])
def test_parse_current(text, amperes):
    assert typ.parse_current(text) == pytest.approx(amperes, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("   ", "empty"),
    ("-1u", "negative"),
    ("abc", "not a current"),
    ("3.2x", "not a current"),
    ("3.2uu", "not a current"),
    ("3.2meg", "not a current"),
    ("u", "not a current"),
    ("1e999", "finite"),
])
def test_parse_current_rejects(text, message):
    with pytest.raises(typ.ValueProblem, match=message):
        typ.parse_current(text)


def test_bad_value_exits_with_status_2(capsys):
    assert typ.main(["-3u"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "negative" in error


def test_prints_the_code_of_the_run(monkeypatch, capsys):
    seen = {}

    def fake_run(config, amperes):
        seen["amperes"] = amperes
        return 51

    monkeypatch.setattr(typ, "run_convert", fake_run)
    assert typ.main(["3.2u"]) == 0
    output = capsys.readouterr()
    assert output.out == "IIN=3.2u code=51 (si_memory extracted, other blocks schematic)\n"
    assert seen["amperes"] == pytest.approx(3.2e-6)
    assert output.err == ""


def test_above_full_scale_converts_and_says_clipped(monkeypatch, capsys):
    monkeypatch.setattr(typ, "run_convert", lambda config, amperes: 127)
    assert typ.main(["9u"]) == 0
    output = capsys.readouterr()
    assert output.out == "IIN=9u code=127 (si_memory extracted, other blocks schematic)\n"
    assert "clipped" in output.err


def test_failed_run_exits_non_zero(monkeypatch, capsys):
    def failing(config, amperes):
        raise RuntimeError("no code")

    monkeypatch.setattr(typ, "run_convert", failing)
    assert typ.main(["3.2u"]) == 1
    assert "no code" in capsys.readouterr().err


def test_usage_errors_exit_with_status_2(capsys):
    assert typ.main([]) == 2
    assert typ.main(["1u", "2u"]) == 2
    assert "usage" in capsys.readouterr().err
