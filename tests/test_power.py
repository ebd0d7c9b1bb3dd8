"""Tests of the figure readers of the power bench on logs written here."""

import shutil
import subprocess
from pathlib import Path

import pytest

FIGURES = Path(__file__).resolve().parents[1] / "benches" / "command.tcl"

REPORT = """Annotated 816 pin activities.
vcd           816
unannotated   {unannotated}
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             4.42e-07   2.05e-08   2.44e-08   4.87e-07  62.3%
Combinational          3.06e-08   3.06e-08   1.79e-08   7.91e-08  10.1%
Clock                  1.87e-07   2.59e-08   3.04e-09   2.16e-07  27.6%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
{total}
                          84.5%       9.8%       5.7%
"""

TOTAL = "Total                  6.60e-07   7.65e-08   4.53e-08   7.82e-07 100.0%"

ACTIVITY = """lsel0_rise_ns = 67500.000
lsel0_rise_ns = 147500.000
VCD info: dumpfile activity.vcd opened for output.
lsel0_rise_ns = 227500.000
"""


@pytest.fixture(scope="module", autouse=True)
def tclsh():
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")


def call(folder, script):
    path = folder / "call.tcl"
    path.write_text(f"source {FIGURES}\n{script}\n")
    return subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60)


def value(folder, script):
    result = call(folder, f"puts [{script}]")
    assert result.returncode == 0, result.stderr
    return float(result.stdout)


def failed(folder, script):
    result = call(folder, script)
    assert result.returncode != 0
    assert result.stderr.startswith("call: ")
    return result.stderr


def write(path, text):
    path.write_text(text)
    return path


def test_logic_total_in_microwatts(tmp_path):
    log = write(tmp_path / "logic.log", REPORT.format(unannotated=0, total=TOTAL))
    assert value(tmp_path, f"logic_uw {log}") == pytest.approx(0.782, abs=1e-9)


def test_logic_needs_every_pin_annotated(tmp_path):
    log = write(tmp_path / "logic.log", REPORT.format(unannotated=3, total=TOTAL))
    assert "without activity" in failed(tmp_path, f"logic_uw {log}")


def test_logic_needs_annotation_report(tmp_path):
    text = REPORT.format(unannotated=0, total=TOTAL).replace("unannotated   0\n", "")
    log = write(tmp_path / "logic.log", text)
    assert "without activity" in failed(tmp_path, f"logic_uw {log}")


@pytest.mark.parametrize("total", ["", "Total  6.60e-07  7.65e-08", TOTAL.replace("7.82e-07", "nan")])
def test_logic_needs_total(tmp_path, total):
    log = write(tmp_path / "logic.log", REPORT.format(unannotated=0, total=total))
    assert "no total" in failed(tmp_path, f"logic_uw {log}")


def test_missing_log(tmp_path):
    assert "cannot read" in failed(tmp_path, f"logic_uw {tmp_path / 'absent.log'}")


def test_figure_read(tmp_path):
    log = write(tmp_path / "analog.log", "round_start = 1.475044e-04\nround_start_ns = 147504\nanalog_uw = 1.41883\n")
    assert value(tmp_path, f"figure {log} analog_uw") == pytest.approx(1.41883, abs=1e-12)
    assert value(tmp_path, f"figure {log} round_start_ns") == pytest.approx(147504, abs=1e-9)


@pytest.mark.parametrize("line", ["", "analog_uw = nan", "analog_uw = inf", "analog_uw =", "analog_uw = 1.4 uW"])
def test_figure_garbled(tmp_path, line):
    log = write(tmp_path / "analog.log", f"round_start_ns = 147504\n{line}\n")
    assert "no number for analog_uw" in failed(tmp_path, f"figure {log} analog_uw")


def test_round_found(tmp_path):
    log = write(tmp_path / "activity.log", ACTIVITY)
    result = call(tmp_path, f"check_round {log} 147504.4 227504.4")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("window", ["67504.4 147504.4", "147504.4 227504.4"])
def test_round_either_edge_missing(tmp_path, window):
    text = ACTIVITY.replace("lsel0_rise_ns = 67500.000\n", "").replace("lsel0_rise_ns = 227500.000\n", "")
    log = write(tmp_path / "activity.log", text)
    assert "no lsel0 edge" in failed(tmp_path, f"check_round {log} {window}")


def test_round_one_slot_off(tmp_path):
    log = write(tmp_path / "activity.log", ACTIVITY)
    assert "no lsel0 edge" in failed(tmp_path, f"check_round {log} 157504.4 237504.4")


# co-simulation

COSIM_LOG = """Circuit: buslinesink analog supply power over the second refresh round
Reducing trtol to 1 for xspice 'A' devices
No. of Data Rows : 12000
"""


def test_cosim_loaded(tmp_path):
    log = write(tmp_path / "analog.log", COSIM_LOG)
    result = call(tmp_path, f"check_cosim {log}")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("sign", [
    "/tmp/casetest/bls_sequencer.vvp: Unable to open input file.",
    "Instance: asequencer   Message: Warning: mismatched XSPICE/co-simulator input counts: 7/0.",
], ids=["unopened", "no_ports"])
def test_cosim_not_loaded(tmp_path, sign):
    log = write(tmp_path / "analog.log", COSIM_LOG + sign + "\n")
    assert "did not load" in failed(tmp_path, f"check_cosim {log}")


def test_cosim_path_keeps_case(tmp_path):
    folder = tmp_path / "Clone" / "Build"
    folder.mkdir(parents=True)
    vvp = write(folder / "Sequencer.vvp", "#! vvp\n")
    deck = f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"]\n'
    result = call(tmp_path, f"puts [local_cosim {{{deck}}} {tmp_path}]")

    assert result.returncode == 0, result.stderr
    assert 'sim_args=["./sequencer.vvp"]' in result.stdout
    assert (tmp_path / "sequencer.vvp").resolve() == vvp


def test_cosim_path_must_open(tmp_path):
    deck = '.model logic d_cosim simulation="ivlng" sim_args=["/nonexistent/Sequencer.vvp"]\n'
    assert "does not open" in failed(tmp_path, f"local_cosim {{{deck}}} {tmp_path}")


def test_inline_includes(tmp_path):
    inner = tmp_path / "Models"
    inner.mkdir()
    write(inner / "leaf.inc", "rleaf a 0 1k\n")
    write(tmp_path / "middle.inc", ".include Models/leaf.inc\nrmiddle a b 1k\n")
    top = write(tmp_path / "top.sp", "title\n.include middle.inc\n.end\n")
    result = call(tmp_path, f"puts -nonewline [inline {top}]")

    assert result.returncode == 0, result.stderr
    assert result.stdout == "title\nrleaf a 0 1k\nrmiddle a b 1k\n.end\n"


def test_inline_leaves_out_netlist_cells(tmp_path):
    write(tmp_path / "cells.inc", ".subckt bls_sinkarray a b\nxcol0 a b bls_column\n.ends\nrkeep a 0 1k\n")
    top = write(tmp_path / "top.sp", "title\n.include cells.inc\n.end\n")
    result = call(tmp_path, f"puts -nonewline [inline {top} bls_sinkarray]")

    assert result.returncode == 0, result.stderr
    assert result.stdout == "title\nrkeep a 0 1k\n.end\n"


def test_netlist_subcircuits(tmp_path):
    netlist = write(tmp_path / "netlist.spice", "* cells\n.SUBCKT Bls_Ref a b\n.ends\n.subckt bls_tmux c\n.ends\n")
    result = call(tmp_path, f"puts [subcircuits {netlist}]")

    assert result.stdout.split() == ["bls_ref", "bls_tmux"]
