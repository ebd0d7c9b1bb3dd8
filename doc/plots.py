#!/usr/bin/env python3
"""Datasheet figures of buslinesink from a sign-off run folder."""

import argparse
import io
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import (BUSES, HANDOVER_SETTLE, READOUT_AVERAGE, SLOT, SLOTS,  # noqa: E402
                     MeasureError, column_vectors, falling_edges, find_slots, inside,
                     judged_instants, read_raw, rising_edges, running_average, time_base)
from model_fit import read_table  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402
from matplotlib.transforms import blended_transform_factory  # noqa: E402

LIMITS = ROOT / "signoff" / "buslinesink.limits.toml"
GENERATOR = "doc/plots.py"
NETLISTS = "every block from its extracted layout"
REF = 100e-9
ROUND = 2
EDGE_LEAD = 20e-9
HOLD_START = 101e-6
HOLD_LENGTH = 100e-6
HOLD_POINTS = 1001
BUS_LEVELS = {"i_low": 0.3, "i_mid": 0.55, "i_high": 0.8}
SIZE = (6.4, 4.0)
DPI = 100
GRAY = "0.55"
QUIET_BAND = 0.1e-2
QUIET_STEP = 50e-9


def fail(message):
    raise MeasureError(message)


# limits and corners

def read_limits(path=LIMITS):
    try:
        with open(path, "rb") as stream:
            limits = tomllib.load(stream)
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        fail(f"{path}: {error}")
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if not corners:
        fail(f"{path} names no corner")
    rows = {row["name"]: row for row in limits.get("spec", [])}
    if "max" not in rows.get("sigma_corrected", {}):
        fail(f"{path} has no upper limit for the row sigma_corrected")
    return corners, rows


def parse_run(name, corners):
    tokens = name.split("_")
    corner, pairs = tokens[0], tokens[1:]
    if corner not in corners or len(pairs) % 2:
        fail(f"run folder {name} is not a corner of {LIMITS.name} with key and value pairs")
    settings = {}
    for key, value in zip(pairs[::2], pairs[1::2]):
        if key not in ("sample", "temp", "vdd", "vbus"):
            fail(f"run folder {name}: unknown setting {key}")
        try:
            settings[key] = float(value)
        except ValueError:
            fail(f"run folder {name}: {key} {value} is not a number")
    return corner, settings


def run_label(name, corners):
    corner, settings = parse_run(name, corners)
    conditions = {**corners[corner], **settings}
    label = f"{corner}, {conditions['vdd']:g} V, {conditions['temp']:g} C"
    if "vbus" in settings:
        label += f", bus at {settings['vbus']:g} V"
    return label


def run_folders(spec, bench, corners):
    folder = spec / bench
    if not folder.is_dir():
        fail(f"{folder}: no such folder")
    order = list(corners)

    def key(path):
        corner, settings = parse_run(path.name, corners)
        return order.index(corner), sorted(settings.items())

    runs = sorted((path for path in folder.iterdir() if path.is_dir()), key=key)
    if not runs:
        fail(f"{folder} holds no run folder")
    return runs


def need(path):
    if not path.is_file():
        fail(f"{path}: no such file")
    return path


def figures_of(path):
    values = {}
    for number, line in enumerate(need(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        try:
            if not equals:
                raise ValueError
            values[name.strip()] = float(value)
        except ValueError:
            fail(f"unparsed line {number} of {path}: {line}")
    return values


def figure_from(values, name, path):
    if name not in values:
        fail(f"{path} has no {name}")
    return values[name]


def run_name(spec, *parts):
    return "/".join((Path(spec).resolve().name, *parts))


# figure frame

def new_figure():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, color="0.9", linewidth=0.6)
    axes.set_axisbelow(True)
    return figure, axes


def save(figure, axes, path, footnote):
    if not axes.has_data():
        fail(f"{path.name}: nothing to draw")
    figure.text(0.01, 0.012, footnote, fontsize=6.5, color=GRAY)
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    rendered = io.BytesIO()
    figure.savefig(rendered, format="png", dpi=DPI)
    plt.close(figure)

    # a 256-colour palette keeps the dense traces well under 80 kB with no visible change
    image = Image.open(rendered).convert("RGB").quantize(256)
    try:
        image.save(path, optimize=True)
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    return path


# bus currents over the second round

def plot_bus_currents(spec, out):
    folder = spec / "array" / "typical"
    plot = read_raw(need(folder / "array.raw"))
    time = time_base(plot)
    currents = column_vectors(plot, "i(vbus{})", "bus currents", BUSES)
    lsel = column_vectors(plot, "v(lsel{})", "LSEL vectors", SLOTS)
    rises, stop = find_slots(time, lsel, ROUND)
    start = rises[0]

    half = READOUT_AVERAGE / 2
    count = int(round((stop - start) / READOUT_AVERAGE))
    instants = np.linspace(start + half, stop - half, count)
    figure, axes = new_figure()
    for bus in range(BUSES):
        # blank the readings that overlap a handover of this bus, from 20 ns ahead of the
        # select's mid-swing to the refresh-kick row's 200 ns after it, because the edges
        # inject some fC that a 100 ns average still shows
        average = running_average(time, currents[bus], instants)
        edges = np.concatenate((rising_edges(time, lsel[bus]), falling_edges(time, lsel[bus])))
        for edge in edges:
            average[(instants + half > edge - EDGE_LEAD)
                    & (instants - half < edge + HANDOVER_SETTLE)] = np.nan
        axes.plot((instants - start) * 1e6, average * 1e9, linewidth=0.9, label=f"bus {bus}")

    top = blended_transform_factory(axes.transData, axes.transAxes)
    boundaries = np.append(rises, stop)
    for slot, (begin, end) in enumerate(zip(boundaries[:-1], boundaries[1:])):
        if slot:
            axes.axvline((begin - start) * 1e6, color="0.8", linewidth=0.6, zorder=0)
        name = "spare" if slot == SLOTS - 1 else f"slot {slot}"
        axes.text((begin + end - 2 * start) / 2 * 1e6, 0.97, name, transform=top, fontsize=7,
                  color=GRAY, ha="center", va="top")

    axes.set_xlim(0, (stop - start) * 1e6)
    low, high = axes.get_ylim()
    axes.set_ylim(low, high + 0.12 * (high - low))
    axes.set_xlabel(f"time from the start of refresh round {ROUND} (us)")
    axes.set_ylabel("bus current, 100 ns average (nA)")
    axes.legend(ncol=BUSES, fontsize=7, loc="lower center", bbox_to_anchor=(0.5, 1.0),
                frameon=False, handlelength=1.5, columnspacing=1.2)
    return save(figure, axes, out / "plot_bus_currents.png",
                f"{GENERATOR}, signoff run {run_name(spec, 'array', 'typical')} ({NETLISTS})")


# corrected and bypass spread

def plot_sigma_corners(spec, out, corners, rows):
    runs = run_folders(spec, "array", corners)
    spread = {}
    for folder in runs:
        corner, settings = parse_run(folder.name, corners)
        if set(settings) - {"sample"}:
            fail(f"array run {folder.name} is not a corner or a sample of one")
        log = folder / "post.log"
        values = figures_of(log)
        entry = spread.setdefault(corner, {"nominal": None, "samples": []})
        pair = (figure_from(values, "sigma_corr_pct", log),
                figure_from(values, "sigma_byp_pct", log))
        if "sample" in settings:
            entry["samples"].append(pair)
        else:
            entry["nominal"] = pair
    samples = sum(len(entry["samples"]) for entry in spread.values())
    if not samples:
        fail(f"{spec / 'array'} holds no mismatch sample run")

    # the nominal runs carry no mismatch, so their bypass spread is numerical residue
    # near 1e-6 % and is left out
    figure, axes = new_figure()
    labelled = set()

    def once(label):
        if label in labelled:
            return None
        labelled.add(label)
        return label

    for position, entry in enumerate(spread.values()):
        for index, (kind, color, offset) in enumerate((("corrected", "C0", -0.12),
                                                       ("bypass", "C3", 0.12))):
            values = [pair[index] for pair in entry["samples"]]
            if values:
                axes.scatter(np.full(len(values), position + offset), values, s=14, color=color,
                             alpha=0.7, linewidths=0, label=once(f"{kind}, samples"))
        if entry["nominal"] is not None:
            axes.scatter([position - 0.12], [entry["nominal"][0]], s=36, marker="D",
                         facecolors="white", edgecolors="C0", linewidths=1.2,
                         label=once("corrected, nominal"))

    limit = rows["sigma_corrected"]["max"]
    axes.axhline(limit, color="C0", linestyle="--", linewidth=0.9,
                 label=f"corrected limit, {limit:g} %")
    axes.set_yscale("log")
    axes.set_xticks(range(len(spread)), [run_label(corner, corners) for corner in spread])
    axes.set_xlim(-0.5, len(spread) - 0.5)
    axes.set_xlabel("corner")
    axes.set_ylabel("column current sigma (% of 100 nA)")
    axes.legend(fontsize=7, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=4, frameon=False)
    counts = sorted({len(entry["samples"]) for entry in spread.values()})
    each = f"{counts[0]} samples per corner" if len(counts) == 1 else f"{samples} samples"
    return save(figure, axes, out / "plot_sigma_corners.png",
                f"{GENERATOR}, signoff run {run_name(spec, 'array')}, {each} ({NETLISTS})")


# drift through the hold

def plot_hold_droop(spec, out, corners):
    figure, axes = new_figure()
    for folder in run_folders(spec, "hold", corners):
        plot = read_raw(need(folder / "hold.raw"))
        time = time_base(plot)
        current = plot.vector("i(vbus)")
        start = inside(time, HOLD_START, "start of the hold")
        inside(time, HOLD_START + HOLD_LENGTH, "end of the hold")
        grid = np.linspace(start, start + HOLD_LENGTH, HOLD_POINTS)
        first = float(np.interp(start, time, current))
        if first == 0:
            fail(f"{folder / 'hold.raw'}: i(vbus) is zero at the start of the hold")
        change = (np.interp(grid, time, current) / first - 1) * 100
        axes.plot((grid - start) * 1e6, change, linewidth=1.1,
                  label=run_label(folder.name, corners))

    axes.axhline(0, color="0.6", linewidth=0.6)
    axes.set_xlim(0, HOLD_LENGTH * 1e6)
    axes.set_xlabel("hold time (us)")
    axes.set_ylabel("current change (%)")
    axes.legend(fontsize=7, frameon=False)
    return save(figure, axes, out / "plot_hold_droop.png",
                f"{GENERATOR}, signoff run {run_name(spec, 'hold')} ({NETLISTS})")


# column current against bus level

def bus_currents(log):
    found = {name: [] for name in BUS_LEVELS}
    pattern = re.compile(r"^\s*(" + "|".join(BUS_LEVELS) + r")\s*=\s*(\S+)")
    for line in need(log).read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            try:
                found[match.group(1)].append(float(match.group(2)))
            except ValueError:
                fail(f"{log}: unparsed measurement {line.strip()!r}")
    for name, values in found.items():
        if len(values) != 1:
            fail(f"{log}: {len(values)} lines of {name}, expected one")
    return {name: values[0] for name, values in found.items()}


def plot_bus_range(spec, out, corners):
    figure, axes = new_figure()
    levels = list(BUS_LEVELS.values())
    for folder in run_folders(spec, "busrange", corners):
        currents = bus_currents(folder / "run.log")
        middle = currents["i_mid"]
        if middle == 0:
            fail(f"{folder / 'run.log'}: i_mid is zero")
        change = [(currents[name] / middle - 1) * 100 for name in BUS_LEVELS]
        axes.plot(levels, change, marker="o", markersize=4, linewidth=1.1,
                  label=run_label(folder.name, corners))

    axes.axhline(0, color="0.6", linewidth=0.6)
    axes.set_xticks(levels)
    axes.set_xlabel("bus voltage (V)")
    axes.set_ylabel(f"column current change from {BUS_LEVELS['i_mid']:g} V (%)")
    axes.legend(fontsize=7, frameon=False)
    return save(figure, axes, out / "plot_bus_range.png",
                f"{GENERATOR}, signoff run {run_name(spec, 'busrange')} ({NETLISTS})")


# model against transistors

def plot_model_agreement(model, out):
    if not model.is_dir():
        fail(f"{model}: no such folder")
    transistors = read_table(need(model / "transistors.txt"), 5, "transistor table")
    modelled = read_table(need(model / "model.txt"), 4, "model table")

    keys = sorted(transistors)
    measured = np.array([transistors[key][1] for key in keys])
    predicted = np.array([modelled[key][1] for key in keys])
    measured_error = (measured / REF - 1) * 100
    predicted_error = (predicted / REF - 1) * 100
    gaps = np.abs(predicted_error - measured_error)
    worst = int(np.argmax(gaps))

    figure, axes = new_figure()
    buses = np.array([bus for _, bus in keys])
    points = []
    for bus in range(BUSES):
        chosen = buses == bus
        points.append(axes.scatter(measured_error[chosen], predicted_error[chosen], s=14,
                                   linewidths=0, color=f"C{bus}", label=f"bus {bus}"))
    low = min(measured_error.min(), predicted_error.min())
    high = max(measured_error.max(), predicted_error.max())
    margin = 0.05 * (high - low or 1)
    span = [low - margin, high + margin]
    identity, = axes.plot(span, span, color=GRAY, linewidth=0.8, label="model equals transistors")
    slot, bus = keys[worst]
    circle = axes.scatter([measured_error[worst]], [predicted_error[worst]], s=70,
                          facecolors="none", edgecolors="black", linewidths=0.9,
                          label=f"worst gap {gaps[worst]:.3f} pp (slot {slot}, bus {bus})")

    axes.set_xlim(span)
    axes.set_ylim(span)
    axes.set_xlabel("transistor error against 100 nA (%)")
    axes.set_ylabel("model error against 100 nA (%)")
    axes.add_artist(axes.legend(handles=[identity, circle], fontsize=7, loc="lower right",
                                frameon=False))
    axes.legend(handles=points, ncol=BUSES, fontsize=7, loc="lower center",
                bbox_to_anchor=(0.5, 1.0), frameon=False, handletextpad=0.2)
    return save(figure, axes, out / "plot_model_agreement.png",
                f"{GENERATOR}, signoff run {'/'.join(model.resolve().parts[-3:])} ({NETLISTS}, "
                "against the real-number model)")


# quiet window after a slot boundary

def quiet_window(folder):
    # offsets from a slot boundary at which every served bus current, averaged over
    # the readout's 100 ns, stays within 0.1% of the reference of its value at the
    # middle of the slot; readings next to a bus's own handover are left out, as in
    # the excursion figure of the array bench
    plot = read_raw(need(folder / "array.raw"))
    time = time_base(plot)
    currents = column_vectors(plot, "i(vbus{})", "bus currents", BUSES)
    lsel = column_vectors(plot, "v(lsel{})", "LSEL vectors", SLOTS)
    rises, _ = find_slots(time, lsel, ROUND)
    mids = rises + SLOT / 2
    offsets = (np.arange(int(round(SLOT / QUIET_STEP))) + 0.5) * QUIET_STEP
    handovers = [np.concatenate((rising_edges(time, lsel[bus]), falling_edges(time, lsel[bus])))
                 for bus in range(BUSES)]
    loud = np.zeros(len(offsets), dtype=bool)
    for rise, mid in zip(rises, mids):
        instants = np.array([inside(time, rise + offset, "quiet window") for offset in offsets])
        for bus in range(BUSES):
            judged = np.isin(instants, judged_instants(instants, handovers[bus]))
            level = np.interp(mid, time, currents[bus])
            trace = running_average(time, currents[bus], instants)
            loud |= judged & (np.abs(trace - level) > QUIET_BAND * REF)

    # the longest run of quiet offsets
    best, start = (0, 0), None
    for index, noisy in enumerate(np.append(loud, True)):
        if not noisy and start is None:
            start = index
        elif noisy and start is not None:
            if index - start > best[1] - best[0]:
                best = (start, index)
            start = None
    if best[1] == best[0]:
        fail(f"{folder}: no offset in a slot is quiet")
    return offsets[best[0]] - QUIET_STEP / 2, offsets[best[1] - 1] + QUIET_STEP / 2


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description=__doc__)
    parser.add_argument("spec", type=Path, help="spec folder of a signoff run")
    parser.add_argument("--model", type=Path, help="model bench run folder (SPEC/model/typical)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNG files")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_arguments(argv)
    spec = args.spec
    model = args.model if args.model is not None else spec / "model" / "typical"
    try:
        if not spec.is_dir():
            fail(f"{spec}: no such folder")
        if not args.out.is_dir():
            fail(f"{args.out}: no such folder")
        corners, rows = read_limits()
        written = [
            plot_bus_currents(spec, args.out),
            plot_sigma_corners(spec, args.out, corners, rows),
            plot_hold_droop(spec, args.out, corners),
            plot_bus_range(spec, args.out, corners),
            plot_model_agreement(model, args.out),
        ]
        windows = {name: quiet_window(spec / "array" / name) for name in corners}
    except MeasureError as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"{path} {path.stat().st_size} bytes")
    for name, (begin, end) in windows.items():
        print(f"quiet window {name}: {begin * 1e6:.2f} to {end * 1e6:.2f} us after a slot boundary")
    begin = max(window[0] for window in windows.values())
    end = min(window[1] for window in windows.values())
    print(f"quiet window at every corner: {begin * 1e6:.2f} to {end * 1e6:.2f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
