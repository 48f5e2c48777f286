import pytest

from pa import crossings

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "gain_high"
figure = "ac.gain_high_db"
min = 10
about = "high-mode gain"
"""

CONFIG = """
include = "limits.toml"

[[corner]]
name = "cold"
process = "ss"
vdd = 3.0
temp = -40
params = {vdd_logic = 1.6}

[[spec]]
name = "vcas_loop"
figure = "loop.loop_pm_deg"
min = 45
about = "loop margin"

[[spec]]
name = "loop_aim"
figure = "loop.loop_pm_deg"
min = 60
stretch = true
about = "loop margin aim"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-mode gain | at least 10 | 14.7 | dB | cold | 14.7 | 14.7 | met on the schematic |
| loop margin | at least 45 | 30.1 | deg | cold | 30.1 | 30.1 | missed on the schematic |
| loop margin aim | at least 60 | 30.1 | deg | cold | 30.1 | 30.1 | missed on the schematic (stretch) |
"""


def project(tmp_path, monkeypatch, log, status="0", table=TABLE):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CONFIG)
    (tmp_path / "note.rst").write_text("Note\n====\n\nOur words.\n\n" + crossings.MARKER + "\nold results\n")
    runs = tmp_path / "runs"
    (runs / "cold" / "spec").mkdir(parents=True)
    (runs / "cold.cmd").write_text("signoff sim crossings.toml ac loop --corner cold\n")
    (runs / "cold.log").write_text(log)
    (runs / "cold.status").write_text(status + "\n")
    (runs / "cold.seconds").write_text("90\n")
    (runs / "cold" / "spec" / "table.md").write_text(table)
    (runs / "cold" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ngain_high,cold,14.7,dB,schematic\n")


def generate(benches="ac loop"):
    return crossings.main(["--config", "crossings.toml", "--runs", "runs", "--doc", "note.rst",
                           "--benches", benches, "cold"])


def result_lines(tmp_path):
    text = (tmp_path / "note.rst").read_text()
    return text, {line.split()[1]: line for line in text.splitlines() if line.startswith(("ac ", "loop "))}


def test_rows_judged_and_prose_kept(tmp_path, monkeypatch, capsys):
    project(tmp_path, monkeypatch, "ac cold: gain_high_db=14.7, s11_db=-29.6\n"
                                   "loop cold: pm_one_deg=30.1, loop_pm_deg=30.1\nrow gain_high, met\n", status="1")
    assert generate() == 1
    assert capsys.readouterr().err == "crossings: cold missed vcas_loop\n"
    text, lines = result_lines(tmp_path)
    assert text.startswith("Note\n====\n\nOur words.") and "old results" not in text
    assert "from the schematic" in text and "3.0 V" in text and "1.6 V" in text and "1.5 min" in text
    assert lines["gain_high_db"].split()[-2:] == ["(gain_high)", "met"]
    assert lines["loop_pm_deg"].split()[-5:] == ["60", "(loop_aim)", "missed;", "missed", "(stretch)"]
    assert lines["s11_db"].split() == ["ac", "s11_db", "-29.6"]


def test_every_row_met_passes(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, "ac cold: gain_high_db=14.7\nloop cold: loop_pm_deg=61.0\n",
            table=TABLE.replace("30.1", "61.0").replace("missed", "met"))
    assert generate() == 0


def test_a_missed_stretch_row_is_printed_and_passes(tmp_path, monkeypatch):
    table = TABLE.replace("| 30.1 | deg | cold | 30.1 | 30.1 | missed on the schematic |",
                          "| 50.2 | deg | cold | 50.2 | 50.2 | met on the schematic |")
    project(tmp_path, monkeypatch, "ac cold: gain_high_db=14.7\nloop cold: loop_pm_deg=50.2\n", table=table)
    assert generate() == 0
    _, lines = result_lines(tmp_path)
    assert lines["loop_pm_deg"].split()[-2:] == ["missed", "(stretch)"]


def test_failed_bench_is_recorded_and_fails(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, "ac cold: gain_high_db=14.7\n"
                                   "loop cold: loop: the loop gain never crosses 0 dB; see runs\n", status="1")
    assert generate() == 1
    text, _ = result_lines(tmp_path)
    assert "never crosses 0 dB" in text and "exited with 1" in text


def test_bench_with_no_line_fails(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, "ac cold: gain_high_db=14.7\n")
    assert generate() == 1
    assert "no result" in (tmp_path / "note.rst").read_text()


def test_missing_run_record_fails(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, "")
    (tmp_path / "runs" / "cold.status").unlink()
    assert generate() == 1
    assert "no run record" in (tmp_path / "note.rst").read_text()


def test_note_without_marker_fails(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, "ac cold: gain_high_db=14.7\n")
    (tmp_path / "note.rst").write_text("Note\n")
    assert generate() == 1
    assert (tmp_path / "note.rst").read_text() == "Note\n"


def test_unknown_crossing_fails(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, "ac cold: gain_high_db=14.7\n")
    with pytest.raises(SystemExit):
        crossings.main(["--config", "crossings.toml", "--runs", "runs", "--doc", "note.rst"])
    assert crossings.main(["--config", "crossings.toml", "--runs", "runs", "--doc", "note.rst",
                           "--benches", "ac", "hot"]) == 1


def test_drawn_cells_are_read_through_the_include(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS + '\n[[cell]]\nname = "core"\nlayout = "core.gds"\n')
    (tmp_path / "config.toml").write_text(CONFIG + '\n[[cell]]\nname = "bias"\nschematic = "bias.spice"\n')
    assert crossings.drawn_cells("config.toml") == ["core"]
    (tmp_path / "limits.toml").write_text(LIMITS)
    assert crossings.drawn_cells("config.toml") == []


def supply_runs(tmp_path, log):
    runs = tmp_path / "runs"
    runs.mkdir(exist_ok=True)
    (runs / "supply.cmd").write_text("signoff sim crossings.toml startup --corner tt,cold --at vdd=3.0,3.3,3.6\n")
    (runs / "supply.log").write_text(log)
    return runs


def test_supply_sweep_judges_the_change_from_3v3(tmp_path):
    log = ("startup tt vdd=3.0: iref_ua=30.3, iref_replica_ua=330.6, settle_ns=177\n"
           "startup tt vdd=3.3: iref_ua=30.4, iref_replica_ua=354.5, settle_ns=163\n"
           "startup tt vdd=3.6: iref_ua=30.5, iref_replica_ua=363.1, settle_ns=239\n"
           "startup cold vdd=3.6: iref_replica_ua=101.0\n"
           "startup cold vdd=3.0: iref_replica_ua=99.0\n"
           "startup cold vdd=3.3: iref_replica_ua=100.0\n")
    lines, problems = crossings.supply_section(supply_runs(tmp_path, log), ["tt", "cold"])
    rows = {line.split()[0]: line.split() for line in lines if line.startswith(("tt ", "cold "))}
    assert rows["tt"][1:4] == ["330.6", "354.5", "363.1"] and rows["tt"][-2:] == ["6.74%", "missed"]
    assert rows["cold"][1:4] == ["99.0", "100.0", "101.0"] and rows["cold"][-2:] == ["1.00%", "met"]
    assert problems == ["supply sweep: tt moves 6.7%"]
    _, problems = crossings.supply_section(supply_runs(tmp_path, log), ["cold", "tt"])
    assert problems == ["supply sweep: tt moves 6.7%"]


def test_supply_sweep_with_a_missing_corner_or_record_fails(tmp_path):
    log = "startup tt vdd=3.0: iref_replica_ua=330.6\nstartup tt vdd=3.3: iref_replica_ua=garbled\n"
    _, problems = crossings.supply_section(supply_runs(tmp_path, log), ["tt"])
    assert problems == ["supply sweep: no result at tt"]
    (tmp_path / "runs" / "supply.log").unlink()
    _, problems = crossings.supply_section(tmp_path / "runs", ["tt"])
    assert problems == ["supply sweep: no run record"]


def mismatch_runs(tmp_path, values):
    runs = tmp_path / "runs"
    (runs / "mismatch" / "spec").mkdir(parents=True, exist_ok=True)
    (runs / "mismatch.cmd").write_text("signoff sim crossings.toml tone --corner hot --samples 30\n")
    rows = ["row,where,value,unit,netlist", "op1db_high,hot,14.1,dBm,schematic"]
    rows += [f"op1db_mismatch,hot sample {k + 1},{value},dBm,schematic" for k, value in enumerate(values)]
    (runs / "mismatch" / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return runs


def test_mismatch_spread_is_taken_from_every_sample(tmp_path):
    values = [14.0, 14.2] * 15
    lines, problems = crossings.mismatch_section(mismatch_runs(tmp_path, values), "hot")
    figures = {" ".join(line.split()[:-1]): line.split()[-1] for line in lines if line[:1].isalpha() and "  " in line}
    assert figures["least"] == "14.00" and figures["mean"] == "14.10" and figures["sigma"] == "0.102"
    assert figures["mean minus three sigma"] == "13.79" and problems == []


def test_mismatch_misses_are_failures(tmp_path):
    _, problems = crossings.mismatch_section(mismatch_runs(tmp_path, [13.4, 14.4] * 15), "hot")
    assert problems == ["mismatch: mean minus three sigma 12.37 dBm under 13.5"]
    _, problems = crossings.mismatch_section(mismatch_runs(tmp_path, [12.9] + [14.0] * 29), "hot")
    assert problems[0] == "mismatch: op1db_mismatch missed, least 12.90 dBm"
    _, problems = crossings.mismatch_section(mismatch_runs(tmp_path, [14.0] * 29), "hot")
    assert problems == ["mismatch: 29 samples"]


def test_a_bench_run_at_two_temperatures_keeps_both_lines(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, "ac cold temp=-40: gain_high_db=14.7\nac cold temp=85: gain_high_db=12.1\n"
                                   "loop cold: loop_pm_deg=61.0\n",
            table=TABLE.replace("30.1", "61.0").replace("missed", "met"))
    assert generate() == 0
    text = (tmp_path / "note.rst").read_text()
    rows = [line.split()[:4] for line in text.splitlines() if line.startswith("ac ")]
    assert rows == [["ac", "temp=-40", "gain_high_db", "14.7"], ["ac", "temp=85", "gain_high_db", "12.1"]]


def test_a_bench_missing_at_one_temperature_still_fails_when_no_line(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, "ac cold temp=-40: ac: no operating point\nloop cold: loop_pm_deg=61.0\n",
            table=TABLE.replace("30.1", "61.0").replace("missed", "met"))
    assert generate() == 1
    assert "no operating point" in (tmp_path / "note.rst").read_text()


def test_a_shortened_line_is_read_whole_from_the_bench_logs(tmp_path):
    log = "model_med tt_low_vdd: gain_ss_db=7.5, evm_pct=4.4 and 2 more\n"
    folder = tmp_path / "model_med" / "tt_low_vdd"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("fit point: drive -20 dBm\ngain_ss_db = 7.5\nevm_pct = 4.4\n"
                                        "pae_order = 1.52\nnext_mode_pae_pct = 0.8\n")
    results = crossings.bench_lines(log, ["model_med"], "tt_low_vdd", tmp_path)
    assert results["model_med"] == {"gain_ss_db": "7.5", "evm_pct": "4.4", "pae_order": "1.52",
                                    "next_mode_pae_pct": "0.8"}


def test_a_shortened_line_without_its_logs_fails(tmp_path):
    log = "model_med tt_low_vdd: gain_ss_db=7.5, evm_pct=4.4 and 2 more\n"
    results = crossings.bench_lines(log, ["model_med"], "tt_low_vdd", tmp_path)
    assert isinstance(results["model_med"], str)
    results = crossings.bench_lines(log, ["model_med"], "tt_low_vdd")
    assert isinstance(results["model_med"], str)
