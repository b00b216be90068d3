import re

import pytest

from lansi import typ

LIBRARY = """
[library]
cells = ["si_memory", "si_input", "doubler"]
schematic = "circuits/{cell}.spice"
"""
DRAWN = LIBRARY + """
[[cell]]
name = "si_memory"
layout = "build/layout/si_memory.gds"
"""


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "lansi.toml"
    path.write_text(DRAWN)
    return str(path)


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


def test_prints_the_code_of_the_run(monkeypatch, capsys, config):
    seen = {}

    def fake_run(path, amperes):
        seen["config"] = path
        seen["amperes"] = amperes
        return 51

    monkeypatch.setattr(typ, "run_convert", fake_run)
    assert typ.main(["--config", config, "3.2u"]) == 0
    output = capsys.readouterr()
    assert output.out == "IIN=3.2u code=51 (si_memory extracted, other blocks schematic)\n"
    assert seen == {"config": config, "amperes": pytest.approx(3.2e-6)}
    assert output.err == ""


def test_above_full_scale_converts_and_says_clipped(monkeypatch, capsys, config):
    monkeypatch.setattr(typ, "run_convert", lambda path, amperes: 127)
    assert typ.main(["--config", config, "9u"]) == 0
    output = capsys.readouterr()
    assert output.out == "IIN=9u code=127 (si_memory extracted, other blocks schematic)\n"
    assert "clipped" in output.err


def test_failed_run_exits_non_zero(monkeypatch, capsys, config):
    def failing(path, amperes):
        raise RuntimeError("no code")

    monkeypatch.setattr(typ, "run_convert", failing)
    assert typ.main(["--config", config, "3.2u"]) == 1
    assert "no code" in capsys.readouterr().err


def test_usage_errors_exit_with_status_2(capsys):
    assert typ.main([]) == 2
    assert typ.main(["1u", "2u"]) == 2
    assert "usage" in capsys.readouterr().err


@pytest.mark.parametrize("text, label", [
    (DRAWN, "si_memory extracted, other blocks schematic"),
    (LIBRARY, "every block schematic"),
    (DRAWN + '\n[[cell]]\nname = "doubler"\nlayout = "build/layout/doubler.gds"\n',
     "si_memory and doubler extracted, other blocks schematic"),
    (LIBRARY.replace("[library]", '[library]\nlayout = "build/layout/{cell}.gds"'), "every block extracted"),
    (LIBRARY.replace("[library]", '[library]\nlayout = "build/layout/{cell}.gds"') + '\n[[cell]]\nname = "si_input"\nlayout = ""\n',
     "si_memory and doubler extracted, other blocks schematic"),
])
def test_label_follows_the_layout_keys(tmp_path, text, label):
    path = tmp_path / "lansi.toml"
    path.write_text(text)
    assert typ.netlist_label(str(path)) == label


def test_label_of_the_project_configuration():
    assert typ.netlist_label("signoff/lansi.toml") == "si_memory extracted, other blocks schematic"


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    ("[library\ncells = [", "not valid TOML"),
    ('[[cell]]\nname = "si_memory"\nlayout = "x.gds"\n', "no [library] cells"),
    ('[library]\ncells = "si_memory"\n', "no [library] cells"),
    (LIBRARY + '\n[[cell]]\nlayout = "x.gds"\n', "has no name"),
    (LIBRARY + '\n[[cell]]\nname = "si_memory"\nlayout = 3\n', "not a path"),
])
def test_missing_or_garbled_configuration_fails(tmp_path, monkeypatch, capsys, text, message):
    path = tmp_path / "lansi.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(typ.ConfigProblem, match=re.escape(message)):
        typ.netlist_label(str(path))

    ran = []
    monkeypatch.setattr(typ, "run_convert", lambda config, amperes: ran.append(config) or 51)
    assert typ.main(["--config", str(path), "3.2u"]) == 1
    output = capsys.readouterr()
    assert message in output.err and output.out == ""
    assert ran == []
