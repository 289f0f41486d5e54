"""Helpers for the post-script tests."""

import shutil
import sys


def run_main(module, folder, monkeypatch, capsys):
    """Run a post script's main on a folder and read back its exit code, figures and messages."""
    monkeypatch.setattr(sys, "argv", [f"{module.__name__}.py", str(folder)])
    code = module.main()
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, out.err


def copy_case(cases, name, folder):
    """A writable copy of a committed case."""
    target = folder / name
    shutil.copytree(cases / name, target)
    return target


def replace_line(path, old, new):
    """Replace one line of a text file, which must hold it."""
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
