import numpy as np
import pytest

from modes_run import write_run
from pa import plots
from rawfile import write_raw

F0 = 1e9
STEP = 10e-9


def rotating_tone(path, gains, phases_deg):
    time = np.linspace(0, len(gains) * STEP, int(round(len(gains) * STEP * F0 * 40)) + 1)
    step = np.minimum((time // STEP).astype(int), len(gains) - 1)
    source = 0.1 * np.sin(2 * np.pi * F0 * time)
    output = np.asarray(gains)[step] * 0.1 * np.sin(2 * np.pi * F0 * time + np.radians(phases_deg)[step])
    columns = {
        "time": time, "v(srcp)": source / 2, "v(srcn)": -source / 2,
        "v(rfinp)": source / 4, "v(rfinn)": -source / 4,
        "v(rfoutp)": output / 2, "v(rfoutn)": -output / 2,
        "v(vddpa)": np.full_like(time, 3.3), "i(vvddpa)": np.full_like(time, -0.02),
        "v(vdd18)": np.full_like(time, 1.8), "i(vvdd18)": np.zeros_like(time),
    }
    write_raw(path, list(columns), list(columns.values()))


def curves(path):
    return plots.tone_curves(path, f0=F0, step=STEP, steps=4, window_periods=5)


def test_phase_and_gain_follow_the_output(tmp_path):
    rotating_tone(tmp_path / "t.raw", [4, 4, 2, 1], [10, 15, 30, -20])
    pout, gain, phase, _ = curves(tmp_path / "t.raw")
    assert phase == pytest.approx([0, 5, 20, -30], abs=0.2)
    assert gain[0] - gain[2] == pytest.approx(20 * np.log10(2), abs=0.01)
    assert pout[1] - pout[3] == pytest.approx(20 * np.log10(4), abs=0.01)


def test_phase_unwraps_past_half_a_turn(tmp_path):
    rotating_tone(tmp_path / "t.raw", [1, 1, 1, 1], [170, -170, -150, -120])
    assert curves(tmp_path / "t.raw")[2] == pytest.approx([0, 20, 40, 70], abs=0.2)


def test_missing_run_fails(tmp_path, capsys):
    assert plots.main(["--spec", str(tmp_path), "--source", "none", "--out", str(tmp_path), "wake"]) == 1
    assert plots.main(["--spec", str(tmp_path), "--source", "none", "--out", str(tmp_path), "nothing"]) == 1


def test_pae_modes_plot_from_a_synthetic_run(tmp_path):
    spec = write_run(tmp_path / "spec")
    assert plots.main(["--spec", str(spec), "--source", "a test run", "--out", str(tmp_path), "pae_modes"]) == 0
    image = (tmp_path / "pae_modes.png").read_bytes()
    assert image[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(image[16:20], "big") == 600 and int.from_bytes(image[20:24], "big") == 380


def test_pae_modes_plot_needs_every_mode(tmp_path):
    spec = write_run(tmp_path / "spec")
    (spec / "model_low" / "tt" / "pae_curve.csv").unlink()
    assert plots.main(["--spec", str(spec), "--source", "r", "--out", str(tmp_path), "pae_modes"]) == 1
    write_run(spec)
    log = spec / "model_med" / "tt" / "command.log"
    log.write_text(log.read_text().replace("psat_dbm = 16.3000", "psat_dbm = sixteen"))
    assert plots.main(["--spec", str(spec), "--source", "r", "--out", str(tmp_path), "pae_modes"]) == 1
    assert not (tmp_path / "pae_modes.png").exists()


def test_evm_split_adds_the_crossing():
    curve = np.array([[0.0, 1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 4.0, 6.0], [9.0, 9.0, 9.0, 9.0]])
    pout, efficiency, met, past = plots.evm_met(curve, 3.0)
    assert pout == pytest.approx([0.0, 1.0, 1.5, 2.0, 3.0])
    assert efficiency == pytest.approx([1.0, 2.0, 2.5, 3.0, 4.0])
    assert list(met) == [True, True, True, False, False]
    assert list(past) == [False, False, True, True, True]
