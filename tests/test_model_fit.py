"""Tests of benches/model_fit.py on block runs and tables written here."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure import failed, figures, write_raw

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "model_fit.py"

COLUMNS = 9
BUSES = 8
TEMP = 27.0
UT = 1.380649e-23 * (TEMP + 273.15) / 1.602176634e-19
REF = 100e-9
VB = 0.36
VB_STEP = 3.7e-3
BUS = 0.6
LOW_BUS = 0.45
PARK = 0.362
LINE = 0.33
COPY = 0.9994
V_CAL = 0.3617
N_REF = 4.8
OFFSETS = [2e-3, -2e-3, 1e-3, -1e-3, 0, 3e-3, -3e-3, 0.5e-3, -0.5e-3]

# unequal per-column parameters, so that a swapped column shows
TRUE = {
    "n": [4.0 + 0.01 * k for k in range(COLUMNS)],
    "alpha": [0.87 + 0.002 * k for k in range(COLUMNS)],
    "p": [(60 + 10 * k) * 1e-6 for k in range(COLUMNS)],
    "d": [-1.3 - 0.02 * k for k in range(COLUMNS)],
    "r_out": [(160 + 2 * k) * 1e6 for k in range(COLUMNS)],
    "mirror": [0.998 + 0.0005 * k for k in range(COLUMNS)],
}

OPENS = [112e-6 + k * 10e-6 + 8.001e-6 for k in range(COLUMNS)]


def run(*arguments):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def read_params(path):
    globals_, columns = {}, {name: [None] * COLUMNS for name in TRUE}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) == 2:
            globals_[fields[0]] = float(fields[1])
        else:
            columns[fields[0]][int(fields[1])] = float(fields[2])
    return globals_, columns


def block_run(path, order=None, truncate=False, relax=0.0):
    time = np.unique(np.concatenate((np.arange(0, 2600.5) * 0.1e-6,
                                     [instant - 20e-9 for instant in OPENS])))
    dvb = N_REF * UT * math.log(3)

    def phases(*segments):
        # value of each segment from its start, a function of time or a constant
        vector = np.zeros_like(time)
        for start, value in segments:
            chosen = time >= start - 1e-12
            vector[chosen] = value(time[chosen]) if callable(value) else value
        return vector

    vectors = {"time": time}
    vectors["i(vrefm)"] = phases((0, REF), (12e-6, 1.05 * REF), (18e-6, REF), (253e-6, 3 * REF))
    vectors["i(vical)"] = phases((0, 0.0), (112e-6, COPY * REF), (203e-6, 0.0))
    vectors["v(vb)"] = phases((0, VB), (12e-6, VB + VB_STEP), (18e-6, VB), (253e-6, VB + dvb))

    currents, drains = [], []
    for k in range(COLUMNS):
        n, alpha, p, d, r_out, mirror = (TRUE[name][k] for name in
                                         ("n", "alpha", "p", "d", "r_out", "mirror"))
        i_cal = COPY * REF
        idle = BUS if k < BUSES else PARK

        # drains: the bench level, the calibration level, then column 0 on the line and
        # the spare on bus 0 through the hold, at 0.45 V from 241 to 249 us
        hold = LINE if k == 0 else BUS
        drain_segments = [(0, idle)]
        if k < BUSES:
            drain_segments += [(6e-6, LOW_BUS), (11e-6, BUS)]
        drain_segments += [(OPENS[k] - 7e-6, V_CAL + OFFSETS[k]), (OPENS[k] + 1e-6, idle),
                           (202e-6, hold), (241e-6, LOW_BUS if k else LINE), (249e-6, hold)]
        drain = phases(*drain_segments)

        def bypass(v, mirror=mirror, r_out=r_out):
            return mirror * REF * (1 + (v - V_CAL) / (r_out * REF))

        def held(t, v, extra=0.0, n=n, p=p, d=d, r_out=r_out, k=k):
            return i_cal * np.exp((extra + p + d * (t - OPENS[k])) / (n * UT)) \
                * (1 + (v - V_CAL) / (r_out * REF))

        current = bypass(drain)
        step = (time >= 12e-6) & (time < 18e-6)
        current[step] *= math.exp(VB_STEP / (n * UT))
        calibrating = (time >= OPENS[k] - 7e-6) & (time < OPENS[k] + 1e-6)
        current[calibrating] = REF
        after = time >= OPENS[k] + 1e-6
        current[after] = held(time[after], drain[after])

        # the spare's held current relaxing faster early in the hold, as in the transistor run
        if k == BUSES and relax:
            hold = time >= 202e-6
            current[hold] *= np.exp(relax * np.exp(-(time[hold] - 202e-6) / 8e-6) / (n * UT))
        new = time >= 253e-6
        current[new] = held(time[new], drain[new], alpha * dvb)
        currents.append(current)
        drains.append(drain)

    for k in range(BUSES):
        vectors[f"i(vo{k})"] = currents[k]
    vectors["i(vos)"] = currents[8]
    for k in range(BUSES):
        vectors[f"v(out{k})"] = drains[k]
    vectors["v(outs)"] = drains[8]

    if order is not None:
        vectors = {name: vectors[name] for name in order}
    if truncate:
        vectors = {name: vector[: len(time) // 2] for name, vector in vectors.items()}
    return write_raw(path, vectors)


def test_parameters_recovered(tmp_path):
    params = tmp_path / "model.params"
    values = figures(run("fit", block_run(tmp_path / "blocks.raw"), "--temp", TEMP,
                         "--params", params))

    globals_, columns = read_params(params)
    assert globals_["temp"] == TEMP
    assert globals_["copy"] == pytest.approx(COPY, rel=1e-9)
    assert globals_["v_cal"] == pytest.approx(V_CAL + np.mean(OFFSETS), rel=1e-9)
    assert globals_["n_ref"] == pytest.approx(N_REF, rel=1e-6)
    assert globals_["i_fit"] == pytest.approx(REF, rel=1e-9)
    for name, truth in TRUE.items():
        for k in range(COLUMNS):
            assert columns[name][k] == pytest.approx(truth[k], rel=1e-3, abs=1e-7), (name, k)
    assert values["n_mean"] == pytest.approx(np.mean(TRUE["n"]), rel=1e-4)


def test_spare_resistance_with_early_relaxation(tmp_path):
    params = tmp_path / "model.params"
    raw = block_run(tmp_path / "blocks.raw", relax=1e-3)
    figures(run("fit", raw, "--temp", TEMP, "--params", params))
    _, columns = read_params(params)
    assert columns["r_out"][BUSES] == pytest.approx(TRUE["r_out"][BUSES], rel=0.1)


def test_swapped_columns(tmp_path):
    raw = block_run(tmp_path / "blocks.raw")
    header = raw.read_bytes().split(b"Binary:")[0].decode().splitlines()
    order = [line.split("\t")[2] for line in header if line.startswith("\t")]
    third, fourth = order.index("i(vo3)"), order.index("i(vo4)")
    order[third], order[fourth] = order[fourth], order[third]
    swapped = block_run(tmp_path / "swapped.raw", order=order)
    message = failed(run("fit", swapped, "--temp", TEMP, "--params", tmp_path / "p"))
    assert "out of column order" in message


def test_truncated_run(tmp_path):
    raw = block_run(tmp_path / "blocks.raw", truncate=True)
    message = failed(run("fit", raw, "--temp", TEMP, "--params", tmp_path / "p"))
    assert "outside the simulated time" in message


def test_missing_run(tmp_path):
    failed(run("fit", tmp_path / "none.raw", "--temp", TEMP, "--params", tmp_path / "p"))


# model against transistors

def tables(path, gaps, new_currents):
    transistors = path / "transistors.txt"
    model = path / "model.txt"
    new_reference = path / "new_reference.txt"
    rows_t, rows_m = ["# slot bus time_s current_a vbus_v"], ["# slot bus time_s current_a"]
    for slot in range(COLUMNS):
        for bus in range(BUSES):
            instant = 160e-6 + slot * 10e-6
            current = REF * (1 + 0.01 * bus)
            rows_t.append(f"{slot} {bus} {instant!r} {current!r} 0.6")
            gap = gaps.get((slot, bus), 0.0)
            rows_m.append(f"{slot} {bus} {instant!r} {current + gap * REF / 100!r}")
    transistors.write_text("\n".join(rows_t) + "\n")
    model.write_text("\n".join(rows_m) + "\n")
    new_reference.write_text("# bus current_a\n" + "".join(
        f"{bus} {current!r}\n" for bus, current in enumerate(new_currents)))
    return transistors, model, new_reference


NEW = [300e-9 * (1 + step / 100) for step in (1, -1, 2, -2, 0, 0, 0.5, -0.5)]


@pytest.mark.parametrize("gaps", [{(2, 5): 0.25, (7, 1): -0.4}, {(2, 5): -0.4, (7, 1): 0.25}],
                         ids=["later", "earlier"])
def test_worst_gap_by_magnitude(tmp_path, gaps):
    values = figures(run("compare", *tables(tmp_path, gaps, NEW)))

    worst = max(gaps, key=lambda key: abs(gaps[key]))
    assert values["agree_pp"] == pytest.approx(0.4, rel=1e-6)
    assert (values["agree_slot"], values["agree_bus"]) == worst
    assert values["sigma_300n_pct"] == pytest.approx(np.std([1, -1, 2, -2, 0, 0, 0.5, -0.5], ddof=1),
                                                     rel=1e-6)
    assert values["mean_300n_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_instants_must_match(tmp_path):
    transistors, model, new_reference = tables(tmp_path, {}, NEW)
    text = model.read_text().replace(f"{160e-6!r}", f"{161e-6!r}")
    model.write_text(text)
    assert "read at" in failed(run("compare", transistors, model, new_reference))


def test_missing_reading(tmp_path):
    transistors, model, new_reference = tables(tmp_path, {}, NEW)
    model.write_text("\n".join(model.read_text().splitlines()[:-1]) + "\n")
    assert "lacks 1 of 72" in failed(run("compare", transistors, model, new_reference))


def test_garbled_table(tmp_path):
    transistors, model, new_reference = tables(tmp_path, {}, NEW)
    transistors.write_text(transistors.read_text().replace("0.6", "0.6 x", 1))
    assert "unparsed line" in failed(run("compare", transistors, model, new_reference))


def test_new_reference_count(tmp_path):
    failed(run("compare", *tables(tmp_path, {}, NEW[:7])))
