# Shared test helpers

import os
import shutil

import pytest

from foretune.__main__ import main

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case_path(name):
    return os.path.join(CASES, name)


def expected(name):
    figures = {}
    with open(os.path.join(case_path(name), "expected.txt"), encoding="ascii") as stream:
        for line in stream:
            if line.startswith("#") or not line.strip():
                continue
            key, value = (part.strip() for part in line.split("="))
            figures[key] = float(value)
    return figures


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        key, value = (part.strip() for part in line.split("="))
        figures[key] = float(value)
    return figures


@pytest.fixture
def assemble(tmp_path):
    # Copy a base case into a fresh folder and lay other cases' files over it
    def build(*names):
        folder = tmp_path / "run"
        folder.mkdir(exist_ok=True)
        for name in names:
            for entry in os.listdir(case_path(name)):
                if entry.endswith(".txt") and entry not in ("expected.txt", "NOTE.txt"):
                    shutil.copy(os.path.join(case_path(name), entry), folder / entry)
        return folder
    return build


@pytest.fixture
def measure(capsys):
    # Run a command in process and return its exit code, figures and notes
    def run(*arguments):
        code = main([str(argument) for argument in arguments])
        captured = capsys.readouterr()
        figures = parse_figures(captured.out) if code == 0 else {}
        if code != 0:
            assert captured.out == "", "a failed measurement printed figures"
        return code, figures, captured.err
    return run
