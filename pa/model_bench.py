import argparse
import os
import subprocess
import sys
import time
from string import Template

import numpy as np

from pa import ofdm
from pa.model import Drive, Model, ModelError, OutOfReach, amplitude_of, bisect, pae_pct, write_sweep
from pa.raw import RawError, read_raw
from pa.rf import MeasureError, NoCompression, compression_point, fundamental

F0 = 2.45e9
SOURCE_OHM = 100.0                          # differential, and so is the load
FIT_DBM = np.arange(-20.0, 12.5, 2.0)       # available drive of the high-mode fitting sweep
LOWER_FIT_DBM = np.arange(-20.0, 20.5, 2.0) # the same for medium and low mode
STEP_PERIODS = 20
WINDOW_PERIODS = 10
HOLD_PERIODS = 100                          # the settled tone
LIMIT_DB = 0.2
LIMIT_DEG = 2.0
CLEAN_MASK_DB = 10.0
EVM_DBM = 3.0
EVM_LIMIT_PCT = 2.51                        # the specification's EVM limit
MASK_DBM = 12.0
CURVE_FROM_DBM = -20.0                      # first mean output of the PAE curve
SIGNAL_SEED = 2024
NOISE_SEED = 7

# en1, en2 and en4 of each mode, and the mode that each lower one is compared with
MODES = {
    "high": ("on", "on", "on"),
    "medium": ("on", "on", "off"),
    "low": ("on", "off", "off"),
}
NEXT_MODE = {"medium": "high", "low": "medium"}


def fit_levels(mode):
    """Available drive of a mode's fitting sweep. The check run falls between its points.

    Medium and low mode have less gain than high mode, so the peaks of a signal at a given
    mean output need more drive, and their sweep goes on to +20 dBm. At tt that keeps the top
    10 dB or more past compression and every sample of the 3 dBm EVM signal inside the sweep.
    """
    return FIT_DBM if mode == "high" else LOWER_FIT_DBM

DECK = Template("""\
* troika_pa model bench, $title
.include $header
.include $netlist
.include $root/ip/pa_top.spice

* SUPPLIES
Vvddpa vddpa 0 {vdd}
Vvdd18 vdd18 0 {vdd_logic}

$logic

$source
Rsp srcp rfinp 50
Rsn srcn rfinn 50

* DEVICE AND LOAD
xdut rfinp rfinn rfoutp rfoutn on on $enables vdd18 vddpa 0 pa_top
Rlp rfoutp 0 50
Rln rfoutn 0 50

.control
$control
.endc
.end
""")

# The amplitude steps at whole periods, where the carrier crosses zero.
STEPPED_SOURCE = Template("""\
* STEPPED SOURCE
Vamp amp 0 PWL($points)
Bsp srcp 0 V = 0.5 * v(amp) * sin(2 * pi * $f0 * time)
Bsn srcn 0 V = -0.5 * v(amp) * sin(2 * pi * $f0 * time)""")

TRAN_CONTROL = Template("""\
save v(srcp) v(srcn) v(rfoutp) v(rfoutn) v(vddpa) v(vdd18) i(vvddpa) i(vvdd18)
tran 25p $stop 0 25p
write $raw""")

# KLU breaks .noise, so this deck uses the Sparse solver.
NOISE_SOURCE = """\
* QUIET SOURCE
.options sparse
Vsp srcp 0 dc 0 ac 1
Vsn srcn 0 dc 0"""

NOISE_CONTROL = Template("""\
noise v(rfoutp,rfoutn) vsp lin 1 $f0 $f0 1
setplot noise1
write $raw all""")


class BenchError(RuntimeError):
    pass


# DECKS
def source_amplitude(dbm):
    """Differential source EMF (V peak) that makes dbm available into the matched load."""
    return np.sqrt(8.0 * SOURCE_OHM * 1e-3 * 10.0 ** (np.asarray(dbm, dtype=float) / 10.0))


def logic(mode):
    """Enable buffers of a mode: one tied high, and one tied low where a cell is off."""
    lines = [f"* LOGIC, {mode.upper()} MODE FROM T=0",
             "Vhigh high_src 0 {vdd_logic}",
             "xbufh high_src 0 0 vdd18 vdd18 on sky130_fd_sc_hd__buf_2"]
    if "off" in MODES[mode]:
        lines += ["Vlow low_src 0 0",
                  "xbufl low_src 0 0 vdd18 vdd18 off sky130_fd_sc_hd__buf_2"]
    return {"logic": "\n".join(lines), "enables": " ".join(MODES[mode])}


def stepped_deck(title, levels_dbm, periods, paths, raw, mode="high"):
    """Deck of a drive held for periods[k] carrier periods at each levels_dbm[k]."""
    amplitudes = source_amplitude(levels_dbm)
    edges = np.concatenate([[0.0], np.cumsum(periods)]) / F0
    points = [f"0 {amplitudes[0]:.6g}"]
    for k in range(1, len(amplitudes)):
        points.append(f"{edges[k]:.9e} {amplitudes[k - 1]:.6g}")
        points.append(f"{edges[k] + 1e-12:.9e} {amplitudes[k]:.6g}")
    # The run goes on a little past the last window, so that the window lies inside it.
    stop = edges[-1] + 0.25 / F0
    points.append(f"{stop:.9e} {amplitudes[-1]:.6g}")
    source = STEPPED_SOURCE.substitute(points=" ".join(points), f0=f"{F0:g}")
    control = TRAN_CONTROL.substitute(stop=f"{stop:.9e}", raw=raw)
    return DECK.substitute(title=title, source=source, control=control, **logic(mode), **paths), edges


def noise_deck(paths, raw, mode="high"):
    return DECK.substitute(title="output noise at the quiescent point", source=NOISE_SOURCE,
                           control=NOISE_CONTROL.substitute(f0=f"{F0:g}", raw=raw), **logic(mode),
                           **paths)


def run_deck(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed on {name}.sp (exit {done.returncode}), see {name}.log")
    with open(os.path.join(folder, f"{name}.log")) as log:
        errors = [line.strip() for line in log if line.lstrip().lower().startswith("error")]
    if errors:
        raise BenchError(f"ngspice reported an error on {name}.sp: {errors[0]}")
    return read_raw(os.path.join(folder, f"{name}.raw"))[0]


# MEASUREMENTS
def swept_points(plot, stops, window_periods=WINDOW_PERIODS):
    """Available drive (dBm) and complex gain over the window of whole periods that ends at
    each of stops.

    The gain is 2 Vout / Vsource, so its square is the transducer gain with equal source and
    load resistance, and its angle is the phase from the source EMF to the output.
    """
    time_s = plot.vector("time")
    if time_s[-1] < max(stops) * (1 - 1e-6):
        raise MeasureError(f"the transient stops at {time_s[-1]:.4g} s, before {max(stops):.4g} s")
    source = plot.vector("v(srcp)") - plot.vector("v(srcn)")
    output = plot.vector("v(rfoutp)") - plot.vector("v(rfoutn)")
    drive, gain = [], []
    for stop in stops:
        start = stop - window_periods / F0
        source_phasor = fundamental(time_s, source, F0, start, stop)
        output_phasor = fundamental(time_s, output, F0, start, stop)
        if abs(source_phasor) == 0 or abs(output_phasor) == 0:
            raise MeasureError(f"no carrier in the window ending at {stop * 1e9:.2f} ns")
        drive.append(10.0 * np.log10(abs(source_phasor) ** 2 / (8.0 * SOURCE_OHM) / 1e-3))
        gain.append(2.0 * output_phasor / source_phasor)
    drive, gain = np.array(drive), np.array(gain)
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(gain))):
        raise MeasureError("a swept point is not finite")
    return drive, gain


def supply_power(plot, stops, window_periods=WINDOW_PERIODS):
    """Mean power (W) drawn from every supply of the macro over the window of whole periods
    that ends at each of stops."""
    time_s = plot.vector("time")
    drawn = -(plot.vector("v(vddpa)") * plot.vector("i(vvddpa)")
              + plot.vector("v(vdd18)") * plot.vector("i(vvdd18)"))
    means = np.array([window_average(time_s, drawn, stop - window_periods / F0, stop) for stop in stops])
    if not np.all(np.isfinite(means)) or np.any(means <= 0):
        raise MeasureError("a window's supply power is not finite and positive")
    return means


def window_average(time_s, values, start, stop):
    """Mean of the linear interpolation of values over [start, stop]."""
    if stop <= start or start < time_s[0] - 1e-15 or stop > time_s[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time_s > start) & (time_s < stop)
    edges = np.interp([start, stop], time_s, values)
    points_t = np.concatenate([[start], time_s[inside], [stop]])
    points_v = np.concatenate([[edges[0]], values[inside], [edges[1]]])
    return float(np.sum(0.5 * (points_v[1:] + points_v[:-1]) * np.diff(points_t)) / (stop - start))


def gain_and_phase(gain):
    return 20.0 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


def output_noise(plot, load_names=("rlp", "rln"), load_ohm=SOURCE_OHM):
    """Output noise density (W/Hz into the load) and the devices that the sum leaves out.

    Every resistor and transistor of the macro counts, and so do the source resistors, which
    stand for a matched driver. The bench's own load resistors are left out. A device whose
    contribution is not a finite number is left out and named: the kit gives a fully-on
    nfet_g5v0d10v5 negative thermal noise, which ngspice reports as NaN.
    """
    parts = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd",
             "rg", "rs"}
    total, skipped, counted = 0.0, [], 0
    for name, values in plot.items():
        if not name.startswith("v(onoise"):
            continue
        device = name[2:-1]
        if device == "onoise_spectrum" or device.endswith(("_1overf", "_thermal")):
            continue
        if device.startswith("onoise.") and device.split(".")[-1] in parts:
            continue
        if device in {f"onoise_{load}" for load in load_names}:
            continue
        value = float(values[0])
        if not np.isfinite(value) or value < 0:
            skipped.append(device)
            continue
        total += value ** 2
        counted += 1
    if counted == 0:
        raise MeasureError("the noise run lists no device contribution")
    return total / load_ohm, counted, skipped


# SIGNAL FIGURES
def scaled_for(drive, dbm):
    return drive.at(drive.scale_for(dbm))


def signal_figures(model, signal, rng, drive=None):
    if drive is None:
        drive = Drive(model, signal.envelope)
    figures = {}

    clean_frequency, clean_power = ofdm.spectrum(signal.envelope, signal.sample_rate)
    figures["clean_mask_margin_db"], _ = ofdm.mask_margin_db(clean_frequency, clean_power)
    figures["clean_evm_pct"] = ofdm.evm_pct(signal, signal.envelope)
    figures["papr_db"] = 10.0 * np.log10(np.max(np.abs(signal.envelope) ** 2)
                                         / np.mean(np.abs(signal.envelope) ** 2))

    # EVM is left unprinted when any sample of the signal lies above the swept drive, where the
    # model holds its last point, so that signoff reports the row as not measured while the
    # model's agreement with the transistors still counts.
    try:
        envelope = scaled_for(drive, EVM_DBM)
    except OutOfReach as error:
        print(f"model: EVM not measured: {error}", file=sys.stderr)
    else:
        output = model.amplify(envelope, signal.sample_rate, rng)
        figures["evm_input_dbm"] = 10.0 * np.log10(np.mean(np.abs(envelope) ** 2) / 1e-3)
        figures["evm_above_sweep_pct"] = above_sweep_pct(model, envelope)
        if figures["evm_above_sweep_pct"] > 0:
            print(f"model: EVM not measured: {figures['evm_above_sweep_pct']:.3f}% of the EVM signal lies "
                  "above the swept drive", file=sys.stderr)
        else:
            figures["evm_pct"] = ofdm.evm_pct(signal, output)

    # A mean output beyond the model's reach counts as past either limit.
    def evm_at(dbm):
        try:
            scaled = scaled_for(drive, dbm)
        except OutOfReach:
            return np.inf
        return ofdm.evm_pct(signal, model.amplify(scaled, signal.sample_rate,
                                                   np.random.default_rng(NOISE_SEED)))

    def mask_excess_at(dbm):
        try:
            scaled = scaled_for(drive, dbm)
        except OutOfReach:
            return np.inf
        output = model.amplify(scaled, signal.sample_rate, np.random.default_rng(NOISE_SEED))
        return -ofdm.mask_margin_db(*ofdm.spectrum(output, signal.sample_rate))[0]

    try:
        figures["evm_limited_pout_dbm"] = power_at_limit(evm_at, EVM_DBM, EVM_LIMIT_PCT)
    except (MeasureError, ModelError) as error:
        print(f"model: EVM-limited output power not measured: {error}", file=sys.stderr)
    try:
        figures["mask_limited_pout_dbm"] = power_at_limit(mask_excess_at, MASK_DBM, 0.0, name="mask excess")
    except (MeasureError, ModelError) as error:
        print(f"model: mask-limited output power not measured: {error}", file=sys.stderr)

    # Left unprinted when the model cannot reach the power, so that signoff reports the mask
    # row as not measured while the other figures still count.
    try:
        envelope = scaled_for(drive, MASK_DBM)
    except OutOfReach as error:
        print(f"model: mask and ACPR not measured: {error}", file=sys.stderr)
        return figures
    output = model.amplify(envelope, signal.sample_rate, rng)
    frequency, power = ofdm.spectrum(output, signal.sample_rate)
    figures["mask_margin_db"], _ = ofdm.mask_margin_db(frequency, power)
    figures["acpr_dbc"], _ = ofdm.acpr_dbc(frequency, power)
    figures["mask_input_dbm"] = 10.0 * np.log10(np.mean(np.abs(envelope) ** 2) / 1e-3)
    figures["mask_above_sweep_pct"] = above_sweep_pct(model, envelope)
    return figures


def power_at_limit(value_at, start_dbm, limit, step_db=1.0, steps=40, halvings=10, name="EVM"):
    """Mean output power (dBm) at which value_at first reaches limit.

    Steps of step_db from start_dbm find two powers either side of the limit, and halvings
    then close on it.
    """
    low, high = start_dbm, start_dbm
    if value_at(start_dbm) >= limit:
        for _ in range(steps):
            low -= step_db
            if value_at(low) < limit:
                break
            high = low
        else:
            raise MeasureError(f"{name} stays at or above {limit:g} down to {low:.1f} dBm")
    else:
        for _ in range(steps):
            high += step_db
            if value_at(high) >= limit:
                break
            low = high
        else:
            raise MeasureError(f"{name} stays under {limit:g} up to {high:.1f} dBm")
    return bisect(lambda dbm: value_at(dbm) < limit, low, high, halvings)


# EFFICIENCY UNDER THE SIGNAL
def efficiency_at(drive, dbm):
    """PAE (%) and mean supply power (W) of the signal at a mean output, noise left out."""
    input_w, output_w, supply_w = drive.powers(drive.scale_for(dbm))
    return pae_pct(input_w, output_w, supply_w), supply_w


def efficiency_figures(drive, figures):
    found = {}
    for limit in ("evm", "mask"):
        power = f"{limit}_limited_pout_dbm"
        if power not in figures:
            print(f"model: PAE at the {limit} limit not measured: no {power}", file=sys.stderr)
            continue
        pae, supply_w = efficiency_at(drive, figures[power])
        found[f"pae_{limit}_limit_pct"] = pae
        found[f"supply_{limit}_limit_mw"] = 1e3 * supply_w
    return found


def pae_curve(model, signal, drive, path):
    """PAE, EVM and supply power of the signal at every whole dBm of mean output that the
    model reaches, from CURVE_FROM_DBM, written to path."""
    levels = np.arange(CURVE_FROM_DBM, drive.reach_dbm, 1.0)
    if levels.size == 0:
        raise MeasureError(f"the model reaches only {drive.reach_dbm:.2f} dBm mean output, "
                           f"under the curve's first {CURVE_FROM_DBM:g} dBm")
    with open(path, "w") as handle:
        handle.write("# written by pa/model_bench.py\n")
        handle.write("pout_dbm,pae_pct,evm_pct,supply_mw\n")
        for level in levels:
            pae, supply_w = efficiency_at(drive, level)
            output = model.amplify(scaled_for(drive, level), signal.sample_rate,
                                   np.random.default_rng(NOISE_SEED))
            evm = ofdm.evm_pct(signal, output)
            handle.write(f"{level:.1f},{pae:.4f},{evm:.4f},{1e3 * supply_w:.4f}\n")
    return levels.size


def above_sweep_pct(model, envelope):
    above = np.abs(envelope) > amplitude_of(model.drive_dbm[-1])
    return 100.0 * np.count_nonzero(above) / above.size


def phase_error(a_deg, b_deg):
    return (np.asarray(a_deg) - np.asarray(b_deg) + 180.0) % 360.0 - 180.0


def netlist_kind(path):
    with open(path) as handle:
        head = handle.read(2000)
    return "extracted core" if "extracted" in head else "schematic core"


def fit(folder, paths, mode, name="fit", sweep="sweep.csv", with_noise=True):
    levels = fit_levels(mode)
    periods = np.full(levels.size, STEP_PERIODS)
    text, edges = stepped_deck(f"{mode}-mode fitting sweep", levels, periods, paths, f"{name}.raw", mode)
    plot = run_deck(folder, name, text)
    drive, gain = swept_points(plot, edges[1:])
    supply_w = supply_power(plot, edges[1:])
    noise_w_hz = 0.0
    if with_noise:
        noise_plot = run_deck(folder, "noise", noise_deck(paths, "noise.raw", mode))
        noise_w_hz, counted, skipped = output_noise(noise_plot)
    gain_db, phase_deg = gain_and_phase(gain)
    model = Model(drive, gain_db, phase_deg, noise_w_hz, 1e3 * supply_w)
    for point in zip(drive, gain_db, model.phase_deg, model.supply_mw):
        print(f"{mode} fit point: "
              + "drive {:.2f} dBm, gain {:.3f} dB, phase {:.2f} deg, supply {:.2f} mW".format(*point))
    if with_noise:
        print(f"noise: {counted} contributions summed, {len(skipped)} left out: {' '.join(skipped) or 'none'}")
    write_sweep(os.path.join(folder, sweep), model, "pa/model_bench.py")
    return model


def check(folder, paths, model, held_dbm, mode):
    """Transistor points between the fitted ones, then a tone held at held_dbm."""
    swept = fit_levels(mode)[:-1] + 1.0
    levels = np.concatenate([swept, [held_dbm]])
    periods = np.concatenate([np.full(swept.size, STEP_PERIODS), [HOLD_PERIODS]])
    text, edges = stepped_deck(f"{mode}-mode check run", levels, periods, paths, "check.raw", mode)
    stops = np.concatenate([edges[1:], [edges[-1] - WINDOW_PERIODS / F0]])
    plot = run_deck(folder, "check", text)
    drive, gain = swept_points(plot, stops)
    supply_w = supply_power(plot, stops)
    gain_db, phase_deg = gain_and_phase(gain)
    return deviations(model, drive, gain_db, phase_deg, swept.size, supply_w)


def deviations(model, drive, gain_db, phase_deg, swept, supply_w=None):
    """Model against transistors: the first `swept` points are a sweep, the rest are windows of
    one held tone.

    The held tone counts by its worse window, so a tone that has not settled cannot pass on a
    lucky window. The supply, where it is given, is compared at the swept points.
    """
    model_db, model_deg = model.curves(drive)
    phase_deg = phase_deg + np.round((model_deg[0] - phase_deg[0]) / 360.0) * 360.0
    deviation_db = model_db - gain_db
    deviation_deg = phase_error(model_deg, phase_deg)
    if supply_w is not None:
        deviation_pct = 100.0 * (model.supply_w(drive) - supply_w) / supply_w
    for k in range(drive.size):
        label = "check point" if k < swept else "held tone window"
        supply = ""
        if supply_w is not None:
            supply = f", supply {1e3 * supply_w[k]:.2f} mW, model {1e3 * model.supply_w(drive[k]):.2f} mW " \
                     f"({deviation_pct[k]:+.2f}%)"
        print(f"{label}: drive {drive[k]:.2f} dBm, transistors {gain_db[k]:.3f} dB {phase_deg[k]:.2f} deg, "
              f"model {model_db[k]:.3f} dB {model_deg[k]:.2f} deg, "
              f"deviation {deviation_db[k]:+.3f} dB {deviation_deg[k]:+.2f} deg{supply}")

    if swept < 2 or drive.size <= swept:
        raise MeasureError("the check needs a sweep and at least one window of the held tone")
    worst_gain = int(np.argmax(np.abs(deviation_db[:swept])))
    worst_phase = int(np.argmax(np.abs(deviation_deg[:swept])))
    worst_held = swept + int(np.argmax(np.abs(deviation_db[swept:])))
    figures = {
        "held_drive_dbm": float(drive[worst_held]),
        "held_gain_db": float(gain_db[worst_held]),
        "held_drift_db": float(np.ptp(gain_db[swept:])),
        "gcomp_err_db": float(abs(deviation_db[worst_held])),
        "held_phase_dev_deg": float(np.max(np.abs(deviation_deg[swept:]))),
        "point_gain_dev_db": float(abs(deviation_db[worst_gain])),
        "point_gain_dev_at_dbm": float(drive[worst_gain]),
        "point_phase_dev_deg": float(abs(deviation_deg[worst_phase])),
        "point_phase_dev_at_dbm": float(drive[worst_phase]),
    }
    if supply_w is not None:
        worst_supply = int(np.argmax(np.abs(deviation_pct[:swept])))
        figures["point_supply_dev_pct"] = float(abs(deviation_pct[worst_supply]))
        figures["point_supply_dev_at_dbm"] = float(drive[worst_supply])

    # A sweep that never compresses leaves the transistor OP1dB unprinted, so that signoff reports
    # the OP1dB agreement as not measured while EVM and the other figures still count.
    try:
        figures["transistor_op1db_dbm"], _, _, _ = compression_point(drive[:swept], drive[:swept] + gain_db[:swept])
    except NoCompression as error:
        print(f"model: transistor OP1dB not measured: the check sweep's {error}", file=sys.stderr)
    return figures


def next_mode_figures(upper_model, upper, signal, figures):
    """PAE of the next higher mode under the signal at this mode's EVM-limited power, and this
    mode's PAE over it."""
    if "evm_limited_pout_dbm" not in figures:
        print("model: next_mode_pae_pct and pae_order not measured: no evm_limited_pout_dbm", file=sys.stderr)
        return {}
    try:
        pae, _ = efficiency_at(Drive(upper_model, signal.envelope), figures["evm_limited_pout_dbm"])
    except OutOfReach as error:
        print(f"model: next_mode_pae_pct and pae_order not measured: {upper} mode: {error}", file=sys.stderr)
        return {}
    found = {"next_mode_pae_pct": pae}
    if pae <= 0:
        print(f"model: pae_order not measured: {upper} mode's PAE is {pae:.3f}%", file=sys.stderr)
    elif "pae_evm_limit_pct" not in figures:
        print("model: pae_order not measured: no pae_evm_limit_pct", file=sys.stderr)
    else:
        found["pae_order"] = figures["pae_evm_limit_pct"] / pae
    return found


def bench(folder, paths, mode="high"):
    started = time.monotonic()
    print(f"{mode} mode; transistor runs on the {netlist_kind(paths['netlist'])} of pa_core, "
          f"netlist {paths['netlist']}")

    model = fit(folder, paths, mode)
    figures = {
        "gain_ss_db": model.small_signal_db,
        "noise_dbm_hz": 10.0 * np.log10(model.noise_w_hz / 1e-3),
    }
    # A fit that never compresses leaves the model's OP1dB unprinted, and the check's tone is
    # then held at the top of the fitted sweep, so that EVM and the agreement still count.
    try:
        ip1db, op1db, gain_comp = model.compression()
        figures.update({"model_ip1db_dbm": ip1db, "model_op1db_dbm": op1db, "model_gain_comp_db": gain_comp})
        held_dbm = ip1db
    except ModelError as error:
        print(f"model: model OP1dB not measured: {error}; the check's tone is held at the top of the "
              "fitted sweep", file=sys.stderr)
        held_dbm = float(model.drive_dbm[-1])
    figures.update(check(folder, paths, model, held_dbm, mode))
    if "transistor_op1db_dbm" in figures and "model_op1db_dbm" in figures:
        figures["op1db_err_db"] = abs(figures["model_op1db_dbm"] - figures["transistor_op1db_dbm"])
    if "model_op1db_dbm" in figures:
        figures["op1db_dbm"] = figures["model_op1db_dbm"]
    figures["psat_dbm"] = float(np.max(model.drive_dbm + model.gain_db))
    upper = NEXT_MODE.get(mode)
    if upper:
        upper_model = fit(folder, paths, upper, name=f"fit_{upper}", sweep=f"sweep_{upper}.csv", with_noise=False)
    simulated = time.monotonic()

    signal = ofdm.he80_signal(seed=SIGNAL_SEED)
    drive = Drive(model, signal.envelope)
    figures.update(signal_figures(model, signal, np.random.default_rng(NOISE_SEED), drive))
    figures.update(efficiency_figures(drive, figures))
    levels = pae_curve(model, signal, drive, os.path.join(folder, "pae_curve.csv"))
    print(f"pae_curve.csv: {levels} levels from {CURVE_FROM_DBM:g} dBm mean output, "
          f"the model reaching {drive.reach_dbm:.2f} dBm")
    if upper:
        figures.update(next_mode_figures(upper_model, upper, signal, figures))

    print("from the model: model_*, op1db_dbm, psat_dbm, evm_*, mask_*, acpr_dbc, papr_db, noise_dbm_hz, "
          f"pae_*, supply_*, next_mode_pae_pct and pae_order (evm_limited_pout_dbm the mean output at "
          f"{EVM_LIMIT_PCT}% EVM, mask_limited_pout_dbm at 0 dB mask margin); from the transistors: "
          "transistor_* and held_*; the two compared: *_err_db and point_*")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"model bench took {time.monotonic() - started:.0f} s of wall time, "
          f"{simulated - started:.0f} s of it before the signal")

    failures = []
    if figures["point_gain_dev_db"] > LIMIT_DB:
        failures.append(f"model gain departs from the transistors by {figures['point_gain_dev_db']:.3f} dB "
                        f"at {figures['point_gain_dev_at_dbm']:.2f} dBm, limit {LIMIT_DB} dB")
    if figures["point_phase_dev_deg"] > LIMIT_DEG:
        failures.append(f"model phase departs from the transistors by {figures['point_phase_dev_deg']:.2f} deg "
                        f"at {figures['point_phase_dev_at_dbm']:.2f} dBm, limit {LIMIT_DEG} deg")
    if figures["clean_mask_margin_db"] < CLEAN_MASK_DB:
        failures.append(f"the clean signal clears the mask at 41 MHz by {figures['clean_mask_margin_db']:.2f} dB, "
                        f"under {CLEAN_MASK_DB} dB")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--mode", choices=list(MODES), default="high")
    args = parser.parse_args(argv)
    for name in ("dir", "header", "netlist"):
        if not getattr(args, name):
            print(f"model: no --{name} and no SIGNOFF_{name.upper()}", file=sys.stderr)
            return 1
    paths = {"header": os.path.abspath(args.header), "netlist": os.path.abspath(args.netlist),
             "root": os.getcwd()}
    try:
        failures = bench(os.path.abspath(args.dir), paths, args.mode)
    except (BenchError, RawError, MeasureError, ModelError, ofdm.SignalError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
