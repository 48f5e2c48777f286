import os

import numpy as np
import pytest

from pa import model_bench, ofdm
from pa.model import (Drive, Model, ModelError, OutOfReach, Spline, amplitude_of, bisect, drive_for_output,
                      read_sweep, signal_pae_pct, signal_powers, write_sweep)
from pa.raw import RawError, read_raw
from pa.rf import MeasureError
from rawfile import write_raw

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def flat_model(gain_db=10.0, phase_deg=0.0, noise_w_hz=0.0, supply_mw=None):
    drive = np.arange(-30.0, 21.0, 5.0)
    supply = None if supply_mw is None else np.full(drive.size, supply_mw)
    return Model(drive, np.full(drive.size, gain_db), np.full(drive.size, phase_deg), noise_w_hz, supply)


def mw(dbm):
    return 10 ** (dbm / 10)


# SPLINE
def test_spline_passes_through_points_and_keeps_a_line():
    x = np.array([-3.0, -1.0, 0.0, 2.5, 4.0])
    line = 2.0 * x + 1.0
    spline = Spline(x, line)
    assert np.allclose(spline(x), line)
    assert np.allclose(spline(np.array([-2.0, 1.0, 3.3])), [-3.0, 3.0, 7.6])
    bumpy = np.array([0.0, 1.0, -1.0, 2.0, 0.5])
    assert np.allclose(Spline(x, bumpy)(x), bumpy)


def test_spline_refuses_bad_points():
    with pytest.raises(ModelError):
        Spline([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(ModelError):
        Spline([0.0, 2.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(ModelError):
        Spline([0.0, 1.0, 2.0], [0.0, np.nan, 2.0])


# COMPRESSION
def test_known_compression_curve_gives_known_op1db():
    model = read_sweep(case("model_compression.csv"))
    ip1db, op1db, gain = model.compression()
    # 15 - 0.25 P reaches 14 dB at P = 4 dBm, so OP1dB is 18 dBm.
    assert ip1db == pytest.approx(4.0, abs=0.01)
    assert op1db == pytest.approx(18.0, abs=0.01)
    assert gain == pytest.approx(14.0, abs=1e-6)
    assert model.noise_w_hz == pytest.approx(1e-18)


def test_expansion_before_compression_is_kept():
    drive = np.arange(-20.0, 10.5, 2.0)
    gain = 15.0 + 0.6 * np.exp(-((drive + 1.0) / 5.0) ** 2) - 0.08 * np.maximum(drive + 1.0, 0.0) ** 2
    model = Model(drive, gain, np.zeros(drive.size))
    peak, _ = model.curves(np.array([-1.0]))
    assert peak[0] - model.small_signal_db == pytest.approx(0.6, abs=0.02)
    ip1db, _, _ = model.compression()
    assert ip1db > -1.0
    assert model.curves(np.array([ip1db]))[0][0] == pytest.approx(14.0, abs=1e-6)


def test_no_compression_within_the_sweep_fails():
    drive = np.arange(-20.0, 1.0, 2.0)
    with pytest.raises(ModelError):
        Model(drive, np.full(drive.size, 15.0), np.zeros(drive.size)).compression()


# ENVELOPE UNITS
def test_drive_in_dbm_picks_the_gain_of_that_drive():
    # A factor of 2 in power would read the 3 dBm point's gain at 0 dBm.
    drive = np.arange(-6.0, 7.0, 1.0)
    model = Model(drive, 20.0 - drive, np.zeros(drive.size))
    gain = model.complex_gain(np.array([amplitude_of(0.0), amplitude_of(3.0)]))
    assert 20 * np.log10(np.abs(gain)) == pytest.approx([20.0, 17.0], abs=1e-6)


def test_gain_and_phase_act_on_the_envelope_with_their_sign():
    model = flat_model(gain_db=10.0, phase_deg=30.0)
    envelope = amplitude_of(-10.0) * np.exp(1j * np.linspace(0, 2 * np.pi, 50))
    output = model.amplify(envelope, 1e9)
    assert np.mean(np.abs(output) ** 2) / np.mean(np.abs(envelope) ** 2) == pytest.approx(10.0)
    assert np.degrees(np.angle(output / envelope)) == pytest.approx(np.full(50, 30.0))


def test_output_amplitude_is_held_above_the_sweep():
    drive = np.arange(-10.0, 11.0, 2.0)
    model = Model(drive, np.full(drive.size, 10.0), np.full(drive.size, 5.0))
    output = model.amplify(amplitude_of(np.array([10.0, 13.0, 20.0])), 1e9)
    assert 10 * np.log10(np.abs(output) ** 2 / 1e-3) == pytest.approx([20.0, 20.0, 20.0])


def test_output_noise_has_its_density():
    model = flat_model(noise_w_hz=1e-15)
    output = model.amplify(np.zeros(200000), 1e9, np.random.default_rng(3))
    assert np.mean(np.abs(output) ** 2) == pytest.approx(1e-6, rel=0.02)
    with pytest.raises(ModelError):
        model.amplify(np.zeros(10), 1e9)


def test_drive_search_hits_the_output_power():
    signal = ofdm.he80_signal(symbols=4)
    model = read_sweep(case("model_compression.csv"))
    for target in (3.0, 12.0):
        _, envelope = drive_for_output(model, signal.envelope, target, signal.sample_rate)
        output = model.amplify(envelope, signal.sample_rate, np.random.default_rng(1))
        assert 10 * np.log10(np.mean(np.abs(output) ** 2) / 1e-3) == pytest.approx(target, abs=1e-3)
    with pytest.raises(ModelError):
        drive_for_output(model, signal.envelope, 40.0, signal.sample_rate)


def reference_scale(model, envelope, target_dbm):
    """The scale by 50 halvings of the whole range, on the noiseless output of amplify."""
    quiet = Model(model.drive_dbm, model.gain_db, model.phase_deg)
    unit = envelope / np.sqrt(np.mean(np.abs(envelope) ** 2))
    output_dbm = lambda scale: 10 * np.log10(np.mean(np.abs(quiet.amplify(unit * amplitude_of(scale), 1e9)) ** 2) / 1e-3)
    return bisect(lambda scale: output_dbm(scale) < target_dbm, -60.0, 40.0, 50)


@pytest.mark.parametrize("target", [-20.0, 3.0, 12.0, 20.0, 22.4])
def test_drive_search_agrees_with_halvings_in_few_steps(target):
    # The output is held at 22.5 dBm above the sweep, so 22.4 dBm mean output lies deep in
    # saturation, within 0.1 dB of the model's reach.
    signal = ofdm.he80_signal(symbols=4)
    model = read_sweep(case("model_compression.csv"))
    drive = Drive(model, signal.envelope)
    assert drive.reach_dbm == pytest.approx(22.5, abs=0.02)
    before = drive.evaluations
    scale = drive.scale_for(target)
    assert drive.evaluations - before <= 20
    assert scale == pytest.approx(reference_scale(model, signal.envelope, target), abs=1e-8)
    again = drive.evaluations
    assert drive.scale_for(target) == scale and drive.evaluations == again


def test_drive_search_refuses_a_power_out_of_reach():
    signal = ofdm.he80_signal(symbols=4)
    drive = Drive(read_sweep(case("model_compression.csv")), signal.envelope)
    for target in (22.6, -80.0):
        with pytest.raises(OutOfReach):
            drive.scale_for(target)
    with pytest.raises(ModelError):
        Drive(flat_model(), np.zeros(100))


# SIGNAL THROUGH THE MODEL
def test_linear_amplifier_gives_the_clean_signal_evm():
    signal = ofdm.he80_signal(symbols=6)
    clean = ofdm.evm_pct(signal, signal.envelope)
    _, envelope = drive_for_output(flat_model(12.0, -70.0), signal.envelope, 3.0, signal.sample_rate)
    output = flat_model(12.0, -70.0).amplify(envelope, signal.sample_rate)
    assert ofdm.evm_pct(signal, output) == pytest.approx(clean, abs=1e-6)


def test_compressing_amplifier_raises_evm():
    signal = ofdm.he80_signal(symbols=6)
    model = read_sweep(case("model_compression.csv"))
    _, low = drive_for_output(model, signal.envelope, 3.0, signal.sample_rate)
    _, high = drive_for_output(model, signal.envelope, 12.0, signal.sample_rate)
    rng = np.random.default_rng(1)
    evm_low = ofdm.evm_pct(signal, model.amplify(low, signal.sample_rate, rng))
    evm_high = ofdm.evm_pct(signal, model.amplify(high, signal.sample_rate, rng))
    assert evm_low < 0.5 < evm_high


def test_evm_is_left_unprinted_above_the_sweep(capsys):
    signal = ofdm.he80_signal(symbols=6)
    within = model_bench.signal_figures(flat_model(20.0), signal, np.random.default_rng(1))
    assert within["evm_above_sweep_pct"] == 0 and "evm_pct" in within
    drive = np.arange(-30.0, -9.0, 5.0)
    short = Model(drive, np.full(drive.size, 20.0), np.zeros(drive.size))
    above = model_bench.signal_figures(short, signal, np.random.default_rng(1))
    assert above["evm_above_sweep_pct"] > 0 and "evm_pct" not in above
    assert "EVM not measured" in capsys.readouterr().err


@pytest.mark.parametrize("start", [3.0, 25.0])
def test_power_at_the_evm_limit_from_either_side(start):
    # EVM of 1% at 10 dBm, rising 6 dB a 6 dB: 2.51% at 10 + 20 log10(2.51) = 18.0 dBm.
    evm = lambda dbm: 10 ** ((dbm - 10.0) / 20.0)
    found = model_bench.power_at_limit(evm, start, 2.51, halvings=20)
    assert found == pytest.approx(10.0 + 20 * np.log10(2.51), abs=1e-3)


def test_power_at_the_evm_limit_fails_where_it_is_never_crossed():
    with pytest.raises(MeasureError):
        model_bench.power_at_limit(lambda dbm: 1.0, 3.0, 2.51, steps=5)
    with pytest.raises(MeasureError):
        model_bench.power_at_limit(lambda dbm: 5.0, 3.0, 2.51, steps=5)


# SUPPLY AND PAE
def test_supply_curve_passes_its_points_and_holds_beyond_the_sweep():
    model = read_sweep(case("model_compression.csv"))
    assert 1e3 * model.supply_w(model.drive_dbm) == pytest.approx(model.supply_mw)
    assert 1e3 * model.supply_w(np.array([-30.0, -10.5, 10.5, 40.0])) == pytest.approx([60.0, 60.0, 100.0, 100.0])


@pytest.mark.parametrize("drive_dbm", [-6.0, 4.0, 5.3, -25.0, 14.0])
def test_constant_envelope_gives_the_cw_pae(drive_dbm):
    model = read_sweep(case("model_compression.csv"))
    phases = np.exp(1j * np.linspace(0.0, 6.0, 500))
    cw_gain = float(model.gain_at(drive_dbm))
    cw_supply_w = float(model.supply_w(drive_dbm))
    cw_pae = 100 * (1e-3 * mw(drive_dbm + cw_gain) - 1e-3 * mw(drive_dbm)) / cw_supply_w
    assert signal_pae_pct(model, amplitude_of(drive_dbm) * phases) == pytest.approx(cw_pae, rel=1e-12)


def test_constant_envelope_pae_at_a_swept_point():
    # At 4 dBm the file gives 14 dB and 60 + 4 * 4 = 76 mW.
    model = read_sweep(case("model_compression.csv"))
    pae = signal_pae_pct(model, np.full(10, amplitude_of(4.0), dtype=complex))
    assert pae == pytest.approx(100 * (mw(18.0) - mw(4.0)) / 76.0, rel=1e-9)


@pytest.mark.parametrize("order", ["low first", "high first", "interleaved"])
def test_two_level_envelope_gives_time_weighted_means(order):
    # Three quarters of the time at -6 dBm (15 dB, 60 mW), a quarter at 6 dBm (13.5 dB, 84 mW).
    model = read_sweep(case("model_compression.csv"))
    low, high = amplitude_of(-6.0), amplitude_of(6.0)
    samples = {"low first": [low] * 3 + [high], "high first": [high] + [low] * 3,
               "interleaved": [low, high, low, low]}[order]
    envelope = np.repeat(np.array(samples, dtype=complex), 50) * np.exp(0.3j)
    input_mw = (3 * mw(-6.0) + mw(6.0)) / 4
    output_mw = (3 * mw(9.0) + mw(19.5)) / 4
    supply_mw = (3 * 60.0 + 84.0) / 4
    input_w, output_w, supply_w = signal_powers(model, envelope)
    assert 1e3 * np.array([input_w, output_w, supply_w]) == pytest.approx([input_mw, output_mw, supply_mw], rel=1e-9)
    pae = signal_pae_pct(model, envelope)
    assert pae == pytest.approx(100 * (output_mw - input_mw) / supply_mw, rel=1e-9)

    # The mean of the two levels' own PAE is another number.
    each = [100 * (mw(9.0) - mw(-6.0)) / 60.0, 100 * (mw(19.5) - mw(6.0)) / 84.0]
    assert abs(pae - (3 * each[0] + each[1]) / 4) > 1.0


@pytest.mark.parametrize("name", ["model_no_supply.csv", "model_supply_garbled.csv", "model_supply_nan.csv",
                                  "model_supply_short_row.csv", "model_supply_negative.csv",
                                  "model_falling_drive.csv"])
def test_a_garbled_supply_sweep_fails_to_read(name):
    with pytest.raises(ModelError):
        read_sweep(case(name))


def test_pae_needs_a_whole_supply_curve_and_a_finite_envelope():
    drive = np.arange(-10.0, 0.0, 2.0)
    envelope = np.full(10, amplitude_of(-5.0), dtype=complex)
    with pytest.raises(ModelError):
        signal_pae_pct(Model(drive, np.full(5, 15.0), np.zeros(5)), envelope)
    with pytest.raises(ModelError):
        Model(drive, np.full(5, 15.0), np.zeros(5), supply_mw=[60.0, 61.0, np.nan, 63.0, 64.0])
    with pytest.raises(ModelError):
        Model(drive, np.full(5, 15.0), np.zeros(5), supply_mw=[60.0, 61.0, 62.0, 63.0])
    with pytest.raises(ModelError):
        Model(drive[::-1], np.full(5, 15.0), np.zeros(5), supply_mw=np.full(5, 60.0))
    model = Model(drive, np.full(5, 15.0), np.zeros(5), supply_mw=np.full(5, 60.0))
    with pytest.raises(ModelError):
        signal_pae_pct(model, np.append(envelope, np.nan))
    with pytest.raises(ModelError):
        write_sweep(os.devnull, Model(drive, np.full(5, 15.0), np.zeros(5)), "tests/test_model.py")


def test_a_power_out_of_reach_counts_as_past_the_limit():
    # EVM of 1% up to the reach at 12.3 dBm, beyond which no output exists.
    value = lambda dbm: np.inf if dbm > 12.3 else 1.0
    assert model_bench.power_at_limit(value, 3.0, 2.51, halvings=20) == pytest.approx(12.3, abs=1e-4)
    assert model_bench.power_at_limit(value, 15.0, 2.51, halvings=20) == pytest.approx(12.3, abs=1e-4)


def test_a_mode_that_never_reaches_3_dbm_still_gives_its_other_figures(capsys):
    # 10 dB of loss and an output held at -10 dBm: no mean output of 3 dBm, and no mask at 12 dBm.
    signal = ofdm.he80_signal(symbols=6)
    drive = np.arange(-30.0, 1.0, 5.0)
    weak = Model(drive, np.full(drive.size, -10.0), np.zeros(drive.size), 0.0, np.linspace(20.0, 40.0, drive.size))
    figures = model_bench.signal_figures(weak, signal, np.random.default_rng(1))
    err = capsys.readouterr().err
    assert "evm_pct" not in figures and "EVM not measured" in err
    assert "mask_margin_db" not in figures and "mask and ACPR not measured" in err
    assert -20.0 < figures["evm_limited_pout_dbm"] < -10.0
    assert figures["mask_limited_pout_dbm"] < -10.0
    found = model_bench.efficiency_figures(Drive(weak, signal.envelope), figures)
    assert set(found) == {"pae_evm_limit_pct", "supply_evm_limit_mw", "pae_mask_limit_pct", "supply_mask_limit_mw"}
    assert found["pae_evm_limit_pct"] < 0
    assert 20.0 < found["supply_evm_limit_mw"] < 40.0


def test_mask_limited_power_lies_where_the_margin_crosses_zero():
    signal = ofdm.he80_signal(symbols=6)
    model = read_sweep(case("model_compression.csv"))
    figures = model_bench.signal_figures(model, signal, np.random.default_rng(1))
    limit = figures["mask_limited_pout_dbm"]
    assert figures["mask_margin_db"] > 0 and limit > model_bench.MASK_DBM
    drive = Drive(model, signal.envelope)
    margins = []
    for dbm in (limit - 0.01, limit + 0.01):
        output = model.amplify(drive.at(drive.scale_for(dbm)), signal.sample_rate,
                               np.random.default_rng(model_bench.NOISE_SEED))
        margins.append(ofdm.mask_margin_db(*ofdm.spectrum(output, signal.sample_rate))[0])
    assert margins[0] > 0 > margins[1]


def test_efficiency_figures_leave_out_a_missing_limit(capsys):
    signal = ofdm.he80_signal(symbols=4)
    drive = Drive(flat_model(10.0, supply_mw=100.0), signal.envelope)
    found = model_bench.efficiency_figures(drive, {"evm_limited_pout_dbm": 10.0})
    # 10 dBm out and 0 dBm in from a flat 100 mW: (10 - 1) / 100.
    assert found == pytest.approx({"pae_evm_limit_pct": 9.0, "supply_evm_limit_mw": 100.0})
    assert "PAE at the mask limit not measured" in capsys.readouterr().err


def test_pae_curve_steps_every_dbm_up_to_the_reach(tmp_path):
    signal = ofdm.he80_signal(symbols=4)
    model = read_sweep(case("model_compression.csv"))
    drive = Drive(model, signal.envelope)
    count = model_bench.pae_curve(model, signal, drive, tmp_path / "pae_curve.csv")
    lines = open(tmp_path / "pae_curve.csv").read().splitlines()
    assert lines[0] == "# written by pa/model_bench.py"
    assert lines[1] == "pout_dbm,pae_pct,evm_pct,supply_mw"
    rows = np.array([[float(cell) for cell in line.split(",")] for line in lines[2:]])
    # The output is held at 22.5 dBm above the sweep, and the mean stays under it.
    assert count == rows.shape[0] == 43
    assert rows[:, 0] == pytest.approx(np.arange(-20.0, 23.0))
    for pout, pae, evm, supply in rows[[0, 20, 42]]:
        input_w, output_w, supply_w = drive.powers(drive.scale_for(pout))
        assert 10 * np.log10(output_w / 1e-3) == pytest.approx(pout, abs=1e-6)
        assert pae == pytest.approx(100 * (output_w - input_w) / supply_w, abs=1e-4)
        assert supply == pytest.approx(1e3 * supply_w, abs=1e-4)
    # PAE rises to 21 dBm and falls at 22 dBm, where the drive grows for little more output.
    assert np.all(np.diff(rows[:42, 1]) > 0) and rows[42, 1] < rows[41, 1]
    assert np.all(np.diff(rows[:, 3]) >= 0)
    assert rows[0, 2] < 0.5 < rows[-1, 2]


def test_pae_curve_fails_when_the_model_reaches_nothing(tmp_path):
    signal = ofdm.he80_signal(symbols=4)
    model = flat_model(-40.0, supply_mw=10.0)
    with pytest.raises(MeasureError):
        model_bench.pae_curve(model, signal, Drive(model, signal.envelope), tmp_path / "pae_curve.csv")


def test_pae_order_is_this_mode_over_the_next(capsys):
    signal = ofdm.he80_signal(symbols=4)
    upper = flat_model(16.0, supply_mw=200.0)
    figures = {"evm_limited_pout_dbm": 10.0, "pae_evm_limit_pct": 12.0}
    found = model_bench.next_mode_figures(upper, "high", signal, figures)
    # 10 dBm out, -6 dBm in, 200 mW.
    next_pae = 100 * (10.0 - mw(-6.0)) / 200.0
    assert found["next_mode_pae_pct"] == pytest.approx(next_pae)
    assert found["pae_order"] == pytest.approx(12.0 / next_pae)
    assert model_bench.next_mode_figures(upper, "high", signal, {"pae_evm_limit_pct": 12.0}) == {}
    assert "no evm_limited_pout_dbm" in capsys.readouterr().err
    far = model_bench.next_mode_figures(upper, "high", signal, {"evm_limited_pout_dbm": 40.0, "pae_evm_limit_pct": 12.0})
    assert far == {} and "outside the model's reach" in capsys.readouterr().err


# SWEEP FILES
def test_sweep_file_round_trip(tmp_path):
    model = read_sweep(case("model_compression.csv"))
    write_sweep(tmp_path / "sweep.csv", model, "tests/test_model.py")
    again = read_sweep(tmp_path / "sweep.csv")
    assert np.allclose(again.drive_dbm, model.drive_dbm)
    assert np.allclose(again.gain_db, model.gain_db)
    assert np.allclose(again.phase_deg, model.phase_deg)
    assert again.noise_w_hz == pytest.approx(model.noise_w_hz)
    assert np.allclose(again.supply_mw, model.supply_mw)
    assert open(tmp_path / "sweep.csv").read().splitlines()[2] == "drive_dbm,gain_db,phase_deg,supply_mw"


@pytest.mark.parametrize("name", ["model_garbled.csv", "model_short.csv", "model_no_noise.csv",
                                  "model_columns.csv", "model_missing.csv"])
def test_missing_or_garbled_sweep_fails(name):
    with pytest.raises(ModelError):
        read_sweep(case(name))


def test_model_refuses_bad_sweeps():
    drive = np.arange(-10.0, 0.0, 2.0)
    with pytest.raises(ModelError):
        Model(drive[::-1], np.full(5, 15.0), np.zeros(5))
    with pytest.raises(ModelError):
        Model(drive, np.full(4, 15.0), np.zeros(5))
    with pytest.raises(ModelError):
        Model(drive, np.full(5, 15.0), np.zeros(5), noise_w_hz=-1.0)


# BENCH MEASUREMENTS
def stepped_raw(path, drive_dbm, gain_db, phase_deg, periods=20, points_per_period=16, vddpa_ma=None):
    f0 = model_bench.F0
    steps = len(drive_dbm)
    time_s = np.arange(steps * periods * points_per_period + 1) / (points_per_period * f0)
    # The sample on a step's edge still belongs to the step before, as in ngspice's PWL.
    step = np.clip(np.ceil(np.round(time_s * f0 / periods, 9)).astype(int) - 1, 0, steps - 1)
    source = model_bench.source_amplitude(np.asarray(drive_dbm))[step]
    gain = 10 ** (np.asarray(gain_db) / 20)[step] / 2
    shift = np.radians(np.asarray(phase_deg))[step]
    carrier = 2 * np.pi * f0 * time_s
    columns = {
        "time": time_s,
        "v(srcp)": 0.5 * source * np.sin(carrier), "v(srcn)": -0.5 * source * np.sin(carrier),
        "v(rfoutp)": 0.5 * gain * source * np.sin(carrier + shift),
        "v(rfoutn)": -0.5 * gain * source * np.sin(carrier + shift),
    }
    if vddpa_ma is not None:
        # Each step draws its own current with a ripple at twice the carrier, and VDD18 1 mA.
        drawn = 1e-3 * np.asarray(vddpa_ma)[step] * (1 + 0.3 * np.cos(2 * carrier))
        columns.update({"v(vddpa)": np.full(time_s.size, 3.3), "v(vdd18)": np.full(time_s.size, 1.8),
                        "i(vvddpa)": -drawn, "i(vvdd18)": np.full(time_s.size, -1e-3)})
    write_raw(path, list(columns), list(columns.values()))
    return np.arange(1, steps + 1) * periods / f0


def test_swept_points_read_known_drive_gain_and_phase(tmp_path):
    drive = [-20.0, -10.0, 0.0]
    stops = stepped_raw(tmp_path / "s.raw", drive, [14.0, 14.5, 13.0], [100.0, 105.0, 98.0])
    measured, gain = model_bench.swept_points(read_raw(tmp_path / "s.raw")[0], stops)
    assert measured == pytest.approx(drive, abs=1e-6)
    assert 20 * np.log10(np.abs(gain)) == pytest.approx([14.0, 14.5, 13.0], abs=1e-6)
    assert np.degrees(np.angle(gain)) == pytest.approx([100.0, 105.0, 98.0], abs=1e-6)


def test_swept_points_refuse_a_short_or_partial_run(tmp_path):
    stops = stepped_raw(tmp_path / "s.raw", [-20.0, -10.0], [14.0, 14.0], [0.0, 0.0])
    plot = read_raw(tmp_path / "s.raw")[0]
    with pytest.raises(MeasureError):
        model_bench.swept_points(plot, np.append(stops, stops[-1] + 20 / model_bench.F0))
    del plot["v(rfoutn)"]
    with pytest.raises(RawError):
        model_bench.swept_points(plot, stops)


def test_supply_power_is_the_mean_of_each_window(tmp_path):
    stops = stepped_raw(tmp_path / "s.raw", [-20.0, -10.0, 0.0], [14.0] * 3, [0.0] * 3, vddpa_ma=[15.0, 22.0, 40.0])
    supply = model_bench.supply_power(read_raw(tmp_path / "s.raw")[0], stops)
    assert 1e3 * supply == pytest.approx(3.3 * np.array([15.0, 22.0, 40.0]) + 1.8, rel=1e-9)


def test_supply_power_refuses_a_short_run_or_a_missing_supply(tmp_path):
    stops = stepped_raw(tmp_path / "s.raw", [-20.0, -10.0], [14.0] * 2, [0.0] * 2, vddpa_ma=[15.0, 22.0])
    plot = read_raw(tmp_path / "s.raw")[0]
    with pytest.raises(MeasureError):
        model_bench.supply_power(plot, np.append(stops, stops[-1] + 20 / model_bench.F0))
    del plot["i(vvdd18)"]
    with pytest.raises(RawError):
        model_bench.supply_power(plot, stops)
    stepped_raw(tmp_path / "n.raw", [-20.0, -10.0], [14.0] * 2, [0.0] * 2)
    with pytest.raises(RawError):
        model_bench.supply_power(read_raw(tmp_path / "n.raw")[0], stops)


def test_supply_power_must_be_drawn(tmp_path):
    stops = stepped_raw(tmp_path / "s.raw", [-20.0, -10.0], [14.0] * 2, [0.0] * 2, vddpa_ma=[15.0, -22.0])
    with pytest.raises(MeasureError):
        model_bench.supply_power(read_raw(tmp_path / "s.raw")[0], stops)


@pytest.mark.parametrize("mode, enables", [("high", "on on on"), ("medium", "on on off"), ("low", "on off off")])
def test_each_mode_sets_its_enables(mode, enables):
    paths = {"header": "h", "netlist": "n", "root": "/r"}
    text, _ = model_bench.stepped_deck("t", [-20.0, 0.0], [20, 20], paths, "t.raw", mode)
    assert f"xdut rfinp rfinn rfoutp rfoutn on on {enables} vdd18 vddpa 0 pa_top" in text
    assert f"* LOGIC, {mode.upper()} MODE FROM T=0" in text
    assert ("xbufl low_src 0 0 vdd18 vdd18 off sky130_fd_sc_hd__buf_2" in text) == (mode != "high")
    assert "i(vvddpa) i(vvdd18)" in text
    noise = model_bench.noise_deck(paths, "n.raw", mode)
    assert f"on on {enables} vdd18" in noise


def test_stepped_deck_steps_at_whole_periods():
    text, edges = model_bench.stepped_deck("t", [-20.0, 0.0], [20, 100],
                                           {"header": "h", "netlist": "n", "root": "/r"}, "t.raw")
    assert edges == pytest.approx([0.0, 20 / 2.45e9, 120 / 2.45e9])
    assert ".include /r/ip/pa_top.spice" in text
    assert f"{model_bench.source_amplitude(0.0):.6g}" == "0.894427"


def noise_raw(path, contributions):
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"] + list(contributions)
    values = [2.45e9, 1e-9, 1e-9] + list(contributions.values())
    write_raw(path, names, [np.array([value]) for value in values], plotname="Noise Spectral Density Curves")


def test_output_noise_sums_devices_and_names_the_left_out(tmp_path):
    noise_raw(tmp_path / "n.raw", {
        "onoise.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8": 3e-9,
        "onoise.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8.id": 2.9e-9,
        "onoise_r.xdut.xin.rsp": 4e-9,
        "onoise_r.xdut.xin.rsp_thermal": 4e-9,
        "onoise_rsp": 1e-9,
        "onoise_rlp": 7e-9,
        "onoise.m.xdut.xcore.x9.msky130_fd_pr__nfet_g5v0d10v5": np.nan,
    })
    density, counted, skipped = model_bench.output_noise(read_raw(tmp_path / "n.raw")[0])
    assert counted == 3
    assert density == pytest.approx((9e-18 + 16e-18 + 1e-18) / 100.0)
    assert skipped == ["onoise.m.xdut.xcore.x9.msky130_fd_pr__nfet_g5v0d10v5"]


def test_output_noise_without_contributions_fails(tmp_path):
    noise_raw(tmp_path / "n.raw", {"onoise_rlp": 7e-9})
    with pytest.raises(MeasureError):
        model_bench.output_noise(read_raw(tmp_path / "n.raw")[0])


# WORST VALUES
def sweep_and_held(swept_offsets, held_offsets):
    model = read_sweep(case("model_compression.csv"))
    drive = np.array([-9.5, -5.5, -1.5, 2.5, 6.5, 9.5, 4.0, 4.0])
    gain_db, phase_deg = model.curves(drive)
    gain_db = gain_db + np.concatenate([swept_offsets, held_offsets])
    return model, drive, gain_db, phase_deg


@pytest.mark.parametrize("order", [1, -1])
def test_deviations_pick_the_worst_point_and_window_in_either_order(order):
    swept = np.array([0.01, -0.05, 0.02, 0.0, 0.03, -0.15])[::order]
    held = np.array([0.1, -0.3])[::order]
    model, drive, gain_db, phase_deg = sweep_and_held(swept, held)
    phase_deg = phase_deg + np.concatenate([np.array([0.0, 0.5, 1.2, 0.0, -0.2, 0.0])[::order], [0.0, 0.0]])
    figures = model_bench.deviations(model, drive, gain_db, phase_deg, 6)
    assert figures["point_gain_dev_db"] == pytest.approx(0.15)
    assert figures["point_gain_dev_at_dbm"] == pytest.approx(9.5 if order == 1 else -9.5)
    assert figures["point_phase_dev_deg"] == pytest.approx(1.2)
    assert figures["gcomp_err_db"] == pytest.approx(0.3)
    assert figures["held_drift_db"] == pytest.approx(0.4)


def test_deviations_pick_the_worst_supply_point():
    model, drive, gain_db, phase_deg = sweep_and_held(np.zeros(6), np.zeros(2))
    supply_w = model.supply_w(drive) / (1 + np.array([0.001, -0.004, 0.002, 0.0, 0.003, 0.001, 0.05, 0.05]))
    figures = model_bench.deviations(model, drive, gain_db, phase_deg, 6, supply_w)
    assert figures["point_supply_dev_pct"] == pytest.approx(0.4, abs=1e-9)
    assert figures["point_supply_dev_at_dbm"] == pytest.approx(-5.5)
    assert "point_supply_dev_pct" not in model_bench.deviations(model, drive, gain_db, phase_deg, 6)


def test_deviations_read_the_transistor_op1db_from_the_sweep():
    model, drive, gain_db, phase_deg = sweep_and_held(np.zeros(6), np.zeros(2))
    figures = model_bench.deviations(model, drive, gain_db, phase_deg, 6)
    # 14 dB lies between the 2.5 and 6.5 dBm points of the 15 - 0.25 P line.
    assert figures["transistor_op1db_dbm"] == pytest.approx(18.0, abs=0.01)
    with pytest.raises(MeasureError):
        model_bench.deviations(model, drive[:6], gain_db[:6], phase_deg[:6], 6)


def test_a_check_sweep_that_never_compresses_leaves_only_the_op1db_out(capsys):
    model, drive, gain_db, phase_deg = sweep_and_held(np.zeros(6), np.zeros(2))
    flat = model.small_signal_db + np.array([0.0, 0.1, 0.2, -0.3, -0.6, -0.9, 0.0, 0.1])
    figures = model_bench.deviations(model, drive, flat, phase_deg, 6)
    assert "transistor_op1db_dbm" not in figures
    assert "never falls 1.0 dB" in capsys.readouterr().err
    with pytest.raises(MeasureError):
        model_bench.deviations(model, drive[::-1], gain_db[::-1] - 5.0, phase_deg[::-1], 6)
    assert figures["point_gain_dev_db"] > 0 and figures["gcomp_err_db"] > 0
