import numpy as np
import pytest

from pa.raw import Plot, RawError
from pa.rf import MeasureError
from pa.rf import crossings
from pa.wake import main, measure, wake_time
from rawfile import printed_figures, write_raw

F0 = 2.45e9
LOGIC = 1.8
END = 3635e-9
LAG = 150e-9  # first bit change to the new gain

# Bit edges of the bench, as (time, code after)
SCHEDULE = (
    (1210e-9, 0b10),
    (1510e-9, 0b11), (1540e-9, 0b01),
    (1860e-9, 0b11),
    (2335e-9, 0b01),
    (2635e-9, 0b00), (2665e-9, 0b10),
    (3160e-9, 0b11),
)

STEP_NAMES = ("high_to_medium", "medium_to_low", "low_to_high", "high_to_low", "low_to_medium",
              "medium_to_high")


def bench(high=12.0, medium=8.0, low=2.0, wake_at=950e-9, schedule=SCHEDULE, bursts=(), en4_burst=None):
    """Wake-bench waveforms with a gain profile in dB known by construction.

    Each burst is (start, stop, gain in dB) and overrides the profile.
    """
    time = np.arange(0, END, 1 / (16 * F0))
    source = 0.0894 * np.sin(2 * np.pi * F0 * time)
    gains = {0b11: high, 0b10: medium, 0b01: low}

    # MODE BUS
    code = np.full(time.shape, 0b11)
    for at, after in schedule:
        code = np.where(time >= at, after, code)

    # GAIN AND 4X ENABLE
    gain = np.full(time.shape, -30.0)
    gain = np.where(time >= 800e-9, high - 3.0, gain)
    gain = np.where(time >= wake_at, high, gain)
    en4 = np.where(time >= 800e-9, LOGIC, 0.0)
    steps = []
    for at, after in schedule:
        if steps and at - steps[-1][1] < 50e-9:
            steps[-1] = (steps[-1][0], at, after)
        else:
            steps.append((at, at, after))
    for first, _, after in steps:
        gain = np.where(time >= first + LAG, gains.get(after, -30.0), gain)
        en4 = np.where(time >= first + LAG, LOGIC if after == 0b11 else 0.0, en4)
    for start, stop, burst_db in bursts:
        gain = np.where((time >= start) & (time < stop), burst_db, gain)
    if en4_burst is not None:
        en4 = np.where((time >= en4_burst[0]) & (time < en4_burst[1]), LOGIC, en4)

    output = 0.5 * 10 ** (gain / 20) * source
    return Plot("Transient Analysis", {
        "time": time,
        "v(srcp)": source / 2, "v(srcn)": -source / 2,
        "v(rfoutp)": output / 2, "v(rfoutn)": -output / 2,
        "v(pd)": np.where(time < 300e-9, LOGIC, 0.0),
        "v(mode0)": np.where(code & 1, LOGIC, 0.0),
        "v(mode1)": np.where(code & 2, LOGIC, 0.0),
        "v(en4)": en4,
    })


def run(tmp_path, capsys, plot):
    """Write the waveforms as a raw file, run the post script on it, and return its exit code and figures."""
    names = list(plot)
    path = tmp_path / "wake.raw"
    write_raw(path, names, [plot[name] for name in names])
    code = main(["--raw", str(path), "--f0", str(F0), "--settle-ns", "100", "--window-periods", "4"])
    return code, printed_figures(capsys.readouterr().out)


# KNOWN ANSWERS
def test_known_gains_and_wake(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, bench())
    assert code == 0
    assert figures["gain_high_db"] == pytest.approx(12.0, abs=0.02)
    assert figures["gain_med_db"] == pytest.approx(8.0, abs=0.02)
    assert figures["gain_low_db"] == pytest.approx(2.0, abs=0.02)
    assert figures["wake_ns"] == pytest.approx(650.0, abs=2.0)
    assert figures["mode_order_db"] == pytest.approx(4.0, abs=0.03)
    assert figures["step_peak_db"] == pytest.approx(0.0, abs=0.05)
    assert figures["en4_step_peak_v"] == pytest.approx(0.0, abs=1e-9)


def test_clean_steps_give_zero(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, bench())
    assert code == 0
    for name in STEP_NAMES:
        assert figures[f"excursion_{name}_db"] == pytest.approx(0.0, abs=0.02)
    assert figures["mode_step_gain_db"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("step, start, burst_db, name, depth", [
    (2, 1990e-9, -1.0, "low_to_high", 3.0),
    (4, 2760e-9, 0.5, "low_to_medium", 1.5),
])
def test_dip_gives_its_depth(tmp_path, capsys, step, start, burst_db, name, depth):
    code, figures = run(tmp_path, capsys, bench(bursts=[(start, start + 30e-9, burst_db)]))
    assert code == 0
    assert figures[f"excursion_{name}_db"] == pytest.approx(depth, abs=0.02)
    assert figures["mode_step_gain_db"] == pytest.approx(depth, abs=0.02)
    for other in STEP_NAMES:
        if other != name:
            assert figures[f"excursion_{other}_db"] == pytest.approx(0.0, abs=0.02)


def test_settled_window_still_moving_fails(tmp_path, capsys):
    # The medium gain is still 0.3 dB high for the first 20 ns of its settled window.
    code, figures = run(tmp_path, capsys, bench(bursts=[(1410e-9, 1430e-9, 8.3)]))
    assert code == 1
    assert figures == {}


def test_overshoot_gives_its_height(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, bench(bursts=[(3320e-9, 3345e-9, 14.5)]))
    assert code == 0
    assert figures["excursion_medium_to_high_db"] == pytest.approx(2.5, abs=0.02)
    assert figures["mode_step_gain_db"] == pytest.approx(2.5, abs=0.02)


@pytest.mark.parametrize("high, medium, low, least", [(12.0, 8.0, 2.0, 4.0), (12.0, 6.0, 2.0, 4.0)])
def test_mode_order_takes_the_smaller_step(high, medium, low, least):
    figures = measure(bench(high, medium, low), F0, 100e-9, 4)
    assert figures["mode_order_db"] == pytest.approx(least, abs=0.03)


def test_intermediate_code_shows():
    figures = measure(bench(bursts=[(1600e-9, 1625e-9, 15.0)], en4_burst=(1600e-9, 1625e-9)), F0, 100e-9, 4)
    assert figures["step_peak_db"] == pytest.approx(7.0, abs=0.05)
    assert figures["en4_step_peak_v"] == pytest.approx(LOGIC)
    assert figures["excursion_medium_to_low_db"] == pytest.approx(7.0, abs=0.05)


def test_en4_of_the_next_high_mode_is_not_a_glitch():
    figures = measure(bench(), F0, 100e-9, 4)
    assert figures["en4_step_peak_v"] == pytest.approx(0.0, abs=1e-9)


# STEPS THAT FAIL
def without(*times):
    return tuple(edge for edge in SCHEDULE if edge[0] not in times)


@pytest.mark.parametrize("schedule", [
    without(2635e-9, 2665e-9),
    without(3160e-9),
    SCHEDULE[:3] + SCHEDULE[4:],
    SCHEDULE[:5] + ((2635e-9, 0b11), (2665e-9, 0b10)) + SCHEDULE[7:],
    SCHEDULE + ((3400e-9, 0b10),),
], ids=["missing", "missing_last", "out_of_order", "wrong_intermediate", "extra"])
def test_wrong_steps_fail(tmp_path, capsys, schedule):
    with pytest.raises(MeasureError):
        measure(bench(schedule=schedule), F0, 100e-9, 4)
    code, figures = run(tmp_path, capsys, bench(schedule=schedule))
    assert code == 1
    assert figures == {}


def test_mode_too_short_fails():
    with pytest.raises(MeasureError, match="less than the settled window"):
        measure(bench(), F0, 400e-9, 4)


def test_change_before_release_fails():
    schedule = ((250e-9, 0b10), (280e-9, 0b11)) + SCHEDULE
    with pytest.raises(MeasureError):
        measure(bench(schedule=schedule), F0, 100e-9, 4)


# WAVEFORM FAULTS
def test_crossing_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0])
    assert crossings(time, signal, 1.0, True) == pytest.approx([0.5])
    assert crossings(time, signal, 1.0, False) == pytest.approx([2.5])


def test_wake_needs_an_unsettled_start():
    stops = np.arange(1, 5) * 1e-9
    with pytest.raises(MeasureError):
        wake_time(stops - 1e-9, stops, np.array([12.0, 12.1, 11.9, 12.0]), 12.0)
    with pytest.raises(MeasureError):
        wake_time(stops - 1e-9, stops, np.array([0.0, 5.0, 11.0, 9.0]), 12.0)


def test_pd_that_never_falls_fails():
    plot = bench()
    plot["v(pd)"] = np.full(plot["time"].shape, LOGIC)
    with pytest.raises(MeasureError):
        measure(plot, F0, 100e-9, 4)


def test_nan_fails():
    plot = bench()
    plot["v(pd)"] = plot["v(pd)"].copy()
    plot["v(pd)"][10] = np.nan
    with pytest.raises(MeasureError):
        measure(plot, F0, 100e-9, 4)


def test_nan_in_a_mode_bit_fails():
    plot = bench()
    plot["v(mode1)"] = plot["v(mode1)"].copy()
    plot["v(mode1)"][1000] = np.nan
    with pytest.raises(MeasureError):
        measure(plot, F0, 100e-9, 4)


def test_missing_vector_fails(tmp_path):
    plot = bench()
    del plot["v(en4)"]
    with pytest.raises(RawError):
        measure(plot, F0, 100e-9, 4)
    names = list(plot)
    path = tmp_path / "wake.raw"
    write_raw(path, names, [plot[name] for name in names])
    assert main(["--raw", str(path)]) == 1
    assert main(["--raw", str(tmp_path / "absent.raw")]) == 1
