import numpy as np
import pytest

from pa import sparam
from pa.raw import RawError, read_raw
from pa.rf import (MeasureError, compression_point, fundamental, interpolate_at, mu_factors, pae,
                   worst)
from rawfile import write_raw


def test_fundamental_amplitude_and_phase():
    f0 = 2.45e9
    time = np.sort(np.random.default_rng(7).uniform(0, 10 / f0, 4000))
    signal = 0.3 + 1.5 * np.cos(2 * np.pi * f0 * time - 0.4) + 0.2 * np.cos(2 * np.pi * 2 * f0 * time)
    value = fundamental(time, signal, f0, 2 / f0, 9.5 / f0)
    assert abs(value) == pytest.approx(1.5, rel=1e-3)
    assert np.angle(value) == pytest.approx(-0.4, abs=1e-2)
    assert abs(fundamental(time, signal, 2 * f0, 2 / f0, 9.5 / f0)) == pytest.approx(0.2, rel=1e-2)


def ngspice_steps(f0, stop, step=25e-12, seed=11):
    """Time points as a transient with a 25 ps largest step lays them: mostly full steps, some cut."""
    rng = np.random.default_rng(seed)
    times = [0.0]
    while times[-1] < stop:
        times.append(times[-1] + (step if rng.uniform() > 0.2 else rng.uniform(0.2, 1.0) * step))
    return np.array(times)


@pytest.mark.parametrize("phase", [0.0, 1.1, -2.5])
def test_fundamental_of_a_carrier_sampled_as_ngspice_samples_it(phase):
    f0 = 2.45e9
    time = ngspice_steps(f0, 12 / f0)
    signal = (0.8 + 0.5 * np.cos(2 * np.pi * f0 * time + phase)
              + 0.12 * np.cos(2 * np.pi * 2 * f0 * time + 0.3) + 0.05 * np.cos(2 * np.pi * 3 * f0 * time))
    value = fundamental(time, signal, f0, 5 / f0, 10 / f0)
    assert 20 * np.log10(abs(value) / 0.5) == pytest.approx(0.0, abs=0.01)
    assert np.angle(value * np.exp(-1j * phase), deg=True) == pytest.approx(0.0, abs=0.1)


def test_fundamental_sees_a_halved_or_inverted_carrier():
    f0 = 2.45e9
    time = ngspice_steps(f0, 8 / f0)
    whole = fundamental(time, np.sin(2 * np.pi * f0 * time), f0, 2 / f0, 7 / f0)
    half = fundamental(time, 0.5 * np.sin(2 * np.pi * f0 * time), f0, 2 / f0, 7 / f0)
    inverted = fundamental(time, -np.sin(2 * np.pi * f0 * time), f0, 2 / f0, 7 / f0)
    assert abs(half) / abs(whole) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(inverted / whole, deg=True) == pytest.approx(180.0, abs=0.1) or \
        np.angle(inverted / whole, deg=True) == pytest.approx(-180.0, abs=0.1)


def test_fundamental_refuses_garbled_or_sparse_samples():
    f0 = 2.45e9
    time = ngspice_steps(f0, 8 / f0)
    signal = np.sin(2 * np.pi * f0 * time)
    signal[40] = np.nan
    with pytest.raises(MeasureError):
        fundamental(time, signal, f0, 2 / f0, 7 / f0)
    sparse = np.linspace(0, 8 / f0, 17)
    with pytest.raises(MeasureError):
        fundamental(sparse, np.sin(2 * np.pi * f0 * sparse), f0, 2 / f0, 7 / f0)


def test_fundamental_on_uneven_time_points():
    f0 = 2.45e9
    time_s = np.sort(np.random.default_rng(5).uniform(0, 12 / f0, 3000))
    signal = (0.2 + 1.3 * np.cos(2 * np.pi * f0 * time_s + 0.7)
              + 0.4 * np.cos(2 * np.pi * 3 * f0 * time_s))
    value = fundamental(time_s, signal, f0, 1 / f0, 11 / f0)
    assert abs(value) == pytest.approx(1.3, rel=1e-9)
    # The phase is taken from the window's start, one whole period in.
    assert np.angle(value) == pytest.approx(0.7, abs=1e-9)
    with pytest.raises(MeasureError):
        fundamental(time_s, signal, f0, 5 / f0, 13 / f0)
    with pytest.raises(MeasureError):
        fundamental(time_s, np.where(time_s > 6 / f0, np.nan, signal), f0, 1 / f0, 11 / f0)


@pytest.mark.parametrize("levels", [(0.2, 1.0, 0.5), (1.0, 0.2, 0.5)])
def test_fundamental_reads_each_step_of_a_stepped_drive(levels):
    # The model bench steps its drive 1 ps after a whole period and reads the window that ends
    # on that edge, so the next step's first points must not count.
    f0 = 2.45e9
    edges = np.arange(1, len(levels) + 1) * 20 / f0
    time = np.unique(np.concatenate([ngspice_steps(f0, edges[-1] + 0.25 / f0), edges, edges + 1e-12]))
    step = np.searchsorted(edges, time - 0.5e-12)
    amplitude = np.asarray(levels)[np.minimum(step, len(levels) - 1)]
    carrier = 2 * np.pi * f0 * time
    signal = amplitude * np.sin(carrier) + 0.2 * amplitude ** 2 * np.cos(2 * carrier)
    for edge, level in zip(edges, levels):
        value = fundamental(time, signal, f0, edge - 10 / f0, edge)
        assert 20 * np.log10(abs(value) / level) == pytest.approx(0.0, abs=0.01)
        assert np.angle(value, deg=True) == pytest.approx(-90.0, abs=0.1)


def test_fundamental_refuses_short_window():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        fundamental(time, np.sin(time), 2.45e9, 0, 0.2e-9)
    with pytest.raises(MeasureError):
        fundamental(time, np.sin(time), 2.45e9, 0.5e-9, 2e-9)


def test_compression_point_on_known_curve():
    pin = np.arange(-10.0, 11.0, 1.0)
    gain = np.where(pin < 0, 16.0, 16.0 - 0.25 * pin)
    at_pout, at_pin, at_gain, _ = compression_point(pin, pin + gain)
    assert at_pin == pytest.approx(4.0)
    assert at_gain == pytest.approx(15.0)
    assert at_pout == pytest.approx(19.0)


def test_compression_point_needs_compression_and_rising_drive():
    pin = np.arange(0.0, 5.0)
    with pytest.raises(MeasureError):
        compression_point(pin, pin + 10)
    with pytest.raises(MeasureError):
        compression_point(pin[::-1], pin + 10)


def test_pae_sign_and_scale():
    assert pae(0.030, 0.002, 0.100) == pytest.approx(28.0)
    assert pae(0.002, 0.030, 0.100) == pytest.approx(-28.0)
    with pytest.raises(MeasureError):
        pae(0.03, 0.0, -0.1)


def test_interpolate_at():
    assert interpolate_at([0, 2, 4], [10, 20, 40], 3) == pytest.approx(30)
    with pytest.raises(MeasureError):
        interpolate_at([0, 2, 4], [10, 20, 40], 5)


def test_mu_of_matched_unilateral_and_of_reflection_gain():
    mu_load, mu_source = mu_factors([0.2], [0.0], [3.0], [0.5])
    assert mu_load[0] == pytest.approx(2.0)
    assert mu_source[0] == pytest.approx(5.0)
    mu_load, _ = mu_factors([1.2], [0.0], [2.0], [0.0])
    assert mu_load[0] < 1


def test_worst_picks_least_in_both_orders():
    assert worst([1.3, 0.9]) == (1, 0.9)
    assert worst([0.9, 1.3]) == (0, 0.9)
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, np.nan])


def test_raw_round_trip_and_garbled(tmp_path):
    path = tmp_path / "a.raw"
    time = np.linspace(0, 1, 5)
    write_raw(path, ["time", "v(out)", "i(vvdd)"], [time, 2 * time, -time])
    plot = read_raw(path)[0]
    assert np.allclose(plot.vector("v(out)"), 2 * time)
    assert np.allclose(plot.vector("vvdd#branch"), -time)
    with pytest.raises(RawError):
        plot.vector("v(missing)")
    data = path.read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-8])
    with pytest.raises(RawError):
        read_raw(tmp_path / "cut.raw")
    (tmp_path / "text.raw").write_bytes(b"not a raw file\n")
    with pytest.raises(RawError):
        read_raw(tmp_path / "text.raw")
    with pytest.raises(RawError):
        read_raw(tmp_path / "absent.raw")


def sparam_raw(path, first, second):
    """Four-port file whose pairs (1, 2) and (3, 4) are unilateral with the given S11 and S22."""
    frequency = np.array([1e9, 2e9, 3e9])
    columns = {"frequency": frequency}
    for (a, b), (s11, s22) in (((1, 2), first), ((3, 4), second)):
        columns[f"s_{a}_{a}"] = np.array([0.1, s11, 0.1], dtype=complex)
        columns[f"s_{a}_{b}"] = np.zeros(3, dtype=complex)
        columns[f"s_{b}_{a}"] = np.full(3, 3.0, dtype=complex)
        columns[f"s_{b}_{b}"] = np.array([0.1, s22, 0.1], dtype=complex)
    write_raw(path, list(columns), list(columns.values()), plotname="SP Analysis",
              complex_data=True)


@pytest.mark.parametrize("swap", [False, True])
def test_least_mu_over_port_pairs_in_both_orders(tmp_path, capsys, swap):
    # Unilateral, so mu is 1/|S22| and mu' is 1/|S11|: 2.0 for the first pair, 1.667 for the second.
    pairs = [(0.2, 0.5), (0.6, 0.5)]
    if swap:
        pairs.reverse()
    sparam_raw(tmp_path / "s.raw", *pairs)
    assert sparam.main(["--pairs", "1,2 3,4", str(tmp_path / "s.raw")]) == 0
    out = capsys.readouterr().out
    assert "mu_min = 1.66667" in out
    assert ("from port 1" if swap else "from port 3") in out
    assert "at 2.0000 GHz" in out


def test_least_mu_picks_worst_file_and_refuses_bad_input(tmp_path):
    sparam_raw(tmp_path / "a.raw", (0.2, 0.5), (0.2, 0.5))
    sparam_raw(tmp_path / "b.raw", (0.6, 0.5), (0.2, 0.5))
    for order in ([tmp_path / "a.raw", tmp_path / "b.raw"], [tmp_path / "b.raw", tmp_path / "a.raw"]):
        value, path, port, _ = sparam.least_mu(order, 10e6, 20e9, [(1, 2), (3, 4)])
        assert value == pytest.approx(1 / 0.6) and str(path).endswith("b.raw") and port == 1
    with pytest.raises(RawError):
        sparam.least_mu([tmp_path / "a.raw"], 10e6, 20e9, [(1, 5)])
    with pytest.raises(MeasureError):
        sparam.least_mu([tmp_path / "a.raw"], 30e9, 40e9, [(1, 2)])
    for text in ("", "1", "1,1", "a,b", "1,2,3"):
        with pytest.raises(MeasureError):
            sparam.parse_pairs(text)
    assert sparam.main(["--pairs", "1,2", str(tmp_path / "absent.raw")]) != 0
