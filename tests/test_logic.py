"""Logic bench: closing-line parsing, simulator failures, and the real run."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# benches/ is not a package
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
logic_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_bench)
BenchError = logic_bench.BenchError
channel_failures = logic_bench.channel_failures
reset_unknowns = logic_bench.reset_unknowns
simulate = logic_bench.simulate


def case(name):
    return (CASES / name).read_text()


# Channel bench log

def test_channel_known_answers():
    assert channel_failures(case("logic_channel_ok.log")) == 0
    assert channel_failures(case("logic_channel_failed.log")) == 3


@pytest.mark.parametrize(
    "name",
    [
        "logic_channel_missing.log",
        "logic_channel_garbled.log",
        "logic_channel_disagree.log",
        "logic_channel_swapped.log",
        "logic_channel_timeout.log",
        "logic_channel_trailing.log",
        "logic_channel_nothing.log",
    ],
)
def test_channel_bad_log_fails(name):
    with pytest.raises(BenchError):
        channel_failures(case(name))


def test_channel_empty_log_fails():
    with pytest.raises(BenchError):
        channel_failures("")


# Reset test log

def test_reset_known_answers():
    assert reset_unknowns(case("logic_reset_ok.log")) == 0
    assert reset_unknowns(case("logic_reset_unknown.log")) == 66


@pytest.mark.parametrize(
    "name",
    ["logic_reset_missing.log", "logic_reset_garbled.log", "logic_reset_unchecked.log"],
)
def test_reset_bad_log_fails(name):
    with pytest.raises(BenchError):
        reset_unknowns(case(name))


def test_logs_are_not_interchangeable():
    with pytest.raises(BenchError):
        reset_unknowns(case("logic_channel_ok.log"))
    with pytest.raises(BenchError):
        channel_failures(case("logic_reset_ok.log"))


# Simulator runs

def test_clean_bench_runs(tmp_path):
    log = simulate([CASES / "logic_clean.sv"], "logic_clean", tmp_path)
    assert channel_failures(log) == 0


def test_compile_error_fails(tmp_path):
    with pytest.raises(BenchError, match="does not compile"):
        simulate([CASES / "logic_syntax.sv"], "logic_syntax", tmp_path)


def test_crash_after_summary_fails(tmp_path):
    with pytest.raises(BenchError, match="status"):
        simulate([CASES / "logic_crash.sv"], "logic_crash", tmp_path)


def test_hang_fails(tmp_path):
    with pytest.raises(BenchError, match="over 2 s"):
        simulate([CASES / "logic_hang.sv"], "logic_hang", tmp_path, run_timeout=2)


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        simulate([CASES / "logic_absent.sv"], "logic_absent", tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="PATH"):
        simulate([CASES / "logic_clean.sv"], "logic_clean", tmp_path)


# The bench as signoff runs it

def run_script(folder, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=1200)


def test_real_bench_reads_zero(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
    assert (tmp_path / "tb_lerix_channel.log").is_file()
    assert (tmp_path / "tb_lerix_reset.log").is_file()


def test_script_prints_no_figure_without_simulator(tmp_path):
    result = run_script(tmp_path, path=str(tmp_path))
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "iverilog" in result.stderr
