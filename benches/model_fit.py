"""Parameters of the buslinesink model from the block run, and the model against the
transistors."""

import argparse
import math
import os
import sys

import numpy as np

from measure import MeasureError, column_vectors, inside, read_raw, report, time_base

COLUMNS = 9
BUSES = 8
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# instants of benches/model_blocks.sp; the samples are those of its second round
BYPASS_READ = 5e-6
LOW_BUS_READ = 10e-6
STEP_READ = 17e-6
FIRST_SLOT = 112e-6
SLOT = 10e-6
SAMPLE_OPEN = 8.001e-6
BEFORE_OPEN = 20e-9
HOLD_FIRST = 204e-6
HOLD_LOCAL = 220e-6
HOLD_LAST = 240e-6
HOLD_LOW_BUS_READ = 248.9e-6
NEW_REFERENCE_READ = 260e-6


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def at(time, vector, instant, what):
    return float(np.interp(inside(time, instant, what), time, vector))


def fit(args):
    plot = read_raw(args.raw)
    time = time_base(plot)
    ut = thermal_voltage(args.temp)
    reference = plot.vector("i(vrefm)")
    calibration = plot.vector("i(vical)")
    vb = plot.vector("v(vb)")
    currents = np.vstack((column_vectors(plot, "i(vo{})", "column currents", BUSES),
                          plot.vector("i(vos)")))
    outs = np.vstack((column_vectors(plot, "v(out{})", "column drains", BUSES),
                      plot.vector("v(outs)")))

    def read(vector, instant, what):
        return at(time, vector, instant, what)

    # calibration level of each column, just before its sample opens
    opens = [FIRST_SLOT + k * SLOT + SAMPLE_OPEN for k in range(COLUMNS)]
    v_cal_k = [read(outs[k], opens[k] - BEFORE_OPEN, f"sample of column {k}") for k in range(COLUMNS)]
    copy_k = [read(calibration, open_ - BEFORE_OPEN, "calibration current")
              / read(reference, open_ - BEFORE_OPEN, "reference") for open_ in opens]
    v_cal = float(np.mean(v_cal_k))
    i_fit = read(reference, BYPASS_READ, "bypass")
    copy = float(np.mean(copy_k))

    # reference slope, from 100 to 300 nA with every column held
    ratio = read(reference, NEW_REFERENCE_READ, "new reference") / read(reference, HOLD_LAST, "hold")
    if not ratio > 1.5:
        raise MeasureError(f"the reference moves by a ratio of {ratio:.4g} in the new-reference step")
    dvb = read(vb, NEW_REFERENCE_READ, "new reference") - read(vb, HOLD_LAST, "hold")
    n_ref = dvb / (ut * math.log(ratio))

    parameters = {name: [] for name in ("n", "alpha", "p", "d", "r_out", "mirror")}
    for k in range(COLUMNS):
        current, out = currents[k], outs[k]
        if min(read(current, instant, "column current") for instant in
               (BYPASS_READ, LOW_BUS_READ, STEP_READ, HOLD_FIRST, HOLD_LAST, NEW_REFERENCE_READ)) <= 0:
            raise MeasureError(f"column {k} sinks no current at a read instant")

        # slope, in bypass with the gate on VB
        i_bypass = read(current, BYPASS_READ, "bypass")
        v_bypass = read(out, BYPASS_READ, "bypass")
        step_ratio = read(current, STEP_READ, "reference step") / i_bypass
        if not step_ratio > 1:
            raise MeasureError(f"column {k} does not follow a larger reference in bypass")
        n = (read(vb, STEP_READ, "reference step") - read(vb, BYPASS_READ, "bypass")) \
            / (ut * math.log(step_ratio))

        # bypass current against drain voltage, I = A + B (V - V_cal) with A the mirror
        # current and B = A / (R_out I_fit), I_fit being the reference in bypass
        if k < BUSES:
            di = i_bypass - read(current, LOW_BUS_READ, "low bus")
            dv = v_bypass - read(out, LOW_BUS_READ, "low bus")
            if not di > 0 or not dv > 0:
                raise MeasureError(f"column {k}: no positive output conductance "
                                   f"({di:.4g} A for {dv:.4g} V)")
            slope = di / dv
            r_out = (i_bypass - slope * (v_bypass - v_cal)) / (slope * i_fit)

        # held: gate shift in the exponent, pedestal and droop
        def exponent(instant, r_out):
            i_cal = copy * read(reference, opens[k], "sample")
            bus_term = 1 + (read(out, instant, "held drain") - v_cal) / (r_out * i_fit)
            if not bus_term > 0:
                raise MeasureError(f"column {k}: drain term {bus_term:.4g} at {instant:.6g} s")
            return n * ut * math.log(read(current, instant, "held current") / (i_cal * bus_term))

        # the spare is parked off the buses in bypass, and takes bus 0 in the hold, at
        # 0.6 V and then at 0.45 V; its droop is the same at either drain voltage
        if k == BUSES:
            # The held current relaxes faster early in the hold, so the drift across the bus
            # step is taken from the last 20 us before it. The step moves the current by only
            # about 0.03%, which the average over the whole hold can swamp.
            guess = float(np.mean(parameters["r_out"]))
            d = (exponent(HOLD_LAST, guess) - exponent(HOLD_LOCAL, guess)) / (HOLD_LAST - HOLD_LOCAL)
            drift = math.exp(d * (HOLD_LOW_BUS_READ - HOLD_LAST) / (n * ut))
            level_ratio = read(current, HOLD_LOW_BUS_READ, "spare at the low bus") \
                / read(current, HOLD_LAST, "spare at the bus") / drift
            low = read(out, HOLD_LOW_BUS_READ, "spare at the low bus") - v_cal
            high = read(out, HOLD_LAST, "spare at the bus") - v_cal
            if not high - low > 0 or not 0 < level_ratio < 1:
                raise MeasureError(f"the spare gives no positive output conductance on bus 0 "
                                   f"(ratio {level_ratio:.6g} for {high - low:.4g} V)")
            conductance = (level_ratio - 1) / (low - level_ratio * high)
            r_out = 1 / (conductance * i_fit)
        mirror = i_bypass / (1 + (v_bypass - v_cal) / (r_out * i_fit)) / i_fit

        d = (exponent(HOLD_LAST, r_out) - exponent(HOLD_FIRST, r_out)) / (HOLD_LAST - HOLD_FIRST)
        p = exponent(HOLD_FIRST, r_out) - d * (HOLD_FIRST - opens[k])
        alpha = (exponent(NEW_REFERENCE_READ, r_out) - p
                 - d * (NEW_REFERENCE_READ - opens[k])) / dvb

        for name, value in (("n", n), ("alpha", alpha), ("p", p), ("d", d), ("r_out", r_out),
                            ("mirror", mirror)):
            parameters[name].append(value)

    with open(args.params, "w") as output:
        output.write(f"# fitted by benches/model_fit.py from {os.path.basename(args.raw)}\n")
        output.write(f"temp {args.temp!r}\ncopy {copy!r}\nv_cal {v_cal!r}\nn_ref {n_ref!r}\n"
                     f"i_fit {i_fit!r}\n")
        for name, values in parameters.items():
            for k, value in enumerate(values):
                output.write(f"{name} {k} {value!r}\n")

    return {
        "copy": copy,
        "v_cal_mv": v_cal * 1e3,
        "n_ref": n_ref,
        "n_mean": float(np.mean(parameters["n"])),
        "alpha_mean": float(np.mean(parameters["alpha"])),
        "pedestal_mean_uv": float(np.mean(parameters["p"])) * 1e6,
        "droop_mean_uv_per_us": float(np.mean(parameters["d"])),
        "r_out_min_gohm": float(np.min(parameters["r_out"])) * 1e-9,
        "mirror_mean": float(np.mean(parameters["mirror"])),
    }


def read_table(path, columns, what):
    rows = {}
    try:
        with open(path) as table:
            lines = table.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {what} {path}: {error.strerror}")
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != columns:
                raise ValueError
            key = (int(fields[0]), int(fields[1]))
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise MeasureError(f"unparsed line {number} of {what} {path}: {line}")
        if key in rows:
            raise MeasureError(f"{what} {path} holds slot {key[0]} bus {key[1]} twice")
        rows[key] = values
    expected = {(slot, bus) for slot in range(COLUMNS) for bus in range(BUSES)}
    if set(rows) != expected:
        missing = sorted(expected - set(rows))
        raise MeasureError(f"{what} {path} lacks {len(missing)} of {len(expected)} readings"
                           + (f", first slot {missing[0][0]} bus {missing[0][1]}" if missing else ""))
    return rows


def compare(args):
    transistors = read_table(args.transistors, 5, "transistor table")
    model = read_table(args.model, 4, "model table")

    # the same instants, per-bus errors against the reference
    worst, where = -1.0, None
    for key, (instant, current, _) in transistors.items():
        model_instant, model_current = model[key]
        if abs(model_instant - instant) > args.instant_tolerance:
            raise MeasureError(f"slot {key[0]} bus {key[1]} read at {model_instant:.9g} s in the "
                               f"model and {instant:.9g} s on transistors")
        gap = abs(model_current - current) / args.ref * 100
        if gap > worst:
            worst, where = gap, key

    # spread at the new reference, without recalibration
    try:
        with open(args.new_reference) as table:
            values = [float(line.split()[1]) for line in table if line.strip() and line[0] != "#"]
    except OSError as error:
        raise MeasureError(f"cannot read {args.new_reference}: {error.strerror}")
    except (ValueError, IndexError):
        raise MeasureError(f"unparsed line in {args.new_reference}")
    if len(values) != BUSES:
        raise MeasureError(f"{args.new_reference} holds {len(values)} bus currents, not {BUSES}")
    values = np.array(values)

    return {
        "agree_pp": worst,
        "agree_slot": where[0],
        "agree_bus": where[1],
        "sigma_300n_pct": float(np.std(values, ddof=1) / args.new_ref * 100),
        "mean_300n_err_pct": float(abs(values.mean() - args.new_ref) / args.new_ref * 100),
    }


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="model_fit.py", description=__doc__)
    steps = parser.add_subparsers(dest="step", required=True)

    fitting = steps.add_parser("fit", help="model parameters from the block run")
    fitting.add_argument("raw")
    fitting.add_argument("--temp", type=float, required=True, help="temperature, C")
    fitting.add_argument("--params", required=True, help="parameter file to write")
    fitting.set_defaults(run=fit)

    comparing = steps.add_parser("compare", help="model against the transistors")
    comparing.add_argument("transistors", help="table of measure.py array --table")
    comparing.add_argument("model", help="slot bus time current, from the model bench")
    comparing.add_argument("new_reference", help="bus current, at the new reference")
    comparing.add_argument("--ref", type=float, default=100e-9)
    comparing.add_argument("--new-ref", type=float, default=300e-9)
    comparing.add_argument("--instant-tolerance", type=float, default=20e-9)
    comparing.set_defaults(run=compare)

    return parser.parse_args(argv)


def main(argv=None):
    args = parse_arguments(argv)
    return report(f"model_fit.py {args.step}", args.run, args)


if __name__ == "__main__":
    sys.exit(main())
