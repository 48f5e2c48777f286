import numpy as np

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
BENCHES = {"low": "model_low", "medium": "model_med", "high": "model"}

# figures of each mode at tt, moved by a hundredth per corner after it
FIGURES = {
    "low": {"evm_pct": 1.1, "evm_limited_pout_dbm": 2.0, "mask_limited_pout_dbm": 9.5, "psat_dbm": 12.1,
            "op1db_dbm": 10.2, "pae_mask_limit_pct": 4.3, "pae_evm_limit_pct": 1.2,
            "supply_evm_limit_mw": 12.5, "next_mode_pae_pct": 0.8, "pae_order": 1.5},
    "medium": {"evm_pct": 0.9, "evm_limited_pout_dbm": 8.5, "mask_limited_pout_dbm": 13.4, "psat_dbm": 16.3,
               "op1db_dbm": 14.6, "pae_mask_limit_pct": 9.7, "pae_evm_limit_pct": 3.1,
               "supply_evm_limit_mw": 31.2, "next_mode_pae_pct": 2.0, "pae_order": 1.55},
    "high": {"evm_pct": 0.8, "evm_limited_pout_dbm": 14.0, "mask_limited_pout_dbm": 17.2, "psat_dbm": 19.8,
             "op1db_dbm": 17.9, "pae_mask_limit_pct": 16.4, "pae_evm_limit_pct": 7.3,
             "supply_evm_limit_mw": 61.4},
}

# mean supply power (mW) against mean output (dBm), flat and in the usual order
SUPPLY = {"low": lambda pout: 10.0 + 0 * pout, "medium": lambda pout: 30.0 + 0 * pout,
          "high": lambda pout: 60.0 + 0 * pout}
TOP_DBM = {"low": 4.0, "medium": 11.0, "high": 16.0}  # last point of each curve


def logged(mode, corner, name):
    """The text of a figure as the synthetic log prints it."""
    return f"{FIGURES[mode][name] + 0.01 * CORNERS.index(corner):.4f}"


def log_text(mode, corner, leave_out=()):
    lines = [f"{mode} mode; transistor runs on the extracted core of pa_core, netlist /somewhere/cells.spice",
             f"{mode} fit point: drive -20.00 dBm, gain 15.000 dB, phase 115.00 deg, supply 50.00 mW",
             "from the model: model_*, op1db_dbm, psat_dbm (evm_limited_pout_dbm the mean output at 2.51% EVM)"]
    lines += [f"{name} = {logged(mode, corner, name)}" for name in FIGURES[mode] if name not in leave_out]
    return "\n".join(lines + ["model bench took 60 s of wall time, 50 s of it before the signal"]) + "\n"


def curve_text(mode, supply=None, top=None):
    supply = supply or SUPPLY[mode]
    limit = FIGURES[mode]["evm_limited_pout_dbm"]
    lines = ["# written by pa/model_bench.py", "pout_dbm,pae_pct,evm_pct,supply_mw"]
    for pout in np.arange(-20.0, (top or TOP_DBM[mode]) + 0.5, 1.0):
        output_mw = 10 ** (pout / 10)
        evm = 2.51 * 10 ** ((pout - limit) / 10)
        lines.append(f"{pout:.1f},{100 * output_mw / supply(pout):.4f},{evm:.4f},{supply(pout):.4f}")
    return "\n".join(lines) + "\n"


def write_run(spec, leave_out=None, supply=None):
    """A spec folder holding the three model benches at every corner.

    leave_out maps (mode, corner) to figures left out of that log, and supply maps a mode to its
    supply against output where it differs from SUPPLY.
    """
    leave_out, supply = leave_out or {}, supply or {}
    for mode, bench in BENCHES.items():
        for corner in CORNERS:
            folder = spec / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "command.log").write_text(log_text(mode, corner, leave_out.get((mode, corner), ())))
            (folder / "pae_curve.csv").write_text(curve_text(mode, supply.get(mode)))
    return spec
