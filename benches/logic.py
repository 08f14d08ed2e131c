"""Logic bench: lerix_ctrl with the channel model, and its reset test, both in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/lerix_ctrl.sv"
CHANNEL_SOURCES = [ROOT / "tests/logic/tb_lerix_channel.sv", ROOT / "model/lerix_model.sv", RTL]
RESET_SOURCES = [ROOT / "tests/logic/tb_lerix_reset.sv", RTL]

# Both benches stop themselves well inside a millisecond of simulated time and take about a
# second, so these limits only catch a simulator that hangs.
COMPILE_TIMEOUT = 120
RUN_TIMEOUT = 600

SUMMARY = re.compile(r"(\d+) passed, (\d+) failed")
FAILURES = re.compile(r"failures = (\d+)")
CHECKS = re.compile(r"output_checks = (\d+)")
UNKNOWN = re.compile(r"unknown_outputs = (\d+)")


class BenchError(Exception):
    """The bench gave no figure that can be trusted."""


def closing_lines(log, count):
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    if len(lines) < count:
        raise BenchError(f"the log ends before its {count} closing lines")
    return lines[-count:]


def channel_failures(log):
    """Failed checks of the channel bench, from its last two lines."""
    summary, figure = closing_lines(log, 2)
    counts = SUMMARY.fullmatch(summary)
    failures = FAILURES.fullmatch(figure)
    if counts is None:
        raise BenchError(f"the line before last is not 'N passed, N failed': {summary!r}")
    if failures is None:
        raise BenchError(f"the last line is not 'failures = N': {figure!r}")
    passed, failed = int(counts[1]), int(counts[2])
    if int(failures[1]) != failed:
        raise BenchError(f"the summary counts {failed} failed checks and the figure {failures[1]}")
    if passed == 0:
        raise BenchError("the channel bench passed no check")
    return failed


def reset_unknowns(log):
    """Unknown output bits of the reset test, from its last two lines."""
    checks_line, figure = closing_lines(log, 2)
    checks = CHECKS.fullmatch(checks_line)
    unknown = UNKNOWN.fullmatch(figure)
    if checks is None:
        raise BenchError(f"the line before last is not 'output_checks = N': {checks_line!r}")
    if unknown is None:
        raise BenchError(f"the last line is not 'unknown_outputs = N': {figure!r}")
    if int(checks[1]) == 0:
        raise BenchError("the reset test checked no output")
    return int(unknown[1])


def simulate(sources, name, work, compile_timeout=COMPILE_TIMEOUT, run_timeout=RUN_TIMEOUT):
    """Compile and run one testbench in work, and return what it printed."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise BenchError("iverilog and vvp must be on PATH")
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")

    binary = Path(work) / name
    command = [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), *map(str, sources)]
    try:
        compiled = subprocess.run(command, cwd=work, capture_output=True, text=True,
                                  timeout=compile_timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} took over {compile_timeout} s to compile") from None
    (Path(work) / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{name} does not compile:\n{compiled.stderr.strip()}")

    try:
        run = subprocess.run([vvp, "-n", str(binary)], cwd=work, capture_output=True, text=True,
                             timeout=run_timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran for over {run_timeout} s") from None
    (Path(work) / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name} ended with status {run.returncode}:\n{run.stdout[-2000:]}")
    return run.stdout


def measure(work):
    channel_log = simulate(CHANNEL_SOURCES, "tb_lerix_channel", work)
    failures = channel_failures(channel_log)
    reset_log = simulate(RESET_SOURCES, "tb_lerix_reset", work)
    unknown = reset_unknowns(reset_log)

    # The first failing checks go to stderr, where no figure is read
    failing = [line for line in (channel_log + reset_log).splitlines() if line.startswith("FAIL")]
    for line in failing[:50]:
        print(line, file=sys.stderr)
    if len(failing) > 50:
        print(f"... and {len(failing) - 50} more, in the logs in {work}", file=sys.stderr)
    return failures, unknown


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            failures, unknown = measure(Path(folder))
        else:
            with tempfile.TemporaryDirectory(prefix="lerix_logic_") as scratch:
                failures, unknown = measure(Path(scratch))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
