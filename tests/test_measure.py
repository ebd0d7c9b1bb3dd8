"""Tests of benches/measure.py on raw files written here."""

import math
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure.py"

REF = 100e-9
VDD = 1.2
BUSES = 8
SLOTS = 9
SLOT = 10e-6
SELECT = 9e-6
FIRST_RISE = 5e-6
ROUNDS = 3
STEP = 0.1e-6
EDGE = 10e-9
END = FIRST_RISE + ROUNDS * SLOTS * SLOT + 10e-6


def kind(name):
    lower = name.lower()
    if lower == "time":
        return "time"
    if lower.startswith("i(") or lower.endswith("#branch"):
        return "current"
    return "voltage"


def write_raw(path, vectors, binary=True, points=None):
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])

    header = [
        "Title: buslinesink measure test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(data) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{kind(name)}" for index, name in enumerate(names)]

    if binary:
        header.append("Binary:")
        content = ("\n".join(header) + "\n").encode() + data.astype("<f8").tobytes()
    else:
        header.append("Values:")
        rows = []
        for number, row in enumerate(data):
            rows.append(f" {number}\t{row[0]:.15e}")
            rows += [f"\t{value:.15e}" for value in row[1:]]
            rows.append("")
        content = ("\n".join(header + rows) + "\n").encode()
    path.write_bytes(content)
    return path


def run(*arguments):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
    return result.stderr


def rise_time(round_number, slot):
    return FIRST_RISE + ((round_number - 1) * SLOTS + slot) * SLOT


def schedule():
    return [[rise_time(number, slot) for number in range(1, ROUNDS + 1)]
            for slot in range(SLOTS)]


def time_grid(rises, extra=()):
    edges = [rise + offset for column in rises for rise in column
             for offset in (-EDGE, EDGE, SELECT - EDGE, SELECT + EDGE)]
    uniform = np.arange(int(round(END / STEP)) + 1) * STEP

    # round before merging; the ascii writer's 16 digits would print near twins as one instant
    return np.unique(np.round(np.concatenate([uniform, edges, list(extra)]), 15))


def select_wave(time, rises):
    points, levels = [], []
    for rise in sorted(rises):
        points += [rise - EDGE, rise + EDGE, rise + SELECT - EDGE, rise + SELECT + EDGE]
        levels += [0, VDD, VDD, 0]
    return np.interp(time, points, levels, left=0, right=0)


def triangle(time, peak, half_width, height):
    return height * np.clip(1 - np.abs(time - peak) / half_width, 0, None)


def array_vectors(time, rises, currents, buses=None, current_name="i(vbus{})"):
    vectors = {"time": time}
    for bus in range(BUSES):
        vectors[current_name.format(bus)] = currents[bus]
    for slot in range(SLOTS):
        vectors[f"v(lsel{slot})"] = select_wave(time, rises[slot])
    if buses is not None:
        for bus in range(BUSES):
            vectors[f"v(bus{bus})"] = buses[bus]
    return vectors


BYPASS = [1, -1, 2, -2, 3, -3, 0, 0]
CORRECTED = [0.4 + step for step in (0.3, -0.3, 0.6, -0.6, 0, 0, 0.2, -0.2)]


def spread_case(path, binary=True, current_name="i(vbus{})"):
    rises = schedule()
    bus_peaks = [rise_time(2, 2) + 3e-6, rise_time(1, 4) + 3e-6, rise_time(3, 1) + 3e-6]
    time = time_grid(rises, bus_peaks)
    switch = rise_time(2, 0) - 2e-6
    currents = [REF * (1 + np.where(time < switch, BYPASS[bus], CORRECTED[bus]) / 100)
                for bus in range(BUSES)]

    buses = [np.full_like(time, 0.5) for _ in range(BUSES)]
    buses[5] -= triangle(time, bus_peaks[0], 1e-6, 3e-3)
    buses[2] += triangle(time, bus_peaks[1], 1e-6, 20e-3)
    buses[2] += triangle(time, bus_peaks[2], 1e-6, 20e-3)

    vectors = array_vectors(time, rises, currents, buses, current_name)
    return write_raw(path, vectors, binary)


# recovered spread

@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_spread_recovered(tmp_path, binary):
    raw = spread_case(tmp_path / "spread.raw", binary)
    values = figures(run("array", raw, "--bypass-at", 2e-6))

    sigma_corr = math.sqrt(0.98 / 7)
    assert values["sigma_byp_pct"] == pytest.approx(2.0, rel=1e-6)
    assert values["byp_mean_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["sigma_corr_pct"] == pytest.approx(sigma_corr, rel=1e-6)
    assert values["sigma_ratio"] == pytest.approx(2.0 / sigma_corr, rel=1e-6)
    assert values["worst_err_pct"] == pytest.approx(1.0, rel=1e-6)
    assert values["settle_excursion_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["bus_excursion_mv"] == pytest.approx(3.0, rel=1e-6)
    assert values["handover_step_mv"] == pytest.approx(0.0, abs=1e-9)


def test_table_of_slot_middles(tmp_path):
    raw = spread_case(tmp_path / "spread.raw")
    table = tmp_path / "table.txt"
    figures(run("array", raw, "--table", table))

    rows = [line.split() for line in table.read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == SLOTS * BUSES
    for slot, bus, instant, current, level in rows:
        slot, bus = int(slot), int(bus)
        assert float(instant) == pytest.approx(rise_time(2, slot) + SLOT / 2, abs=1e-12)
        assert float(current) == pytest.approx(REF * (1 + CORRECTED[bus] / 100), rel=1e-9)
        assert float(level) == pytest.approx(0.5, abs=1e-9)


def test_table_needs_bus_levels(tmp_path):
    failed(run("array", flat_case(tmp_path / "flat.raw"), "--table", tmp_path / "table.txt"))


def test_spread_of_first_round(tmp_path):
    raw = spread_case(tmp_path / "spread.raw")
    values = figures(run("array", raw, "--bypass-at", 2e-6, "--round", 1))

    assert values["sigma_corr_pct"] == pytest.approx(2.0, rel=1e-6)
    assert values["sigma_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert values["worst_err_pct"] == pytest.approx(3.0, rel=1e-6)
    assert values["bus_excursion_mv"] == pytest.approx(20.0, rel=1e-6)


def test_spread_with_reference(tmp_path):
    raw = spread_case(tmp_path / "spread.raw")
    values = figures(run("array", raw, "--bypass-at", 2e-6, "--ref", 50e-9))

    assert values["sigma_byp_pct"] == pytest.approx(4.0, rel=1e-6)
    assert values["byp_mean_err_pct"] == pytest.approx(100.0, rel=1e-6)
    assert values["worst_err_pct"] == pytest.approx(102.0, rel=1e-6)


@pytest.mark.parametrize("name", ["I(VBUS{})", "vbus{}#branch"])
def test_current_name_forms(tmp_path, name):
    raw = spread_case(tmp_path / "spread.raw", current_name=name)
    values = figures(run("array", raw, "--bypass-at", 2e-6))

    assert values["sigma_corr_pct"] == pytest.approx(math.sqrt(0.98 / 7), rel=1e-6)


def test_bypass_figures_need_instant(tmp_path):
    raw = spread_case(tmp_path / "spread.raw")
    values = figures(run("array", raw))

    assert "sigma_byp_pct" not in values
    assert "byp_mean_err_pct" not in values
    assert "sigma_ratio" not in values
    assert values["sigma_corr_pct"] == pytest.approx(math.sqrt(0.98 / 7), rel=1e-6)


# column order

def flat_case(path, rises=None, order=None, buses=False):
    rises = schedule() if rises is None else rises
    time = time_grid(rises)
    currents = [np.full_like(time, REF) for _ in range(BUSES)]
    bus_levels = [np.full_like(time, 0.5) for _ in range(BUSES)] if buses else None
    vectors = array_vectors(time, rises, currents, bus_levels)
    if order is not None:
        vectors = {name: vectors[name] for name in order}
    return write_raw(path, vectors)


def test_swapped_pulses(tmp_path):
    rises = schedule()
    rises[3][0], rises[4][0] = rises[4][0], rises[3][0]
    message = failed(run("array", flat_case(tmp_path / "swapped.raw", rises)))

    assert "0 1 2 4 3 5 6 7 8" in message


def test_swapped_pulses_in_judged_round(tmp_path):
    rises = schedule()
    rises[3][1], rises[4][1] = rises[4][1], rises[3][1]
    message = failed(run("array", flat_case(tmp_path / "swapped.raw", rises)))

    assert "round 2" in message
    assert "0 1 2 4 3 5 6 7 8" in message


def test_missing_pulse_in_judged_round(tmp_path):
    rises = schedule()
    del rises[5][1]
    message = failed(run("array", flat_case(tmp_path / "missing.raw", rises)))

    assert "0 1 2 3 4 6 7 8" in message


def test_judged_round_past_the_run(tmp_path):
    message = failed(run("array", flat_case(tmp_path / "flat.raw"), "--round", 4))

    assert "round 4" in message


def test_slot_spacing(tmp_path):
    rises = schedule()
    rises[6][1] += 1e-6
    failed(run("array", flat_case(tmp_path / "late.raw", rises)))


def test_flat_case_passes(tmp_path):
    values = figures(run("array", flat_case(tmp_path / "flat.raw", buses=True), "--bus"))

    assert values["sigma_corr_pct"] == 0
    assert values["worst_err_pct"] == 0
    assert values["bus_excursion_mv"] == 0
    assert values["handover_step_mv"] == 0


@pytest.mark.parametrize("family", ["i(vbus{})", "v(lsel{})", "v(bus{})"])
def test_header_column_order(tmp_path, family):
    names = ["time"] + [pattern.format(index)
                        for pattern, count in (("i(vbus{})", BUSES), ("v(lsel{})", SLOTS),
                                               ("v(bus{})", BUSES))
                        for index in range(count)]
    first, second = names.index(family.format(3)), names.index(family.format(4))
    names[first], names[second] = names[second], names[first]
    raw = flat_case(tmp_path / "header.raw", order=names, buses=True)
    message = failed(run("array", raw))

    assert family.format(4) in message


# truncated files

@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_cut_mid_data(tmp_path, binary):
    raw = spread_case(tmp_path / "cut.raw", binary)
    content = raw.read_bytes()
    raw.write_bytes(content[:int(len(content) * 0.7)])
    message = failed(run("array", raw, "--bypass-at", 2e-6))

    assert "truncated" in message


def test_cut_last_bytes(tmp_path):
    raw = spread_case(tmp_path / "cut.raw")
    raw.write_bytes(raw.read_bytes()[:-3])

    assert "truncated" in failed(run("array", raw))


def test_fewer_points_than_header(tmp_path):
    time = np.linspace(0, 200e-6, 201)
    raw = write_raw(tmp_path / "short.raw", {"time": time, "i(vbus)": np.full_like(time, REF)},
                    binary=False, points=202)

    assert "truncated" in failed(run("hold", raw))


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_header_cut_short(tmp_path, binary):
    raw = spread_case(tmp_path / "cut.raw", binary)
    content = raw.read_bytes()
    raw.write_bytes(content[:content.index(b"v(lsel2)")])

    assert "header" in failed(run("array", raw))


# bad inputs

def test_missing_file(tmp_path):
    assert "no such file" in failed(run("array", tmp_path / "absent.raw"))
    failed(run("hold", tmp_path / "absent.raw"))


def test_missing_vector(tmp_path):
    rises = schedule()
    time = time_grid(rises)
    vectors = array_vectors(time, rises, [np.full_like(time, REF)] * BUSES)
    del vectors["i(vbus6)"]
    raw = write_raw(tmp_path / "missing.raw", vectors)

    assert "i(vbus6)" in failed(run("array", raw))


def test_missing_bus_voltages(tmp_path):
    raw = flat_case(tmp_path / "flat.raw")

    assert "bus_excursion_mv" not in figures(run("array", raw))
    assert "v(bus0)" in failed(run("array", raw, "--bus"))


def test_hold_vector_missing(tmp_path):
    time = np.linspace(0, 200e-6, 201)
    raw = write_raw(tmp_path / "hold.raw", {"time": time, "i(vbus)": np.full_like(time, REF)})

    assert "i(vsink)" in failed(run("hold", raw, "--vector", "i(vsink)"))


def test_instant_outside_run(tmp_path):
    raw = spread_case(tmp_path / "spread.raw")

    assert "outside" in failed(run("array", raw, "--bypass-at", 1e-3))
    assert "outside" in failed(run("array", raw, "--bypass-at=-1e-6"))


def test_hold_window_outside_run(tmp_path):
    time = np.linspace(0, 200e-6, 201)
    raw = write_raw(tmp_path / "hold.raw", {"time": time, "i(vbus)": np.full_like(time, REF)})

    assert "outside" in failed(run("hold", raw, "--start", 150e-6))
    assert "outside" in failed(run("hold", raw, "--start", 250e-6))


def test_time_not_increasing(tmp_path):
    time = np.linspace(0, 200e-6, 201)
    time[50], time[51] = time[51], time[50]
    raw = write_raw(tmp_path / "hold.raw", {"time": time, "i(vbus)": np.full_like(time, REF)})

    assert "not increasing" in failed(run("hold", raw, "--start", 0))


# worst by magnitude

@pytest.mark.parametrize("sign", [1, -1], ids=["negative_larger", "positive_larger"])
def test_worst_error_by_magnitude(tmp_path, sign):
    offsets = [0] * BUSES
    offsets[2], offsets[5] = -3 * sign, 2 * sign
    rises = schedule()
    time = time_grid(rises)
    currents = [np.full_like(time, REF * (1 + offset / 100)) for offset in offsets]
    raw = write_raw(tmp_path / "worst.raw", array_vectors(time, rises, currents))

    assert figures(run("array", raw))["worst_err_pct"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1], ids=["rise_larger", "fall_larger"])
def test_settle_excursion_by_magnitude(tmp_path, sign):
    rises = schedule()
    boundary = rise_time(2, 3)
    peaks = [boundary + 0.5e-6, boundary + 1.5e-6, rise_time(3, 3) + 3e-6, rise_time(1, 3) + 0.5e-6]
    averaging = [peak + offset for peak in peaks for offset in (-50e-9, 50e-9)]
    time = time_grid(rises, peaks + averaging)
    currents = [np.full_like(time, REF) for _ in range(BUSES)]

    # counted: buses inside the window
    currents[6] += triangle(time, peaks[0], 0.4e-6, sign * 0.8e-2 * REF)
    currents[1] -= triangle(time, peaks[1], 0.4e-6, sign * 0.5e-2 * REF)

    # left out: rounds 3 and 1
    currents[5] += triangle(time, peaks[2], 0.4e-6, 4e-2 * REF)
    currents[6] -= triangle(time, peaks[3], 0.4e-6, 6e-2 * REF)

    raw = write_raw(tmp_path / "settle.raw", array_vectors(time, rises, currents))
    values = figures(run("array", raw))

    # peak of the 100 ns running mean of a triangle with 0.4 us sides
    assert values["settle_excursion_pct"] == pytest.approx(0.8 * (1 - 0.05 / 0.8), rel=1e-6)
    assert values["worst_err_pct"] == pytest.approx(0.0, abs=1e-9)


# late dips and the column's own level

def late_dip_case(path, order):
    rises = schedule()
    # a dip in cycles 8 and 9 of slot 5 on bus 2, and one on bus 6 that starts 300 ns
    # after column 6 takes its bus back at the end of slot 6
    first = rise_time(2, 5) + 8.6e-6
    second = rise_time(2, 6) + SELECT + EDGE + 700e-9
    depths = (0.3e-2, 0.2e-2) if order == "dip_first_larger" else (0.2e-2, 0.3e-2)
    extra = [peak + offset for peak in (first, second) for offset in (-50e-9, 0, 50e-9)]
    time = time_grid(rises, extra)
    currents = [np.full_like(time, REF) for _ in range(BUSES)]
    currents[2] -= triangle(time, first, 0.4e-6, depths[0] * REF)
    currents[6] -= triangle(time, second, 0.4e-6, depths[1] * REF)
    return write_raw(path, array_vectors(time, rises, currents))


@pytest.mark.parametrize("order", ["dip_first_larger", "dip_second_larger"])
def test_late_dip_counts(tmp_path, order):
    values = figures(run("array", late_dip_case(tmp_path / "late_dip.raw", order)))

    assert values["settle_excursion_pct"] == pytest.approx(0.3 * (1 - 0.05 / 0.8), rel=1e-6)


def test_spare_level_is_no_kick(tmp_path):
    rises = schedule()
    time = time_grid(rises)

    # the spare sits 0.5% above every column, a corrected spread and not a kick
    currents = []
    for bus in range(BUSES):
        selected = select_wave(time, rises[bus]) > VDD / 2
        currents.append(np.where(selected, 1.005 * REF, REF))
    values = figures(run("array", write_raw(tmp_path / "spare.raw", array_vectors(time, rises, currents))))

    assert values["settle_excursion_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["worst_err_pct"] == pytest.approx(0.5, rel=1e-6)


def vdsr_case(path, order):
    rises = schedule()
    # a 30 uV step in slot 2 and a 50 uV bump in slot 6 of the judged round, or the reverse
    step_at, bump_at = rise_time(2, 2) + 4e-6, rise_time(2, 6) + 5e-6
    sizes = (30e-6, 50e-6) if order == "step_smaller" else (50e-6, 30e-6)
    time = time_grid(rises, [bump_at + offset for offset in (-50e-9, 0, 50e-9)])
    vdsr = 0.2 + np.where((time > step_at) & (time < rise_time(2, 3)), sizes[0], 0.0)
    vdsr += triangle(time, bump_at, 1e-6, sizes[1])
    currents = [np.full_like(time, REF) for _ in range(BUSES)]
    vectors = array_vectors(time, rises, currents)
    vectors["v(xdut.vdsr)"] = vdsr
    return write_raw(path, vectors)


@pytest.mark.parametrize("order", ["step_smaller", "step_larger"])
def test_vdsr_swing_in_a_slot(tmp_path, order):
    raw = vdsr_case(tmp_path / "vdsr.raw", order)
    values = figures(run("array", raw, "--vdsr", "v(xdut.vdsr)"))

    # a 100 ns mean of a triangle with 1 us sides peaks at 1 - 0.05 / 2 of its height
    expected = 50.0 if order == "step_larger" else 50.0 * (1 - 0.05 / 2)
    assert values["vdsr_move_uv"] == pytest.approx(max(30.0, expected), rel=1e-6)


def test_vdsr_vector_missing(tmp_path):
    rises = schedule()
    time = time_grid(rises)
    raw = write_raw(tmp_path / "novdsr.raw",
                    array_vectors(time, rises, [np.full_like(time, REF)] * BUSES))
    assert "v(xdut.vdsr)" in failed(run("array", raw, "--vdsr", "v(xdut.vdsr)"))


# spare handover

def handover_case(path, order):
    rises = schedule()
    boundary = rise_time(2, 3)
    spike = boundary + 60e-9
    kick = boundary + 1e-6
    if order == "spike_first":
        # bus 3: the spare arrives with a spike, then the slot's kick
        spiked, kicked, spike_at = 3, 3, spike
    else:
        # bus 4: the slot-3 kick, then the spare arrives at slot 4 with a spike
        spiked, kicked, spike_at = 4, 4, rise_time(2, 4) + 60e-9
    extra = [spike_at + offset for offset in (-50e-9, 0, 50e-9, 150e-9, 200e-9)]
    extra += [kick + offset for offset in (-50e-9, 50e-9)]
    time = time_grid(rises, extra)

    currents = [np.full_like(time, REF) for _ in range(BUSES)]
    currents[spiked] += triangle(time, spike_at, 50e-9, 0.6 * REF)
    currents[kicked] += triangle(time, kick, 0.4e-6, 0.3e-2 * REF)

    buses = [np.full_like(time, 0.6) for _ in range(BUSES)]
    buses[spiked] -= triangle(time, spike_at, 50e-9, 4e-3)
    return write_raw(path, array_vectors(time, rises, currents, buses))


@pytest.mark.parametrize("order", ["spike_first", "kick_first"])
def test_handover_spike_and_kick(tmp_path, order):
    values = figures(run("array", handover_case(tmp_path / "handover.raw", order)))

    assert values["settle_excursion_pct"] == pytest.approx(0.3 * (1 - 0.05 / 0.8), rel=1e-6)
    assert values["handover_step_mv"] == pytest.approx(4.0, rel=1e-6)
    assert values["bus_excursion_mv"] == pytest.approx(4.0, rel=1e-6)


def test_spike_after_handover_counts(tmp_path):
    rises = schedule()
    late = rise_time(2, 3) + 400e-9
    time = time_grid(rises, [late + offset for offset in (-50e-9, 0, 50e-9)])
    currents = [np.full_like(time, REF) for _ in range(BUSES)]
    currents[3] += triangle(time, late, 50e-9, 0.6 * REF)
    raw = write_raw(tmp_path / "late.raw", array_vectors(time, rises, currents))

    # a 100 ns mean of a triangle 100 ns wide at its base holds half its area
    assert figures(run("array", raw))["settle_excursion_pct"] == pytest.approx(30.0, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1], ids=["up_then_down", "down_then_up"])
def test_drift_by_magnitude(tmp_path, sign):
    time = np.linspace(0, 200e-6, 401)
    level = np.interp(time, [0, 20e-6, 60e-6, 120e-6, 200e-6], [0, 0, 0.9, -0.4, -0.4])
    raw = write_raw(tmp_path / "hold.raw", {"time": time, "i(vbus)": REF * (1 + sign * level / 100)})
    values = figures(run("hold", raw, "--start", 20e-6))

    assert values["drift_pct"] == pytest.approx(0.4, rel=1e-6)


# droop by age

def droop_case(path):
    rises = schedule()
    time = time_grid(rises)

    # every column and the spare droop from the end of their own slot
    held = []
    for slot in range(SLOTS):
        starts = np.array([rise_time(0, slot)] + rises[slot])
        last = starts[np.searchsorted(starts, time, side="right") - 1]
        age = time - last - SLOT
        held.append(np.where(age < 0, REF, REF * (1 - 0.01 * age / 100e-6)))

    # the spare serves each bus while its column is on the line
    currents = []
    for bus in range(BUSES):
        selected = select_wave(time, rises[bus]) > VDD / 2
        currents.append(np.where(selected, held[SLOTS - 1], held[bus]))
    return write_raw(path, array_vectors(time, rises, currents))


def test_droop_by_age(tmp_path):
    values = figures(run("array", droop_case(tmp_path / "droop.raw")))

    # ages 5 to 75 us at the middle of every slot, the spare among them
    errors = [0.05 + 0.1 * index for index in range(BUSES)]
    assert values["sigma_corr_pct"] == pytest.approx(statistics.stdev(errors), rel=1e-6)
    assert values["sigma_corr_pct"] == pytest.approx(0.1 * math.sqrt(6), rel=1e-6)
    assert values["worst_err_pct"] == pytest.approx(0.75, rel=1e-6)

    # 10 us to the middle of the slot after a boundary, first reading 250 ns late on a handover
    assert values["settle_excursion_pct"] == pytest.approx(0.05, rel=1e-6)


# hold

@pytest.mark.parametrize("polarity", [1, -1], ids=["positive", "ngspice_sign"])
@pytest.mark.parametrize("rate", [-0.004, 0.004], ids=["droop", "rise"])
def test_hold_linear(tmp_path, polarity, rate):
    time = np.linspace(0, 200e-6, 801)
    age = np.clip(time - 20e-6, 0, None) * 1e6
    current = polarity * REF * (1 + rate * age / 100)
    raw = write_raw(tmp_path / "hold.raw", {"time": time, "i(vsink)": current}, binary=False)
    values = figures(run("hold", raw, "--vector", "I(VSINK)", "--start", 20e-6))

    assert values["drift_pct"] == pytest.approx(0.4, rel=1e-6)
    assert values["droop_rate_pct_per_us"] == pytest.approx(rate, rel=1e-6)


def test_hold_defaults(tmp_path):
    time = np.linspace(0, 150e-6, 301)
    current = REF * (1 - 0.01 * time / 100e-6)
    raw = write_raw(tmp_path / "hold.raw", {"time": time, "vbus#branch": current})
    values = figures(run("hold", raw))

    assert values["drift_pct"] == pytest.approx(1.0, rel=1e-6)
    assert values["droop_rate_pct_per_us"] == pytest.approx(-0.01, rel=1e-6)


# real ngspice output

NGSPICE_DECK = """\
* measure check
{sources}
.control
set num_threads=1
tran 0.1u 200u
write {folder}/array.raw time {vectors}
set filetype=ascii
write {folder}/array_ascii.raw time {vectors}
.endc
.end
"""


def test_ngspice_raw(tmp_path):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    sources = []
    for bus in range(BUSES):
        load = 0.5 / (REF * (1 + BYPASS[bus] / 100))

        # the source sits from ground to the bus so that the current drawn from the bus is positive
        sources += [
            f"vbus{bus} 0 bus{bus} dc -0.5",
            f"rload{bus} bus{bus} 0 {load!r}",
        ]
    for slot in range(SLOTS):
        rise = FIRST_RISE + slot * SLOT
        sources.append(f"vlsel{slot} lsel{slot} 0 pulse(0 {VDD} {rise!r} 10n 10n 9u 90u)")
    vectors = " ".join(f"vbus{bus}#branch v(bus{bus})" for bus in range(BUSES))
    vectors += " " + " ".join(f"v(lsel{slot})" for slot in range(SLOTS))
    deck = tmp_path / "array.cir"
    deck.write_text(NGSPICE_DECK.format(sources="\n".join(sources), folder=tmp_path,
                                        vectors=vectors))
    subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, timeout=120, check=True)

    header = (tmp_path / "array.raw").read_bytes().split(b"Binary:")[0].decode()
    assert "\ti(vbus0)\tcurrent" in header

    for name in ("array.raw", "array_ascii.raw"):
        values = figures(run("array", tmp_path / name, "--bypass-at", 2e-6, "--bus"))
        assert values["sigma_byp_pct"] == pytest.approx(2.0, rel=1e-6)
        assert values["sigma_corr_pct"] == pytest.approx(2.0, rel=1e-6)
        assert values["worst_err_pct"] == pytest.approx(3.0, rel=1e-6)
        assert values["settle_excursion_pct"] == pytest.approx(0.0, abs=1e-6)
        assert values["bus_excursion_mv"] == pytest.approx(0.0, abs=1e-6)
