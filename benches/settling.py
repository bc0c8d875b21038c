#!/usr/bin/env python3
"""Output figures of the whole-circuit regulate, wake and step benches."""

import argparse
import os
import sys

import numpy as np

REGULATION_LOW_V = 0.882
REGULATION_HIGH_V = 0.918
WINDOW_S = 20e-6
STILL_FRACTION = 0.002
GRID_S = 5e-9
SETTLE_FRACTION = 0.02
RECOVER_FRACTION = 0.01
POWER = "v(xdut.power)"


class MeasureError(Exception):
    pass


def read_vectors(path, names):
    """Every column of an ngspice wrdata file written with wr_singlescale and wr_vecnames,
    which must hold at least the named ones."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in ["time", *names] if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, "
                               f"the header {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")

    time = table[:, header.index("time")]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    keep = np.concatenate(([True], np.diff(time) > 0))
    return {name: table[keep, column] for column, name in enumerate(header)}


def resample(vectors, step=GRID_S):
    """Every vector on one uniform time grid, so that plain means are time averages."""
    time = vectors["time"]
    grid = np.arange(time[0], time[-1], step)
    return {name: (grid if name == "time" else np.interp(grid, time, values))
            for name, values in vectors.items()}


def crossing(time, values, level, start=None):
    """First time after start at which values cross level in either direction."""
    begin = 0 if start is None else np.searchsorted(time, start)
    above = values[begin:] > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        raise MeasureError(f"no crossing of {level:g}")
    index = begin + changes[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window(time, values, start, end):
    chosen = (time >= start) & (time <= end)
    if np.count_nonzero(chosen) < 2:
        raise MeasureError(f"no samples between {start:g} and {end:g} s")
    return time[chosen], values[chosen]


def step_weights(time):
    """Each point's share of the trapezoidal rule, so that uneven steps count by length."""
    steps = np.diff(time)
    return np.concatenate(([0.0], steps)) / 2 + np.concatenate((steps, [0.0])) / 2


def time_average(time, values, start, end):
    """Trapezoidal mean from start to end over the given points, both ends interpolated.
    Narrow supply spikes between the points of a uniform grid count in full this way."""
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"no data from {start:g} to {end:g} s")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(end, time, values)]))
    return float(np.trapezoid(samples, points) / (end - start))


def final_level(time, vout):
    """Mean of the last window, and how far a straight line fitted over it moves, both
    weighted by time."""
    start = time[-1] - WINDOW_S
    window_time, window_vout = window(time, vout, start, time[-1])
    weights = np.sqrt(step_weights(window_time))
    slope = np.polyfit(window_time - window_time[0], window_vout, 1, w=weights)[0]
    final = time_average(time, vout, start, time[-1])
    return final, abs(slope) * WINDOW_S / abs(final)


def regulated(level):
    return REGULATION_LOW_V <= level <= REGULATION_HIGH_V


def last_outside(time, vout, final, fraction, start):
    """Last time after start at which vout lies outside final within fraction."""
    after = time >= start
    outside = np.nonzero(after & (np.abs(vout - final) > fraction * abs(final)))[0]
    if outside.size == 0:
        return start
    index = outside[-1]
    if index + 1 >= time.size:
        return time[-1]
    return time[index + 1]


def rising_edges(time, values, low, high):
    """Times at which values rise through the middle of low and high. An edge counts only once
    values have gone from below low to above high, so that ringing at the middle counts once."""
    middle = 0.5 * (low + high)
    state = np.where(values > high, 1, np.where(values < low, -1, 0))
    known = np.nonzero(state)[0]
    rises = np.nonzero((state[known][:-1] == -1) & (state[known][1:] == 1))[0]
    edges = []
    for last_low, first_high in zip(known[rises], known[rises + 1]):
        index = last_low + np.argmax(values[last_low:first_high + 1] > middle) - 1
        fraction = (middle - values[index]) / (values[index + 1] - values[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(edges)


def settled(final, drift, notes):
    """True when the output regulates and has stopped moving, else a note says why."""
    if not regulated(final):
        notes.append(f"output not regulated: final {final:.4f} V, outside "
                     f"{REGULATION_LOW_V} to {REGULATION_HIGH_V} V")
        return False
    if drift > STILL_FRACTION:
        notes.append(f"output still moving: {100 * drift:.3f} % over the last "
                     f"{WINDOW_S * 1e6:.0f} us")
        return False
    return True


def bias_error(data, enable_time, notes):
    """Largest distance of a bias node from its final level as the power FETs start."""
    nodes = [name for name in data if name not in ("time", "v(vout)", "v(en)", POWER)]
    if POWER not in data or not nodes:
        return {}
    time = data["time"]
    try:
        start = crossing(time, data[POWER], 0.5 * np.max(data[POWER]), start=enable_time)
    except MeasureError:
        notes.append("the power FETs never started")
        return {}
    errors = [abs(np.interp(start, time, data[node]) - final_level(time, data[node])[0])
              for node in nodes]
    return {"bias_error_mv": 1e3 * max(errors), "power_us": (start - enable_time) * 1e6}


def wake_figures(vectors, notes):
    data = resample(vectors)
    time, vout, enable = data["time"], data["v(vout)"], data["v(en)"]
    enable_time = crossing(time, enable, 0.5 * np.max(enable))
    bias = bias_error(data, enable_time, notes)
    final, drift = final_level(time, vout)
    if not settled(final, drift, notes):
        return bias

    after = time >= enable_time
    start_level = float(np.interp(enable_time, time, vout))
    settle_time = last_outside(time, vout, final, SETTLE_FRACTION, enable_time)
    return {
        "settle_us": (settle_time - enable_time) * 1e6,
        "overshoot_pct": max(0.0, 100 * (np.max(vout[after]) - final) / final),
        "dip_pct": max(0.0, 100 * (start_level - np.min(vout[after])) / final),
        "final_v": final,
        **bias,
    }


def step_figures(vectors, notes):
    data = resample(vectors)
    time, vout, load = data["time"], data["v(vout)"], data["v(load_level)"]
    step_time = crossing(time, load, 0.5 * (load[0] + load[-1]))
    before = float(np.mean(window(time, vout, step_time - WINDOW_S, step_time)[1]))
    final, drift = final_level(time, vout)
    if not regulated(before):
        notes.append(f"output not regulated before the step: {before:.4f} V")
        return {}
    if not settled(final, drift, notes):
        return {}

    after = time >= step_time
    recovery_time = last_outside(time, vout, final, RECOVER_FRACTION, step_time)
    return {
        "undershoot_mv": max(0.0, 1e3 * (before - np.min(vout[after]))),
        "recovery_us": (recovery_time - step_time) * 1e6,
        "before_v": before,
        "final_v": final,
    }


def regulate_figures(vectors, notes):
    """Taken on the simulator's own time points, because the supply currents carry spikes of
    a few nanoseconds at every edge that a resampled grid would miss."""
    time, vout = vectors["time"], vectors["v(vout)"]
    final, drift = final_level(time, vout)
    figures = {"vout_v": final}
    if not settled(final, drift, notes):
        return figures

    start, end = time[-1] - WINDOW_S, time[-1]
    chosen = time >= start
    vin = time_average(time, vectors["v(vddp_source)"], start, end)
    edges = rising_edges(time[chosen], vectors["v(lx)"][chosen], 0.25 * vin, 0.75 * vin)
    if edges.size < 3:
        notes.append(f"{edges.size} switching edges in the last {WINDOW_S * 1e6:.0f} us")
        return figures

    def average(values):
        return time_average(time, values, start, end)

    controller = vectors["i(vdda_source)"] + vectors["i(vbias_rail)"]
    power_in = -average(vectors["v(vddp_source)"] * vectors["i(vddp_source)"]
                        + vectors["v(vdda_source)"] * controller)
    # Power out is what the coil delivers, so that a capacitor still charging or discharging
    # slowly counts on the right side.
    power_out = average(vout * vectors["i(lcoil)"])
    figures.update({
        "fsw_mhz": (edges.size - 1) / (edges[-1] - edges[0]) / 1e6,
        "iq_ua": -average(controller) * 1e6,
        "divider_ua": average(vectors["i(vsense)"]) * 1e6,
        "efficiency_pct": 100 * power_out / power_in,
    })
    return figures


BENCHES = {
    "wake": (wake_figures, ["v(vout)", "v(en)"]),
    "step": (step_figures, ["v(vout)", "v(load_level)"]),
    "regulate": (regulate_figures, ["v(vout)", "v(lx)", "v(vdda_source)", "v(vddp_source)",
                                    "i(vdda_source)", "i(vddp_source)", "i(vbias_rail)",
                                    "i(vsense)", "i(lcoil)"]),
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--data", help="wrdata file (default: BENCH.txt in $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)

    path = options.data
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("settling: SIGNOFF_DIR is not set and no --data was given", file=sys.stderr)
            return 2
        path = os.path.join(folder, f"{options.bench}.txt")

    measure, names = BENCHES[options.bench]
    notes = []
    try:
        figures = measure(read_vectors(path, names), notes)
    except MeasureError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"settling: {note}, so no figure is printed", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
