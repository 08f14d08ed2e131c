import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lerix import bench  # noqa: E402

CASES = ROOT / "tests/cases"


# Leaf schematics and ngspice failures

def test_leaf_schematics_are_found(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/lerix_amp.spice").write_text(
        ".subckt lerix_amp a b\nXM1 a b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15  ; long name=\n"
        "Xbuf a\n+ b lerix_buf\n.ends\n")
    (tmp_path / "cells/lerix_buf.spice").write_text(".subckt lerix_buf a b\nR1 a b 1k\n.ends\n")
    top = "Xamp in out lerix_amp\nXown in out lerix_own\n.subckt lerix_own a b\n.ends\n"
    assert bench.schematics(tmp_path, [top]) == [tmp_path / "cells/lerix_amp.spice", tmp_path / "cells/lerix_buf.spice"]


def test_missing_subcircuit_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/lerix_amp.spice").write_text("* defines something else\n.subckt lerix_other a\n.ends\n")
    with pytest.raises(bench.BenchError, match="lerix_amp, lerix_gone"):
        bench.schematics(tmp_path, ["Xamp in lerix_amp\nXgone in lerix_gone\n"])


@pytest.mark.parametrize("line, failed", [
    ("Error: no such vector onoise_spectrum", True),
    ("Warning: singular matrix:  check node xch.xlatch.lp", True),
    ("doAnalyses: iteration limit reached", True),
    ("noise simulation(s) aborted", True),
    ("Warning from checkvalid: vector v(inp) is not available or has zero length.", True),
    ("Warning: Dynamic gmin stepping failed", False),
    ("Note: True gmin stepping completed", False),
    ("Cannot open shared library /x/lerix_ctrl_cosim.so: no such file", True),
])
def test_ngspice_failures_are_recognised(line, failed):
    assert bool(bench.ERROR.search(line)) == failed



# Upper levels and drawn cells

def test_extracted_core_replaces_its_schematic():
    text = (CASES / "enc_core_extracted.spice").read_text()
    levels = bench.uppers(ROOT, text)
    assert levels == [ROOT / "cells/lerix_pipeline.spice", ROOT / "cells/lerix_channel.spice"]
    leaves = bench.schematics(ROOT, [text, *(path.read_text() for path in levels)])
    assert ROOT / "cells/lerix_ota.spice" not in leaves and ROOT / "cells/lerix_latch.spice" in leaves
    bench.doubles({"netlist": text, **{path: path.read_text() for path in [*levels, *leaves]}})


def test_schematic_netlist_keeps_every_upper_level():
    text = (ROOT / "cells/lerix_ota.spice").read_text()
    assert bench.uppers(ROOT, text) == [ROOT / name for name in bench.UPPER]


def test_cell_defined_twice_fails():
    text = (CASES / "enc_core_twice.spice").read_text()
    with pytest.raises(bench.BenchError, match="defined twice: lerix_core in netlist and netlist"):
        bench.doubles({"netlist": text})
    with pytest.raises(bench.BenchError, match="lerix_ota in a and b"):
        bench.doubles({"a": ".subckt lerix_ota a\n.ends\n", "b": ".SUBCKT LERIX_OTA b\n.ends\n", "c": ".subckt x\n.ends\n"})


# Settings and library files

def test_missing_settings_are_named(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_TEMP", "")
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER, SIGNOFF_TEMP not set"):
        bench.settings(["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_TEMP"])
    assert bench.settings(["SIGNOFF_DIR"]) == {"SIGNOFF_DIR": "/tmp"}


def test_library_files_are_read_in(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib/top.sp").write_text("* top\n.include $ROOT/lib/inner.sp\nR1 a 0 1k\n")
    (tmp_path / "lib/inner.sp").write_text('.model m d_cosim simulation="$ROOT/build/m.so"\n')
    text = bench.inline(tmp_path, "lib/top.sp")
    assert text == f'* top\n.model m d_cosim simulation="{tmp_path}/build/m.so"\nR1 a 0 1k'


def test_library_file_with_a_cell_fails(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib/top.sp").write_text(".include $ROOT/cells/lerix_core.spice\n")
    with pytest.raises(bench.BenchError, match="cells/lerix_core.spice, which the netlist must supply"):
        bench.inline(tmp_path, "lib/top.sp")


def test_library_file_missing_or_circular_fails(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib/loop.sp").write_text(".include $ROOT/lib/loop.sp\n")
    with pytest.raises(bench.BenchError, match="includes itself"):
        bench.inline(tmp_path, "lib/loop.sp")
    with pytest.raises(bench.BenchError, match="missing"):
        bench.inline(tmp_path, "lib/gone.sp")


def test_channel_lines_close_only_the_given_controls():
    text = "\n".join(bench.channel({"is", "wl0", "cs"}, 20e-12))
    assert "vis is 0 {vddd}" in text and "vcs cs 0 {vddd}" in text and "vwl0 wl0 0 {vddd}" in text
    assert "vsr sr 0 0" in text and "vwl1 wl1 0 0" in text and "vrs rs 0 0" in text
    assert "cstripp farp vssa 2e-11" in text and "iq 0 farp dc 0 ac 1" in text
