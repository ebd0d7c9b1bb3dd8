"""Figures of the buslinesink benches from an ngspice raw file."""

import argparse
import re
import sys

import numpy as np

BUSES = 8
SLOTS = 9
SLOT = 10e-6
SLOT_TOLERANCE = 0.05
READOUT_AVERAGE = 100e-9
HANDOVER_SETTLE = 200e-9
STEP_BEFORE = 20e-9
EDGE_SLACK = 1e-9


class MeasureError(Exception):
    pass


class Plot:
    def __init__(self, plotname, names, data):
        self.plotname = plotname
        self.names = names
        self.data = data

    def find(self, name):
        wanted = aliases(name)
        for index, stored in enumerate(self.names):
            if stored.lower() in wanted:
                return index
        return None

    def index(self, name):
        index = self.find(name)
        if index is None:
            raise MeasureError(f"vector {name} is not in the raw file")
        return index

    def vector(self, name):
        return self.data[:, self.index(name)]


def aliases(name):
    lower = name.strip().lower()
    names = {lower}

    # ngspice 45 writes i(vsrc); older releases and some front ends write vsrc#branch
    current = re.fullmatch(r"i\((.+)\)", lower)
    if current:
        names.add(current.group(1) + "#branch")
    branch = re.fullmatch(r"(.+)#branch", lower)
    if branch:
        names.add(f"i({branch.group(1)})")
    voltage = re.fullmatch(r"v\(([^,]+)\)", lower)
    if voltage:
        names.add(voltage.group(1))
    return names


def read_raw(path):
    try:
        with open(path, "rb") as stream:
            content = stream.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    plots = []
    offset = 0
    while content[offset:].strip():
        plot, offset = parse_plot(content, offset, path)
        plots.append(plot)
    if not plots:
        raise MeasureError(f"{path}: empty raw file")

    for plot in plots:
        if plot.plotname.lower().startswith("transient"):
            return plot
    return plots[0]


def variable(line, path):
    tokens = line.split()
    if len(tokens) < 3 or not tokens[0].isdigit():
        raise MeasureError(f"{path}: malformed variable line {line.strip()!r}")
    return tokens[1]


def parse_plot(content, offset, path):
    fields = {}
    names = []
    in_variables = False
    section = None

    # header lines
    while section is None:
        end = content.find(b"\n", offset)
        if end < 0:
            raise MeasureError(f"{path}: header cut short, no Binary: or Values: line")
        line = content[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values") and not value.strip():
            section = key
        elif key == "variables":
            in_variables = True
            if value.strip():
                names.append(variable(value, path))
        elif in_variables and line[:1] in (" ", "\t"):
            names.append(variable(line, path))
        elif line.strip():
            in_variables = False
            fields[key] = value.strip()

    # header fields
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except KeyError as missing:
        raise MeasureError(f"{path}: header has no {missing.args[0]!r} line") from None
    except ValueError:
        raise MeasureError(f"{path}: header holds a count that is not an integer") from None
    if len(names) != count:
        raise MeasureError(
            f"{path}: header lists {len(names)} variables, No. Variables says {count}")
    if "complex" in fields.get("flags", "").lower():
        raise MeasureError(f"{path}: complex data; only real transient data is read")
    plotname = fields.get("plotname", "")

    # data
    if section == "binary":
        size = points * count * 8
        if len(content) - offset < size:
            raise MeasureError(
                f"{path}: truncated, {len(content) - offset} bytes of data where the header "
                f"says {size} ({points} points of {count} variables)")
        data = np.frombuffer(content, "<f8", points * count, offset).reshape(points, count)
        return Plot(plotname, names, data.copy()), offset + size

    following = content.find(b"\nTitle:", offset)
    stop = len(content) if following < 0 else following + 1
    tokens = content[offset:stop].split()
    width = count + 1
    if len(tokens) < points * width:
        raise MeasureError(
            f"{path}: truncated, {len(tokens) // width} whole points of data where the "
            f"header says {points}")
    try:
        table = np.array(tokens[:points * width]).astype(float).reshape(points, width)
    except ValueError:
        raise MeasureError(f"{path}: malformed ascii data") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: ascii points are out of sequence")
    return Plot(plotname, names, table[:, 1:].copy()), stop


def time_base(plot):
    time = plot.vector("time")
    if len(time) < 2:
        raise MeasureError("the run holds fewer than two points")
    if not np.all(np.diff(time) > 0):
        step = int(np.flatnonzero(np.diff(time) <= 0)[0])
        raise MeasureError(
            f"time is not increasing at point {step + 1} ({time[step]:.6g} s, then "
            f"{time[step + 1]:.6g} s)")
    return time


def inside(time, instant, what):
    # allow rounding at the ends of the run
    slack = EDGE_SLACK * (time[-1] - time[0])
    if instant < time[0] - slack or instant > time[-1] + slack:
        raise MeasureError(
            f"{what} at {instant:.6g} s lies outside the simulated time "
            f"{time[0]:.6g} s to {time[-1]:.6g} s")
    return min(max(instant, time[0]), time[-1])


def window(time, start, stop):
    middle = time[(time > start) & (time < stop)]
    return np.concatenate(([start], middle, [stop]))


def column_vectors(plot, pattern, what, count):
    names = [pattern.format(column) for column in range(count)]
    indices = [plot.index(name) for name in names]
    if indices != sorted(indices):
        found = ", ".join(name for _, name in sorted(zip(indices, names)))
        raise MeasureError(
            f"{what} stand in the header out of column order: {found}")
    return np.array([plot.data[:, index] for index in indices])


def crossings(time, signal, rising):
    high = signal.max()
    if high <= 0:
        return np.array([])
    threshold = 0.5 * high
    above = signal >= threshold
    if rising:
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        starts = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = signal[starts], signal[starts + 1]
    edges = time[starts] + (threshold - before) * (time[starts + 1] - time[starts]) / (after - before)

    # a select already high at the first point counts as a pulse rising there
    if rising and above[0]:
        edges = np.concatenate(([time[0]], edges))
    return edges


def rising_edges(time, signal):
    return crossings(time, signal, True)


def falling_edges(time, signal):
    return crossings(time, signal, False)


def spaced(numbers):
    return " ".join(str(number) for number in numbers)


def find_slots(time, lsel, judged):
    events = sorted(
        (edge, slot) for slot in range(SLOTS) for edge in rising_edges(time, lsel[slot]))
    rounds = [events[first:first + SLOTS] for first in range(0, len(events), SLOTS)]

    # slot order and spacing
    for number, chunk in enumerate(rounds, start=1):
        slots = [slot for _, slot in chunk]
        if slots != list(range(len(chunk))):
            raise MeasureError(
                f"LSEL pulses out of slot order in round {number}: found {spaced(slots)}, "
                f"expected {spaced(range(SLOTS))}")
        for (earlier, _), (later, slot) in zip(chunk, chunk[1:]):
            if abs(later - earlier - SLOT) > SLOT_TOLERANCE * SLOT:
                raise MeasureError(
                    f"slot {slot} of round {number} starts {(later - earlier) * 1e6:.4g} us "
                    f"after slot {slot - 1}, expected {SLOT * 1e6:.4g} us within "
                    f"{SLOT_TOLERANCE:.0%}")

    # judged round
    if len(rounds) < judged or len(rounds[judged - 1]) < SLOTS:
        found = [slot for _, slot in rounds[judged - 1]] if len(rounds) >= judged else []
        raise MeasureError(
            f"round {judged} is incomplete: LSEL pulses found for slots "
            f"{spaced(found) or 'none'}, expected {spaced(range(SLOTS))}")
    rises = np.array([edge for edge, _ in rounds[judged - 1]])
    following = rounds[judged][0][0] if len(rounds) > judged else rises[-1] + SLOT
    return rises, following


def judged_instants(instants, handovers):
    # a reading counts once its average starts 200 ns after the last handover on its bus
    keep = np.ones(len(instants), dtype=bool)
    for edge in handovers:
        blind = (instants + READOUT_AVERAGE / 2 > edge) & \
            (instants - READOUT_AVERAGE / 2 < edge + HANDOVER_SETTLE)
        keep &= ~blind
    return instants[keep]


def sample_std_pct(values, reference):
    return float(np.std(values, ddof=1) / reference * 100)


def running_average(time, signal, instants):
    # switch edges put displacement spikes of a few ns on the bus currents, which no
    # readout sees, so each value is the mean over the readout's 100 ns
    half = READOUT_AVERAGE / 2
    inside(time, instants[0] - half, "averaging window")
    inside(time, instants[-1] + half, "averaging window")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    upper = np.interp(instants + half, time, integral)
    lower = np.interp(instants - half, time, integral)
    return (upper - lower) / READOUT_AVERAGE


def measure_array(args):
    plot = read_raw(args.raw)
    time = time_base(plot)
    currents = column_vectors(plot, "i(vbus{})", "bus currents", BUSES)
    lsel = column_vectors(plot, "v(lsel{})", "LSEL vectors", SLOTS)
    has_bus = any(plot.find(f"v(bus{bus})") is not None for bus in range(BUSES))
    buses = column_vectors(plot, "v(bus{})", "bus voltages", BUSES) if has_bus or args.bus else None
    reference = args.ref
    figures = {}

    # slots of the judged round
    rises, round_end = find_slots(time, lsel, args.round)
    mids = np.append((rises[:-1] + rises[1:]) / 2, rises[-1] + SLOT / 2)
    mids = np.array([inside(time, mid, f"middle of slot {k}") for k, mid in enumerate(mids)])
    at_mids = np.array([np.interp(mids, time, current) for current in currents])

    # bypass level and spread
    if args.bypass_at is not None:
        instant = inside(time, args.bypass_at, "--bypass-at")
        bypass = np.array([np.interp(instant, time, current) for current in currents])
        figures["sigma_byp_pct"] = sample_std_pct(bypass, reference)
        figures["byp_mean_err_pct"] = float(abs(bypass.mean() - reference) / reference * 100)

    # corrected spread over the buses, whichever column serves each
    corrected = [sample_std_pct(at_mids[:, k], reference) for k in range(SLOTS)]
    figures["sigma_corr_pct"] = max(corrected)
    if args.bypass_at is not None:
        sigma_corr = figures["sigma_corr_pct"]
        figures["sigma_ratio"] = figures["sigma_byp_pct"] / sigma_corr if sigma_corr else float("inf")
    figures["worst_err_pct"] = float(np.max(np.abs(at_mids - reference)) / reference * 100)

    # handovers: the spare takes bus k as lsel k rises and gives it back as it falls
    handovers = [np.concatenate((rising_edges(time, lsel[bus]), falling_edges(time, lsel[bus])))
                 for bus in range(BUSES)]

    # served-column excursion over each slot of the judged round, against the level that
    # the same column holds at a slot middle: bus k changes hands twice in slot k
    ends = np.append(rises[1:], round_end)
    ordered = [np.sort(edges) for edges in handovers]
    middles_in = [np.searchsorted(edges, mids, side="right") for edges in ordered]
    excursion = 0.0
    for k, (rise, end) in enumerate(zip(rises, ends)):
        stop = inside(time, end, f"end of slot {k}")
        instants = window(time, rise, stop)
        for bus in range(BUSES):
            judged = judged_instants(instants, handovers[bus])
            if len(judged) == 0:
                continue
            trace = running_average(time, currents[bus], judged)
            serving = np.searchsorted(ordered[bus], judged, side="right")
            level = np.empty(len(judged))
            for interval in np.unique(serving):
                candidates = np.flatnonzero(middles_in[bus] == interval)
                if len(candidates) == 0:
                    raise MeasureError(
                        f"bus {bus} has no slot middle served by the column that holds it "
                        f"at {judged[serving == interval][0]:.6g} s")
                nearest = candidates[np.argmin(np.abs(candidates - k))]
                level[serving == interval] = at_mids[bus, nearest]
            excursion = max(excursion, float(np.max(np.abs(trace - level))))
    figures["settle_excursion_pct"] = excursion / reference * 100

    # shared drain level: the largest swing inside one slot, over the readout's average
    if args.vdsr is not None:
        vdsr = plot.vector(args.vdsr)
        swing = 0.0
        for k, (rise, end) in enumerate(zip(rises, ends)):
            start = inside(time, rise + READOUT_AVERAGE / 2, f"start of slot {k}")
            stop = inside(time, end - READOUT_AVERAGE / 2, f"end of slot {k}")
            level = running_average(time, vdsr, window(time, start, stop))
            swing = max(swing, float(np.ptp(level)))
        figures["vdsr_move_uv"] = swing * 1e6

    # bus voltage
    if buses is not None:
        stop = inside(time, round_end, f"end of round {args.round}")
        instants = window(time, rises[0], stop)
        swings = [np.ptp(np.interp(instants, time, bus)) for bus in buses]
        figures["bus_excursion_mv"] = float(max(swings)) * 1e3

        step = 0.0
        for bus in range(BUSES):
            for edge in handovers[bus]:
                if edge < rises[0] or edge > stop:
                    continue
                before = np.interp(inside(time, edge - STEP_BEFORE, "bus level before a handover"),
                                   time, buses[bus])
                after = window(time, edge, inside(time, edge + HANDOVER_SETTLE, "handover window"))
                step = max(step, float(np.max(np.abs(np.interp(after, time, buses[bus]) - before))))
        figures["handover_step_mv"] = step * 1e3

    # bus currents and levels at the middle of each slot, for the model bench
    if args.table is not None:
        if buses is None:
            raise MeasureError("--table needs the v(busK) vectors")
        levels = np.array([np.interp(mids, time, bus) for bus in buses])
        with open(args.table, "w") as table:
            table.write("# slot bus time_s current_a vbus_v\n")
            for slot, mid in enumerate(mids):
                for bus in range(BUSES):
                    table.write(f"{slot} {bus} {float(mid)!r} {float(at_mids[bus, slot])!r} "
                                f"{float(levels[bus, slot])!r}\n")

    return figures


def measure_hold(args):
    plot = read_raw(args.raw)
    time = time_base(plot)
    current = plot.vector(args.vector)

    start = time[0] if args.start is None else args.start
    start = inside(time, start, "--start")
    stop = inside(time, start + args.length, "end of the hold window")
    first = float(np.interp(start, time, current))
    last = float(np.interp(stop, time, current))
    if first == 0:
        raise MeasureError(f"{args.vector} is zero at the start of the hold window")

    # resample on an even grid first, so that ngspice's dense steps near breakpoints do not
    # weigh more than the rest of the window in the fit
    grid = np.linspace(start, stop, 1001)
    age = (grid - start) * 1e6
    level = np.interp(grid, time, current) / first * 100
    age_offset = age - age.mean()
    slope = float(np.sum(age_offset * (level - level.mean())) / np.sum(age_offset ** 2))

    return {
        "drift_pct": abs(last - first) / abs(first) * 100,
        "droop_rate_pct_per_us": slope,
    }


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not positive")
    return value


def round_number(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"round {text} does not exist; rounds count from 1")
    return value


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="measure.py", description=__doc__)
    benches = parser.add_subparsers(dest="bench", required=True)

    array = benches.add_parser("array", help="column spread, settling and bus swing")
    array.add_argument("raw")
    array.add_argument("--ref", type=positive, default=100e-9, help="reference current, A")
    array.add_argument("--bypass-at", type=float, help="instant of the uncorrected spread, s")
    array.add_argument("--round", type=round_number, default=2, help="refresh round judged")
    array.add_argument("--bus", action="store_true", help="require the v(busK) vectors")
    array.add_argument("--table", help="write the bus currents and levels at each slot middle here")
    array.add_argument("--vdsr", help="vector of the shared sink drain level, for its swing in a slot")
    array.set_defaults(measure=measure_array)

    hold = benches.add_parser("hold", help="drift of one held current")
    hold.add_argument("raw")
    hold.add_argument("--vector", default="i(vbus)")
    hold.add_argument("--start", type=float, help="start of the hold window, s (first point)")
    hold.add_argument("--length", type=positive, default=100e-6, help="hold window, s")
    hold.set_defaults(measure=measure_hold)

    return parser.parse_args(argv)


def report(prefix, measure, args):
    try:
        figures = measure(args)
    except MeasureError as error:
        print(f"{prefix}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {float(value)!r}")
    return 0


def main(argv=None):
    args = parse_arguments(argv)
    return report(f"measure.py {args.bench}", args.measure, args)


if __name__ == "__main__":
    sys.exit(main())
