import numpy as np
import pytest

from pa.gmid import flattest_bias, read_csv, table, write_csv
from pa.raw import Plot
from pa.sizing import at_gm_id, size, vgs_at_density


def square_law_plot(width):
    vgs = np.arange(0.0, 1.8, 0.01)
    overdrive = np.clip(vgs - 0.5, 0, None)
    drain = width * 50e-6 * overdrive**2 + 1e-15
    gm = width * 100e-6 * overdrive
    return Plot("dc", {"v(g)": vgs, "i(id)": -drain, "v(gm)": gm, "v(gds)": 0.1 * drain,
                       "v(cgg)": np.full_like(vgs, width * 1e-15)})


def test_table_gives_square_law_gm_id():
    columns = table(square_law_plot(2.0), 2.0)
    row = np.argmin(abs(columns["vgs"] - 0.7))
    assert columns["gm_id"][row] == pytest.approx(2 / 0.2, rel=1e-6)
    assert columns["id_per_w"][row] == pytest.approx(50e-6 * 0.04, rel=1e-6)
    assert columns["gds_id"][row] == pytest.approx(0.1)
    assert columns["ft_hz"][row] == pytest.approx(100e-6 * 0.2 / (2 * np.pi * 1e-15), rel=1e-6)


def test_table_refuses_a_dead_device():
    plot = square_law_plot(1.0)
    plot["i(id)"] = np.zeros_like(plot["i(id)"])
    with pytest.raises(ValueError):
        table(plot, 1.0)


def test_csv_round_trip_and_garbled_file(tmp_path):
    columns = table(square_law_plot(1.0), 1.0)
    write_csv(tmp_path / "a.csv", columns)
    back = read_csv(tmp_path / "a.csv")
    assert np.allclose(back["gm_id"], columns["gm_id"], rtol=1e-5)

    (tmp_path / "b.csv").write_text("vgs,id_per_w\n0.1,2\n")
    with pytest.raises(ValueError):
        read_csv(tmp_path / "b.csv")


def test_sizing_on_square_law_tables():
    columns = table(square_law_plot(1.0), 1.0)
    tables = {"nfet_01v8": columns, "nfet_g5v0d10v5": columns}

    # gm/ID 10 is 0.2 V overdrive, 2 uA/um, so 1.1 mA needs 550 um
    assert at_gm_id(columns, 10.0)["vgs"] == pytest.approx(0.7, abs=0.011)
    sizes = size(tables)
    assert sizes["input_w_um"] == pytest.approx(54)
    assert sizes["vbias_v"] == pytest.approx(0.5 + (1.1e-3 / 54 / 50e-6) ** 0.5, abs=0.01)
    assert vgs_at_density(columns, 2e-6) == pytest.approx(0.7, abs=0.005)
    assert sizes["cascode_vgs_peak_v"] == pytest.approx(0.8, abs=0.01)
    assert sizes["cascode_vgs_peak_v"] > sizes["cascode_vgs_idle_v"]


def quartic_columns(knee):
    # I''' of v - (v - knee)^4 is zero at the knee, so its AM-AM is flattest there
    vgs = np.arange(0.0, 2.0, 0.002)
    drain = vgs - (vgs - knee) ** 4
    return {"vgs": vgs, "id_per_w": drain}


@pytest.mark.parametrize("knee", [0.7, 1.1])
def test_flattest_bias_finds_the_third_derivative_zero(knee):
    bias, density, worst = flattest_bias(quartic_columns(knee), np.linspace(0.02, 0.3, 8))
    assert bias == pytest.approx(knee, abs=0.003)
    assert density == pytest.approx(knee, abs=0.003)
    assert abs(worst) < 0.02


def test_flattest_bias_on_square_law_ends_where_clipping_ends():
    # a square law has no odd terms once the swing stays above threshold (0.5 V + 0.3 V)
    bias, _, worst = flattest_bias(table(square_law_plot(1.0), 1.0))
    assert bias == pytest.approx(0.8, abs=0.015)
    assert abs(worst) < 0.01


def test_flattest_bias_fails_when_the_gain_never_turns():
    vgs = np.arange(0.0, 2.0, 0.01)
    with pytest.raises(ValueError):
        flattest_bias({"vgs": vgs, "id_per_w": np.exp(vgs)})


def test_flattest_bias_refuses_a_narrow_or_garbled_table():
    columns = quartic_columns(0.7)
    with pytest.raises(ValueError):
        flattest_bias({"vgs": columns["vgs"][:5], "id_per_w": columns["id_per_w"][:5]})
    with pytest.raises(ValueError):
        flattest_bias({"vgs": columns["vgs"][::-1], "id_per_w": columns["id_per_w"]})
