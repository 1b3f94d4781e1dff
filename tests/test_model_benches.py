"""The sndr and ncc benches refuse what they cannot run."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("sndr", "ncc")


def run_bench(name, arguments, environment):
    print(f"running benches/{name}.py {' '.join(arguments)}")
    return subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py"), *arguments],
                          capture_output=True, text=True, env=environment, timeout=60)


def clean_environment():
    return {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}


@pytest.mark.parametrize("name", BENCHES)
def test_bench_needs_its_folder(name):
    done = run_bench(name, [], clean_environment())
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr


@pytest.mark.parametrize("name", BENCHES)
def test_bench_needs_the_netlists(name, tmp_path):
    environment = clean_environment() | {"SIGNOFF_DIR": str(tmp_path)}
    done = run_bench(name, [], environment)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER is not set" in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("name", BENCHES)
def test_bench_refuses_a_bad_parameter_file(name, tmp_path):
    environment = clean_environment() | {"SIGNOFF_DIR": str(tmp_path)}
    done = run_bench(name, ["--params", str(tmp_path / "absent.txt")], environment)
    assert done.returncode != 0
    assert "no such parameter file" in done.stderr

    (tmp_path / "bad.txt").write_text("offset = 1e-3\n")
    done = run_bench(name, ["--params", str(tmp_path / "bad.txt")], environment)
    assert done.returncode != 0
    assert "is missing" in done.stderr
