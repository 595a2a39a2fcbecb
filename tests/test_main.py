# Command line

import os
import re
import subprocess
import sys

import pytest

from conftest import case_path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(arguments, env=None):
    # Start from an environment without signoff's variables
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", "foretune", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_unknown_command_fails():
    result = run(["lopo", case_path("loop_nominal")])
    assert result.returncode != 0
    assert "unknown command lopo" in result.stderr
    assert result.stdout == ""


def test_no_command_fails():
    result = run([])
    assert result.returncode != 0


def test_no_folder_fails():
    result = run(["bias"])
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr


def test_signoff_dir_is_used(assemble):
    folder = assemble("bias_en_worse")
    result = run(["bias"], env={"SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["start_en_ns", "start_ramp_ns", "start_ns"]
    for line in lines:
        assert re.fullmatch(r"[a-z_0-9]+ = -?[0-9.]+(e[-+][0-9]+)?", line), line


def test_argument_overrides_signoff_dir(assemble, tmp_path):
    folder = assemble("noise_nominal")
    result = run(["noise", str(folder)], env={"SIGNOFF_DIR": str(tmp_path / "elsewhere")})
    assert result.returncode == 0, result.stderr
    assert "pn_100k_dbc = " in result.stdout


def test_error_is_one_line(assemble):
    folder = assemble("startup_code0_worse")
    path = folder / "startup_c63.txt"
    path.write_text(path.read_text().replace("e-", "e_", 1))
    result = run(["startup", str(folder)], env={"SIGNOFF_VDD": "1.8"})
    assert result.returncode == 1
    assert result.stdout == ""
    errors = [line for line in result.stderr.splitlines() if "error" in line]
    assert errors == result.stderr.splitlines()[-1:]
    assert "startup_c63.txt: garbled data (could not convert string '7.500000000e_01'" in errors[0]
    assert "at line 2, column 3" in errors[0]


def image_size(path):
    import matplotlib.image as matplotlib_image
    height, width = matplotlib_image.imread(str(path)).shape[:2]
    return width, height


def test_loop_then_plot(assemble):
    folder = assemble("loop_nominal")
    result = run(["loop", str(folder)])
    assert result.returncode == 0, result.stderr
    assert "spurious_gain = " in result.stdout

    output = folder / "freq.png"
    result = run(["plot", str(folder), str(output)])
    assert result.returncode == 0, result.stderr
    assert image_size(output) == (640, 400)


def test_plot_without_table_fails(tmp_path):
    result = run(["plot", str(tmp_path), str(tmp_path / "out.png")])
    assert result.returncode == 1
    assert "loop_freq.csv" in result.stderr


def test_startup_plot(assemble):
    folder = assemble("startup_code0_worse")
    output = folder / "startup.png"
    result = run(["plot-startup", str(folder), str(output)])
    assert result.returncode == 0, result.stderr
    assert image_size(output) == (640, 400)


def test_startup_plot_without_files_fails(tmp_path):
    result = run(["plot-startup", str(tmp_path), str(tmp_path / "out.png")])
    assert result.returncode == 1
    assert "startup_c00.txt" in result.stderr
