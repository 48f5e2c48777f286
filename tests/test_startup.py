import numpy as np
import pytest

from pa import startup
from pa.rf import MeasureError
from rawfile import printed_figures, write_raw

TIME = np.linspace(0, 2e-6, 20001)
IREF = 30e-6
IREPLICA = 300e-6
VCAS = 1.5


def step(at, high=1.8):
    return np.where(TIME >= at, high, 0.0)


def settling(at, final, tau):
    rise = final * (1 - np.exp(-np.clip(TIME - at, 0, None) / tau))
    return np.where(TIME >= at, rise, 0.0)


def startup_raw(path, tau_ref=20e-9, tau_ref_slow=40e-9, tau_cas=10e-9, tau_cas_slow=5e-9,
                dip=0.03, tau_dip=20e-9, drop=None, bias_en=None, tau_rep=30e-9, tau_rep_slow=25e-9, step_up=0.0,
                early=0.0, early_slow=0.0):
    # early and early_slow are the part of vcas that comes up with bias_en instead of cas_en.
    bias, cas, cells = 0.2e-6, 0.5e-6, 0.65e-6
    bias_slow, cas_slow = 1.0e-6, 1.3e-6
    vcas = settling(bias, early, tau_cas) + settling(cas, VCAS - early, tau_cas)
    vcas = vcas - np.where(TIME >= cells, dip * np.exp(-np.clip(TIME - cells, 0, None) / tau_dip), 0)
    columns = {
        "time": TIME,
        "v(bias_en)": step(bias) if bias_en is None else bias_en,
        "v(cas_en)": step(cas),
        "v(cell_en)": step(cells),
        "v(vcas)": vcas,
        "i(iref)": settling(bias, IREF, tau_ref),
        "i(ireplica)": settling(bias, IREPLICA, tau_rep) + settling(cells, step_up * IREPLICA, 5e-9),
        "v(bias_en_slow)": step(bias_slow),
        "v(cas_en_slow)": step(cas_slow),
        "v(vcas_slow)": settling(bias_slow, early_slow, tau_cas_slow) + settling(cas_slow, VCAS - early_slow, tau_cas_slow),
        "i(iref_slow)": settling(bias_slow, IREF, tau_ref_slow),
        "i(ireplica_slow)": settling(bias_slow, IREPLICA, tau_rep_slow),
    }
    if drop:
        columns.pop(drop)
    write_raw(path, list(columns), list(columns.values()))


def figures_of(path, capsys):
    code = startup.main(["--raw", str(path)])
    return code, printed_figures(capsys.readouterr().out)


def test_known_settling(tmp_path, capsys):
    # First order: 2% after tau ln 50, 1% after tau ln 100, a 30 mV dip back within 15 mV after tau ln 2.
    startup_raw(tmp_path / "a.raw")
    code, figures = figures_of(tmp_path / "a.raw", capsys)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(40 * np.log(50), abs=0.3)
    assert figures["vcas_settle_ns"] == pytest.approx(10 * np.log(100), abs=0.3)
    assert figures["vcas_droop_mv"] == pytest.approx(30, abs=0.2)
    assert figures["vcas_recover_ns"] == pytest.approx(20 * np.log(2), abs=0.3)
    assert figures["iref_ua"] == pytest.approx(30, rel=1e-3)
    assert figures["iref_replica_ua"] == pytest.approx(300, rel=1e-3)
    assert figures["iref_replica_slow_ua"] == pytest.approx(300, rel=1e-3)
    assert figures["vcas_cas_low_v"] == pytest.approx(0, abs=1e-9)
    assert figures["vcas_cas_step_v"] == pytest.approx(VCAS, rel=1e-3)


def test_vcas_up_with_bias_en_either_case(tmp_path, capsys):
    # The case whose vcas comes up further with bias_en sets both figures, in either order.
    for early, early_slow in ((1.4, 0.2), (0.2, 1.4)):
        startup_raw(tmp_path / "a.raw", early=early, early_slow=early_slow)
        code, figures = figures_of(tmp_path / "a.raw", capsys)
        assert code == 0
        assert figures["vcas_cas_low_v"] == pytest.approx(1.4, rel=1e-3)
        assert figures["vcas_cas_step_v"] == pytest.approx(VCAS - 1.4, abs=1e-3)


def test_cas_en_with_bias_en_fails(tmp_path, capsys):
    # bias_en 10 ns before cas_en leaves no time in which to read vcas with cas_en low.
    startup_raw(tmp_path / "a.raw", bias_en=step(0.49e-6))
    code = startup.main(["--raw", str(tmp_path / "a.raw")])
    printed = capsys.readouterr()
    assert code == 1 and not printed_figures(printed.out)
    assert "rises before" in printed.err


def test_slow_replica_sets_the_settling_either_case(tmp_path, capsys):
    # 2% after tau ln 50: 60 ns of replica against 40 ns of reference, in either case. Before the
    # cells switch on, the 60 ns replica is judged against its mean over the last 100 ns, which
    # still lies 0.14% under its final value.
    held = 1 - 0.6 * (np.exp(-350 / 60) - np.exp(-450 / 60))
    expected = {(60e-9, 25e-9): -60 * np.log(1 - 0.98 * held), (25e-9, 60e-9): 60 * np.log(50)}
    for (tau_rep, tau_rep_slow), settle_ns in expected.items():
        startup_raw(tmp_path / "a.raw", tau_rep=tau_rep, tau_rep_slow=tau_rep_slow)
        code, figures = figures_of(tmp_path / "a.raw", capsys)
        assert code == 0
        assert figures["settle_ns"] == pytest.approx(settle_ns, abs=0.3)


def test_replica_scaled_by_the_cells_is_judged_before_them(tmp_path, capsys):
    # The replica takes 1.5 times its current once every cell is on, as the mode scale does.
    startup_raw(tmp_path / "a.raw", step_up=0.5)
    code, figures = figures_of(tmp_path / "a.raw", capsys)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(40 * np.log(50), abs=0.3)
    assert figures["iref_replica_ua"] == pytest.approx(450, rel=1e-3)


def test_replica_unsettled_at_cas_en_fails(tmp_path, capsys):
    # 100 ns needs 391 ns to reach 2%, and cas_en rises 300 ns after bias_en.
    startup_raw(tmp_path / "a.raw", tau_rep_slow=100e-9)
    code = startup.main(["--raw", str(tmp_path / "a.raw")])
    printed = capsys.readouterr()
    assert code == 1 and not printed_figures(printed.out)
    assert "iref_replica_slow" in printed.err


def test_worse_case_either_order(tmp_path, capsys):
    startup_raw(tmp_path / "a.raw", tau_ref=40e-9, tau_ref_slow=20e-9, tau_cas=5e-9, tau_cas_slow=10e-9)
    _, figures = figures_of(tmp_path / "a.raw", capsys)
    assert figures["settle_ns"] == pytest.approx(40 * np.log(50), abs=0.3)
    assert figures["vcas_settle_ns"] == pytest.approx(10 * np.log(100), abs=0.3)


def test_settle_from_above():
    time = np.linspace(0, 100e-9, 1001)
    signal = 1 + np.exp(-time / 10e-9)
    assert startup.settle_time(time, signal, 0.0, 1.0, 0.02) == pytest.approx(10e-9 * np.log(50), rel=1e-3)


def test_unsettled_signal_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        startup.settle_time(time, time / 100e-9, 0.0, 2.0, 0.02)


def test_falling_enable_fails(tmp_path, capsys):
    startup_raw(tmp_path / "a.raw", bias_en=1.8 - step(0.2e-6))
    code, figures = figures_of(tmp_path / "a.raw", capsys)
    assert code == 1 and not figures


def test_missing_vector_fails(tmp_path, capsys):
    for name in ("i(iref_slow)", "i(ireplica)"):
        startup_raw(tmp_path / "a.raw", drop=name)
        code, figures = figures_of(tmp_path / "a.raw", capsys)
        assert code == 1 and not figures


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "a.raw").write_bytes(b"Title: x\nNo. Points: 5\nBinary:\n\x00\x01")
    code, figures = figures_of(tmp_path / "a.raw", capsys)
    assert code == 1 and not figures
