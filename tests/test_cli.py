"""Command line."""

import pytest

from fujphasesizer import cli


def test_law_prints_the_budget(capsys):
    assert cli.main(["law", "--corner", "ss_cold"]) == 0
    text = capsys.readouterr().out
    assert "17.86 ps at 2 GHz" in text
    assert "5.73 deg" in text


def test_unknown_corner_is_named():
    with pytest.raises(SystemExit, match="unknown corner nokit_hot"):
        cli.main(["law", "--corner", "nokit_hot"])


def test_size_writes_a_readable_file(tmp_path, capsys):
    output = tmp_path / "sizing.toml"
    assert cli.main(["size", "--output", str(output)]) == 0
    assert "[adder.tail]" in output.read_text()


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(SystemExit, match="absent.toml: limits file not found"):
        cli.main(["law", "--limits", str(tmp_path / "absent.toml")])
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = 'inl'\n")
    with pytest.raises(SystemExit, match="garbled.toml: not readable as TOML"):
        cli.main(["law", "--limits", str(garbled)])
