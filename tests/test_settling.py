"""Known waveforms through the output figures of the whole-circuit benches."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import settling  # noqa: E402

STEP = 1e-9


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments="")
    return path


def run(bench, path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "settling.py"), bench, "--data", str(path)],
        capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def enable_edge(time, at=2e-6):
    return np.where(time < at, 0.0, 1.8)


def first_order(time, start, final, begin, tau):
    rising = final + (start - final) * np.exp(-(time - begin) / tau)
    return np.where(time < begin, start, rising)


# wake

def test_wake_first_order_settling_time(tmp_path):
    time = np.arange(0, 160e-6, STEP)
    tau = 10e-6
    vout = first_order(time, 0.0, 0.9, 2e-6, tau)
    code, figures, _ = run("wake", write(tmp_path / "wake.txt",
                                         {"time": time, "v(VOUT)": vout,
                                          "v(EN)": enable_edge(time)}))
    assert code == 0
    assert figures["settle_us"] == pytest.approx(tau * math.log(50) * 1e6, rel=0.01)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["dip_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["final_v"] == pytest.approx(0.9, abs=1e-4)


def test_wake_counts_from_the_enable_edge(tmp_path):
    time = np.arange(0, 160e-6, STEP)
    vout = first_order(time, 0.0, 0.9, 30e-6, 5e-6)
    code, figures, _ = run("wake", write(tmp_path / "wake.txt",
                                         {"time": time, "v(VOUT)": vout,
                                          "v(EN)": enable_edge(time, at=7e-6)}))
    assert code == 0
    assert figures["settle_us"] == pytest.approx(23 + 5 * math.log(50), rel=0.01)


def test_wake_overshoot_and_last_exit(tmp_path):
    time = np.arange(0, 160e-6, STEP)
    since = np.maximum(time - 2e-6, 0)
    damping, frequency = 0.3, 2 * math.pi * 50e3
    natural = frequency / math.sqrt(1 - damping ** 2)
    vout = 0.9 * (1 - np.exp(-damping * natural * since)
                  * (np.cos(frequency * since) + damping / math.sqrt(1 - damping ** 2)
                     * np.sin(frequency * since)))
    code, figures, _ = run("wake", write(tmp_path / "wake.txt",
                                         {"time": time, "v(VOUT)": vout,
                                          "v(EN)": enable_edge(time)}))
    assert code == 0
    overshoot = 100 * math.exp(-damping * math.pi / math.sqrt(1 - damping ** 2))
    assert figures["overshoot_pct"] == pytest.approx(overshoot, rel=0.01)

    outside = np.abs(vout - 0.9) > 0.02 * 0.9
    last = time[np.nonzero(outside)[0][-1]]
    first_inside = time[np.nonzero(~outside & (time > 2e-6) & (vout > 0.5))[0][0]]
    assert last - first_inside > 10e-6
    assert figures["settle_us"] == pytest.approx((last - 2e-6) * 1e6, abs=0.05)


@pytest.mark.parametrize("deeper_first", [True, False])
def test_wake_dip_takes_the_deeper_of_two(tmp_path, deeper_first):
    time = np.arange(0, 160e-6, STEP)
    depths = (0.020, 0.008) if deeper_first else (0.008, 0.020)
    vout = np.full(time.shape, 0.9)
    for depth, centre in zip(depths, (20e-6, 50e-6)):
        vout -= depth * np.exp(-((time - centre) / 3e-6) ** 2)
    code, figures, _ = run("wake", write(tmp_path / "wake.txt",
                                         {"time": time, "v(VOUT)": vout,
                                          "v(EN)": enable_edge(time)}))
    assert code == 0
    assert figures["dip_pct"] == pytest.approx(100 * 0.020 / 0.9, rel=0.01)
    # the deeper dip leaves the 2 % band only when it is 20 mV deep
    deep_centre = 20e-6 if deeper_first else 50e-6
    assert 0 < figures["settle_us"] < (deep_centre - 2e-6) * 1e6 + 5


@pytest.mark.parametrize("deeper_first", [True, False])
def test_wake_overshoot_takes_the_higher_of_two(tmp_path, deeper_first):
    time = np.arange(0, 160e-6, STEP)
    heights = (0.027, 0.009) if deeper_first else (0.009, 0.027)
    vout = np.full(time.shape, 0.9)
    for height, centre in zip(heights, (20e-6, 50e-6)):
        vout += height * np.exp(-((time - centre) / 3e-6) ** 2)
    code, figures, _ = run("wake", write(tmp_path / "wake.txt",
                                         {"time": time, "v(VOUT)": vout,
                                          "v(EN)": enable_edge(time)}))
    assert code == 0
    assert figures["overshoot_pct"] == pytest.approx(100 * 0.027 / 0.9, rel=0.01)
    assert figures["dip_pct"] == pytest.approx(0.0, abs=1e-6)


def test_wake_settled_outside_the_window_gives_no_figure(tmp_path):
    time = np.arange(0, 160e-6, STEP)
    vout = first_order(time, 0.0, 1.26, 2e-6, 5e-6)
    code, figures, notes = run("wake", write(tmp_path / "wake.txt",
                                             {"time": time, "v(VOUT)": vout,
                                              "v(EN)": enable_edge(time)}))
    assert code == 0
    assert figures == {}
    assert "not regulated" in notes


def test_wake_still_moving_gives_no_figure(tmp_path):
    time = np.arange(0, 160e-6, STEP)
    # 0.9 V at the end, but rising by 0.4 % over the last 20 us
    vout = 0.9 + 0.0036 * (time - 150e-6) / 20e-6
    code, figures, notes = run("wake", write(tmp_path / "wake.txt",
                                             {"time": time, "v(VOUT)": vout,
                                              "v(EN)": enable_edge(time)}))
    assert code == 0
    assert figures == {}
    assert "still moving" in notes


@pytest.mark.parametrize("slower_first", [True, False])
def test_wake_bias_error_takes_the_worst_node(tmp_path, slower_first):
    time = np.arange(0, 160e-6, STEP)
    vout = first_order(time, 0.0, 0.9, 2e-6, 5e-6)
    power = np.where(time < 13e-6, 0.0, 1.8)
    # POWER rises at 13 us, when two nodes parked at 1.8 V are 5 mV and 1 mV short of
    # their final 1.2 V
    elapsed = 13e-6 - 2e-6
    fast = first_order(time, 1.8, 1.2, 2e-6, elapsed / math.log(600 / 1))
    slow = first_order(time, 1.8, 1.2, 2e-6, elapsed / math.log(600 / 5))
    nodes = {"v(xdut.first)": slow if slower_first else fast,
             "v(xdut.second)": fast if slower_first else slow}
    code, figures, _ = run("wake", write(tmp_path / "wake.txt",
                                         {"time": time, "v(VOUT)": vout,
                                          "v(EN)": enable_edge(time), "v(xdut.power)": power,
                                          **nodes}))
    assert code == 0
    assert figures["power_us"] == pytest.approx(11, abs=0.01)
    assert figures["bias_error_mv"] == pytest.approx(5.0, rel=0.02)


def test_wake_bias_error_printed_for_an_unregulated_output(tmp_path):
    time = np.arange(0, 160e-6, STEP)
    vout = first_order(time, 0.0, 1.77, 2e-6, 5e-6)
    power = np.where(time < 13e-6, 0.0, 1.8)
    node = first_order(time, 1.8, 1.2, 2e-6, 1e-6)
    code, figures, notes = run("wake", write(tmp_path / "wake.txt",
                                             {"time": time, "v(VOUT)": vout,
                                              "v(EN)": enable_edge(time),
                                              "v(xdut.power)": power, "v(xdut.pb)": node}))
    assert code == 0
    assert set(figures) == {"bias_error_mv", "power_us"}
    assert "not regulated" in notes


# step

def step_waveform(time, depth, at=60e-6, fall=5e-6, rise=40e-6):
    """Piecewise linear: flat, down by depth over fall, back over rise."""
    return np.interp(time, [0, at, at + fall, at + fall + rise, time[-1]],
                     [0.9, 0.9, 0.9 - depth, 0.9, 0.9])


def load_step(time, at=60e-6):
    return np.interp(time, [0, at, at + 1e-6, time[-1]], [0.002, 0.002, 0.012, 0.012])


def test_step_known_undershoot_and_recovery(tmp_path):
    time = np.arange(0, 200e-6, STEP)
    vout = step_waveform(time, 0.030)
    code, figures, _ = run("step", write(tmp_path / "step.txt",
                                         {"time": time, "v(VOUT)": vout,
                                          "v(load_level)": load_step(time)}))
    assert code == 0
    assert figures["undershoot_mv"] == pytest.approx(30.0, rel=0.01)
    # back within 9 mV of 0.9 V at 40 us x (1 - 9/30) after the bottom, from the load's midpoint
    expected = 5 + 40 * (1 - 9 / 30) - 0.5
    assert figures["recovery_us"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("deeper_first", [True, False])
def test_step_undershoot_takes_the_deeper_of_two(tmp_path, deeper_first):
    time = np.arange(0, 200e-6, STEP)
    first, second = (0.030, 0.012) if deeper_first else (0.012, 0.030)
    vout = (step_waveform(time, first, at=60e-6, rise=20e-6)
            + step_waveform(time, second, at=100e-6, rise=20e-6) - 0.9)
    code, figures, _ = run("step", write(tmp_path / "step.txt",
                                         {"time": time, "v(VOUT)": vout,
                                          "v(load_level)": load_step(time)}))
    assert code == 0
    assert figures["undershoot_mv"] == pytest.approx(30.0, rel=0.01)
    # the later dip sets the recovery, whichever is deeper
    assert figures["recovery_us"] > 100e-6 * 1e6 - 60.5


def test_step_outside_the_window_before_the_step_gives_no_figure(tmp_path):
    time = np.arange(0, 200e-6, STEP)
    vout = step_waveform(time, 0.030) + 0.38
    vout[time > 150e-6] = 0.9
    code, figures, notes = run("step", write(tmp_path / "step.txt",
                                             {"time": time, "v(VOUT)": vout,
                                              "v(load_level)": load_step(time)}))
    assert code == 0
    assert figures == {}
    assert "before the step" in notes


def test_step_settled_outside_the_window_gives_no_figure(tmp_path):
    time = np.arange(0, 200e-6, STEP)
    vout = np.where(time < 60e-6, 0.9, 1.26)
    code, figures, notes = run("step", write(tmp_path / "step.txt",
                                             {"time": time, "v(VOUT)": vout,
                                              "v(load_level)": load_step(time)}))
    assert code == 0
    assert figures == {}
    assert "not regulated" in notes


# regulate

def regulate_columns(time, vout_level, period=1e-6, duty=0.5, vin=1.8):
    phase = np.mod(time, period) / period
    lx = np.where(phase < duty, vin, 0.0)
    return {
        "time": time,
        "v(VOUT)": np.full(time.shape, vout_level),
        "v(LX)": lx,
        "v(vdda_source)": np.full(time.shape, 1.8),
        "v(vddp_source)": np.full(time.shape, vin),
        "i(vdda_source)": np.full(time.shape, -0.9e-6),
        "i(vddp_source)": np.full(time.shape, -5.5e-3),
        "i(vbias_rail)": np.full(time.shape, -20e-9),
        "i(vsense)": np.full(time.shape, 1.0e-6),
        "i(LCOIL)": np.full(time.shape, 10e-3),
    }


def test_regulate_known_figures(tmp_path):
    time = np.arange(0, 80e-6, STEP)
    code, figures, _ = run("regulate", write(tmp_path / "regulate.txt",
                                             regulate_columns(time, 0.9, period=1.25e-6)))
    assert code == 0
    assert figures["vout_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["fsw_mhz"] == pytest.approx(0.8, rel=1e-3)
    assert figures["iq_ua"] == pytest.approx(0.92, rel=1e-3)
    assert figures["divider_ua"] == pytest.approx(1.0, rel=1e-3)
    power_in = 1.8 * 5.5e-3 + 1.8 * 0.92e-6
    assert figures["efficiency_pct"] == pytest.approx(100 * 0.9 * 10e-3 / power_in, rel=1e-3)


def spiked_columns(currents, end=80e-6):
    """Regulate columns on a simulator's uneven time points: 50 ns steps, with a triangular
    spike of 2 ns at 1 to 3 ns past every microsecond, between the points of a 5 ns grid.
    Each supply current is its base plus spikes that add the given mean."""
    coarse = np.linspace(0, end, round(end / 50e-9) + 1)
    starts = np.arange(0, end, 1e-6) + 1e-9
    time = np.unique(np.concatenate([coarse, starts, starts + 1e-9, starts + 2e-9]))
    since = np.mod(time - 1e-9, 1e-6)
    shape = np.where(since < 2e-9, 1 - np.abs(since - 1e-9) / 1e-9, 0.0)
    columns = regulate_columns(time, 0.9)
    for name, (base, spikes) in currents.items():
        peak = spikes * 1e-6 / 1e-9
        columns[name] = -(base + peak * shape)
    return columns


def test_regulate_counts_spikes_between_grid_points(tmp_path):
    currents = {"i(vdda_source)": (0.78e-6, 0.10e-6), "i(vddp_source)": (5.5e-3, 0.5e-3)}
    code, figures, _ = run("regulate", write(tmp_path / "regulate.txt",
                                             spiked_columns(currents)))
    assert code == 0
    # 0.78 uA, 20 nA of reference and 0.10 uA of spikes
    assert figures["iq_ua"] == pytest.approx(0.90, rel=0.01)
    power_in = 1.8 * 6.0e-3 + 1.8 * 0.90e-6
    assert figures["efficiency_pct"] == pytest.approx(100 * 0.9 * 10e-3 / power_in, rel=0.01)


def test_regulate_counts_a_ringing_edge_once(tmp_path):
    # every rising edge of LX dips back below half the supply for 0.1 ns, on a 0.02 ns step
    fine = (np.arange(80) * 1e-6)[:, None] + np.arange(-1e-9, 2e-9, 0.02e-9)
    time = np.unique(np.concatenate([np.linspace(0, 80e-6, 1601), fine.ravel()]))
    time = time[(time >= 0) & (time <= 80e-6)]
    columns = regulate_columns(time, 0.9)
    since = np.mod(time + 1e-9, 1e-6) - 1e-9
    rising = np.clip(since / 1e-9, 0, 1) * 1.8
    ringing = np.where((since > 0.55e-9) & (since < 0.65e-9), -0.2, 0.0)
    columns["v(LX)"] = np.where(since < 0.5e-6, rising + ringing, 0.0)
    code, figures, _ = run("regulate", write(tmp_path / "regulate.txt", columns))
    assert code == 0
    assert figures["fsw_mhz"] == pytest.approx(1.0, rel=1e-3)


def test_regulate_unregulated_prints_only_the_output(tmp_path):
    time = np.arange(0, 80e-6, STEP)
    code, figures, notes = run("regulate", write(tmp_path / "regulate.txt",
                                                 regulate_columns(time, 1.356)))
    assert code == 0
    assert figures == {"vout_v": pytest.approx(1.356, abs=1e-6)}
    assert "not regulated" in notes


# broken input

def test_missing_file_fails(tmp_path):
    code, figures, notes = run("wake", tmp_path / "absent.txt")
    assert code != 0 and figures == {} and "no such file" in notes


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "wake.txt"
    time = np.arange(0, 160e-6, 1e-7)
    write(path, {"time": time, "v(VOUT)": np.full(time.shape, 0.9),
                 "v(EN)": enable_edge(time)})
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, notes = run("wake", path)
    assert code != 0 and figures == {} and "not numeric" in notes


def test_short_row_fails(tmp_path):
    path = tmp_path / "wake.txt"
    time = np.arange(0, 160e-6, 1e-7)
    write(path, {"time": time, "v(VOUT)": np.full(time.shape, 0.9),
                 "v(EN)": enable_edge(time)})
    lines = path.read_text().splitlines()
    lines[800] = " ".join(lines[800].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    code, figures, notes = run("wake", path)
    assert code != 0 and figures == {} and "columns" in notes


def test_missing_column_fails(tmp_path):
    time = np.arange(0, 160e-6, 1e-7)
    code, figures, notes = run("wake", write(tmp_path / "wake.txt",
                                             {"time": time, "v(VOUT)": np.full(time.shape, 0.9)}))
    assert code != 0 and figures == {} and "v(en)" in notes


def test_enable_that_never_rises_fails(tmp_path):
    time = np.arange(0, 160e-6, 1e-7)
    code, figures, notes = run("wake", write(tmp_path / "wake.txt",
                                             {"time": time, "v(VOUT)": np.full(time.shape, 0.9),
                                              "v(EN)": np.zeros(time.shape)}))
    assert code != 0 and figures == {}


def test_no_data_folder_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "settling.py"), "wake"],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0 and result.stdout == ""


def test_resample_keeps_time_average():
    vectors = {"time": np.array([0.0, 1e-6, 1.1e-6, 3e-6]),
               "v(x)": np.array([0.0, 1.0, 1.0, 1.0])}
    data = settling.resample(vectors, step=1e-9)
    assert np.mean(data["v(x)"]) == pytest.approx((0.5 + 2.0) / 3.0, rel=1e-3)
