import argparse
import pathlib
import sys

import numpy as np

from pa.raw import read_raw, RawError
from pa.rf import MeasureError, dbm, fundamental, pae
from pa.tone import measure_steps

# TONE BENCH TIMING, AS IN signoff/pa.toml
F0 = 2.45e9
STEP = 4.0816327e-9
STEPS = 15
WINDOW_PERIODS = 5

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}


def tone_curves(raw, f0=F0, step=STEP, steps=STEPS, window_periods=WINDOW_PERIODS):
    """Output power (dBm), gain (dB), phase change from the first step (degrees) and PAE (%) per step."""
    plot = read_raw(raw)[0]
    rows = measure_steps(plot, f0, 0.0, step, steps, window_periods)
    time = plot.vector("time")
    source = plot.vector("v(srcp)") - plot.vector("v(srcn)")
    output = plot.vector("v(rfoutp)") - plot.vector("v(rfoutn)")
    phase = []
    for *_, start, stop in rows:
        ratio = fundamental(time, output, f0, start, stop) / fundamental(time, source, f0, start, stop)
        phase.append(np.angle(ratio, deg=True))
    phase = np.unwrap(np.radians(phase))
    pout = dbm(rows[:, 2])
    gain = pout - dbm(rows[:, 0])
    efficiency = np.array([pae(row[2], row[1], row[3]) for row in rows])
    return pout, gain, np.degrees(phase - phase[0]), efficiency


def finish(figure, out, text, margin=0.04):
    import matplotlib.pyplot as plt
    figure.text(0.01, 0.01, text, fontsize=7, ha="left", va="bottom")
    figure.tight_layout(rect=(0, margin, 1, 1))
    figure.savefig(out, dpi=100)
    plt.close(figure)


def am_am_pm(spec, out, source):
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True)
    for corner in CORNERS:
        pout, gain, phase, _ = tone_curves(spec / "tone" / corner / "tone.raw")
        top.plot(pout, gain, marker=".", color=COLOURS[corner], label=corner)
        bottom.plot(pout, phase, marker=".", color=COLOURS[corner], label=corner)
    top.set_ylabel("gain (dB)")
    bottom.set_ylabel("phase change (deg)")
    bottom.set_xlabel("output power (dBm)")
    top.set_title("High-mode AM-AM and AM-PM, 2.45 GHz, 100 ohm differential")
    top.legend(fontsize=8)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    finish(figure, out, f"tone bench, {source}", 0.03)


def evm_met(curve, limit_pct):
    """The curve's output and PAE with a point added wherever EVM crosses limit_pct, and which
    points meet it."""
    pout, efficiency, evm = curve[0], curve[1], curve[2]
    points = [(pout[0], efficiency[0], evm[0])]
    for k in range(1, pout.size):
        if (evm[k - 1] - limit_pct) * (evm[k] - limit_pct) < 0:
            share = (limit_pct - evm[k - 1]) / (evm[k] - evm[k - 1])
            points.append((pout[k - 1] + share * (pout[k] - pout[k - 1]),
                           efficiency[k - 1] + share * (efficiency[k] - efficiency[k - 1]), limit_pct))
        points.append((pout[k], efficiency[k], evm[k]))
    pout, efficiency, evm = np.array(points).T
    return pout, efficiency, evm <= limit_pct, evm >= limit_pct


def pae_modes(spec, out, source):
    import matplotlib.pyplot as plt
    from pa.datasheet import MODE_BENCHES, read_curve, read_figures
    from pa.model_bench import EVM_LIMIT_PCT
    figure, axes = plt.subplots(figsize=(6, 3.8))
    met_pae, highest = [], 0.0
    for (mode, bench), colour in zip(reversed(MODE_BENCHES), ("tab:red", "tab:orange", "tab:blue")):
        folder = spec / bench / "tt"
        figures, _ = read_figures(folder / "command.log", mode)
        pout, efficiency, met, past = evm_met(read_curve(folder / "pae_curve.csv"), EVM_LIMIT_PCT)
        met_pae.append(efficiency[met & (efficiency > 0)])
        highest = max(highest, float(efficiency.max()))
        axes.plot(pout, np.where(met, efficiency, np.nan), color=colour, label=f"{mode} mode")
        axes.plot(pout, np.where(past, efficiency, np.nan), color=colour, linestyle=":")
        if "evm_limited_pout_dbm" in figures and "pae_evm_limit_pct" in figures:
            axes.plot(float(figures["evm_limited_pout_dbm"]), float(figures["pae_evm_limit_pct"]),
                      marker="o", color=colour)
    axes.plot([], [], color="grey", label=f"EVM at most {EVM_LIMIT_PCT:g}%")
    axes.plot([], [], color="grey", linestyle=":", label="EVM above")
    axes.plot([], [], color="grey", marker="o", linestyle="", label="EVM-limited output")
    # A log scale keeps the lower modes' fraction of a percent in view. A mode near its reach
    # can fall to negative PAE, which leaves the plot at the bottom.
    met_pae = np.concatenate(met_pae)
    if met_pae.size and highest > 0:
        axes.set_yscale("log")
        axes.set_ylim(10 ** np.floor(np.log10(met_pae.min())), 2 * highest)
    axes.set_xlabel("mean output power (dBm)")
    axes.set_ylabel("PAE (%)")
    axes.set_title("PAE under the 802.11ax signal at tt, from the model")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, out, f"model, model_med and model_low benches, {source}")


def wake(spec, out, source):
    import matplotlib.pyplot as plt
    plot = read_raw(spec / "wake" / "tt" / "wake.raw")[0]
    time = plot.vector("time") * 1e9
    output = plot.vector("v(rfoutp)") - plot.vector("v(rfoutn)")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time, output, linewidth=0.3, color="black")
    top.set_ylabel("differential output (V)")
    top.set_title("Wake-up and mode steps at tt, pa_seq co-simulated")
    for name, offset in (("v(pd)", 0.0), ("v(mode1)", 2.2), ("v(mode0)", 4.4), ("v(en4)", 6.6)):
        bottom.plot(time, plot.vector(name) + offset, linewidth=0.8, label=name[2:-1])
    bottom.set_yticks([])
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7, ncol=4, loc="upper right")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    finish(figure, out, f"wake bench, {source}")


def model_at(spec, corner):
    from pa.model import read_sweep
    return read_sweep(spec / "model" / corner / "sweep.csv")


def model_output(model, signal, level_dbm):
    """The model's output envelope at an average output power, with the bench's noise seed."""
    from pa.model import drive_for_output
    from pa.model_bench import NOISE_SEED
    _, envelope = drive_for_output(model, signal.envelope, level_dbm, signal.sample_rate)
    return model.amplify(envelope, signal.sample_rate, np.random.default_rng(NOISE_SEED))


def dbr(frequency, power):
    from pa import ofdm
    return 10 * np.log10(power / ofdm.reference_level(frequency, power))


def evm(spec, out, source):
    import matplotlib.pyplot as plt
    from pa import ofdm
    from pa.model_bench import EVM_DBM, SIGNAL_SEED
    signal = ofdm.he80_signal(seed=SIGNAL_SEED)
    levels = np.arange(-6.0, 13.5, 1.5)
    figure, axes = plt.subplots(figsize=(6, 3.8))
    for corner in CORNERS:
        model = model_at(spec, corner)
        values = [ofdm.evm_pct(signal, model_output(model, signal, level)) for level in levels]
        axes.plot(levels, values, marker=".", color=COLOURS[corner], label=corner)
    axes.axhline(2.51, color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(EVM_DBM, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("average output power (dBm)")
    axes.set_ylabel("EVM (%)")
    axes.set_title("80 MHz 256-QAM 802.11ax EVM, high mode, from the model")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, out, f"model fitted by the model bench, {source}; dashed: 2.51% at 3 dBm")


def spectrum(spec, out, source):
    import matplotlib.pyplot as plt
    from pa import ofdm
    from pa.model_bench import MASK_DBM, SIGNAL_SEED
    signal = ofdm.he80_signal(seed=SIGNAL_SEED)
    figure, axes = plt.subplots(figsize=(6, 3.8))
    clean_frequency, clean_power = ofdm.spectrum(signal.envelope, signal.sample_rate)
    axes.plot(clean_frequency / 1e6, dbr(clean_frequency, clean_power), color="grey", linewidth=0.6,
              label="clean signal")
    for corner in ("tt", "ss_hot"):
        output = model_output(model_at(spec, corner), signal, MASK_DBM)
        frequency, power = ofdm.spectrum(output, signal.sample_rate)
        axes.plot(frequency / 1e6, dbr(frequency, power), color=COLOURS[corner], linewidth=0.6,
                  label=f"{corner}, {MASK_DBM:g} dBm")
    offsets = np.linspace(-120e6, 120e6, 961)
    axes.plot(offsets / 1e6, ofdm.mask_dbr(offsets), color="tab:purple", linewidth=1.0, label="mask")
    axes.set_xlim(-120, 120)
    axes.set_ylim(-70, 5)
    axes.set_xlabel("offset from the carrier (MHz)")
    axes.set_ylabel("power density (dBr)")
    axes.set_title("Spectrum against the 802.11ax 80 MHz mask, from the model")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower center")
    finish(figure, out, f"model fitted by the model bench, {source}")


PLOTS = {"am_am_pm": am_am_pm, "pae_modes": pae_modes, "wake": wake, "evm": evm, "spectrum": spectrum}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", required=True, help="the spec folder of a signoff run of signoff/pa.toml")
    parser.add_argument("--source", required=True, help="the run and netlist, printed under each plot")
    parser.add_argument("--out", default="doc")
    parser.add_argument("plots", nargs="*", default=list(PLOTS))
    args = parser.parse_args(argv)
    spec, out = pathlib.Path(args.spec), pathlib.Path(args.out)
    try:
        for name in args.plots:
            if name not in PLOTS:
                raise MeasureError(f"no plot named {name}")
            PLOTS[name](spec, out / f"{name}.png", args.source)
            print(f"wrote {out / f'{name}.png'}")
    except (RawError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
