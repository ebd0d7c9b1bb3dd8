"""Tests of doc/plots.py on a small sign-off run folder written here."""

import importlib.util
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure import (BUSES, REF, SLOTS, array_vectors, schedule, spread_case, time_grid,
                          write_raw)

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "plots.py"
PLOTS = ["plot_bus_currents.png", "plot_sigma_corners.png", "plot_hold_droop.png",
         "plot_bus_range.png", "plot_model_agreement.png"]


def load():
    spec = importlib.util.spec_from_file_location("plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load()


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def table(path, header, with_level, offset):
    rows = [header]
    for slot in range(SLOTS):
        for bus in range(BUSES):
            current = REF * (1 + (0.02 * bus - 0.05 * slot + offset) / 100)
            row = f"{slot} {bus} {160e-6 + slot * 10e-6!r} {current!r}"
            rows.append(row + " 0.6" if with_level else row)
    return write(path, "\n".join(rows) + "\n")


def make_spec(root):
    spec = root / "spec"

    # array runs
    for corner in ("typical", "slow", "fast"):
        (spec / "array" / corner).mkdir(parents=True)
        spread_case(spec / "array" / corner / "array.raw")
    for run, corrected, bypass in (("typical", 0.06, 2e-6), ("slow", 0.03, 2e-6),
                                   ("fast", 0.08, 2e-6), ("typical_sample_1", 0.3, 5.2),
                                   ("typical_sample_2", 0.2, 3.1), ("slow_sample_1", 0.1, 4.0)):
        write(spec / "array" / run / "post.log",
              f"sigma_byp_pct = {bypass!r}\nsigma_corr_pct = {corrected!r}\n")

    # hold runs
    time = np.linspace(0, 205e-6, 2051)
    for run, slope in (("slow_temp_70_vbus_0.3", -1e-4), ("fast_temp_70_vbus_0.8", -2e-3)):
        folder = spec / "hold" / run
        folder.mkdir(parents=True)
        write_raw(folder / "hold.raw", {"time": time, "i(vbus)": REF * (1 + slope * time * 1e4)})

    # bus range
    write(spec / "busrange" / "slow" / "run.log",
          "No. of Data Rows : 5987\n"
          "i_low               =  9.941569e-08\n"
          "i_mid               =  1.003082e-07\n"
          "i_high              =  1.009576e-07\n")

    # model bench
    model = spec / "model" / "typical"
    table(model / "transistors.txt", "# slot bus time_s current_a vbus_v", True, 2.0)
    table(model / "model.txt", "# slot bus time_s current_a", False, 2.05)
    return spec


@pytest.fixture(scope="module")
def spec(tmp_path_factory):
    return make_spec(tmp_path_factory.mktemp("run"))


def generate(spec, out, *extra):
    out.mkdir(exist_ok=True)
    return plots.main([str(spec), "--out", str(out), *map(str, extra)])


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_plots_written(spec, tmp_path, capsys):
    out = tmp_path / "out"
    assert generate(spec, out) == 0, capsys.readouterr().err
    for name in PLOTS:
        path = out / name
        assert path.is_file(), name
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 80_000


def test_model_folder_option(spec, tmp_path, capsys):
    moved = tmp_path / "elsewhere" / "model" / "typical"
    moved.mkdir(parents=True)
    for name in ("transistors.txt", "model.txt"):
        (moved / name).write_bytes((spec / "model" / "typical" / name).read_bytes())
    assert generate(spec, tmp_path / "out", "--model", moved) == 0, capsys.readouterr().err


def drop_hold(spec):
    for folder in (spec / "hold").iterdir():
        (folder / "hold.raw").unlink()


def drop_model_table(spec):
    (spec / "model" / "typical" / "model.txt").unlink()


def drop_bus_vector(spec):
    raw = spec / "array" / "typical" / "array.raw"
    plot = plots.read_raw(raw)
    write_raw(raw, {name: plot.data[:, index] for index, name in enumerate(plot.names)
                    if name != "i(vbus3)"})


def drop_samples(spec):
    for folder in (spec / "array").glob("*_sample_*"):
        (folder / "post.log").unlink()
        folder.rmdir()


def garble_bus_range(spec):
    log = spec / "busrange" / "slow" / "run.log"
    log.write_text(log.read_text().replace("9.941569e-08", "failed"))


def drop_bus_range(spec):
    for path in (spec / "busrange" / "slow").iterdir():
        path.unlink()
    (spec / "busrange" / "slow").rmdir()


@pytest.mark.parametrize("damage", [drop_hold, drop_model_table, drop_bus_vector, drop_samples,
                                    garble_bus_range, drop_bus_range])
def test_missing_input_fails(tmp_path, capsys, damage):
    spec = make_spec(tmp_path)
    damage(spec)
    assert generate(spec, tmp_path / "out") != 0
    assert capsys.readouterr().err.startswith("plots.py: error: ")


def test_missing_spec_folder_exits_nonzero(tmp_path):
    command = [sys.executable, str(SCRIPT), str(tmp_path / "nothing"), "--out", str(tmp_path)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "no such folder" in result.stderr


# quiet window

def kicked_run(path, start, stop, height):
    rises = schedule()
    time = time_grid(rises, [rise + offset for column in rises for rise in column
                             for offset in (start, stop)])
    kick = np.zeros_like(time)
    for column in rises:
        for rise in column:
            kick[(time >= rise + start) & (time < rise + stop)] = height
    currents = [REF * (1 + kick) for _ in range(BUSES)]
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_raw(path, array_vectors(time, rises, currents))


def test_quiet_window_after_a_kick(tmp_path):
    raw = kicked_run(tmp_path / "array" / "typical" / "array.raw", 0.3e-6, 2e-6, 0.005)
    begin, end = plots.quiet_window(raw.parent)
    assert begin == pytest.approx(2.05e-6, abs=0.06e-6)
    assert end == pytest.approx(10e-6, abs=0.06e-6)


def test_quiet_window_ignores_a_small_kick(tmp_path):
    raw = kicked_run(tmp_path / "array" / "typical" / "array.raw", 0.3e-6, 2e-6, 0.0005)
    begin, end = plots.quiet_window(raw.parent)
    assert begin == pytest.approx(0.0, abs=0.06e-6)


def test_quiet_window_needs_its_run(tmp_path):
    with pytest.raises(plots.MeasureError):
        plots.quiet_window(tmp_path / "array" / "typical")
