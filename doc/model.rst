Behavioural model
=================

The behavioural model stands for the amplifier in the runs that are too long for the
transistors: 802.11ax EVM, the spectral mask, ACPR and the efficiency under the signal. It is
memoryless. Its gain, phase and supply power are curves through the points of a stepped-drive
transistor sweep in one mode at the same corner, and its noise is white at the output. Each mode
has its own bench (``model`` for high, ``model_med`` and ``model_low``), which fits the model at
each corner, checks it against a second transistor run, and only then gives the signal figures.
pa/model.py holds the model, pa/ofdm.py the signal and its measurements, and pa/model_bench.py the
bench.

The model
---------

Envelopes are complex and scaled so that ``|x|^2`` is the carrier power in W: the available
power at the input and the delivered power into the 100 ohm load at the output. With the drive
``P = 10 log10(|x|^2 / 1 mW)``,

.. code-block:: text

   y = G(|x|) x + n
   G = 10^(g(P) / 20) exp(j phi(P))

g (AM-AM, dB) and phi (AM-PM, degrees) are natural cubic splines through the swept points, so the
class-AB gain expansion before compression stays in the model. A Rapp curve can only fall with drive
and would hide it. Below the lowest swept drive, G is the lowest point's gain. Above the highest
(+12 dBm in high mode, +20 dBm in medium and low), the output amplitude and phase are held at the
highest point's. The bench prints the share of signal samples that fall above the sweep. When any
sample of the EVM signal does, it leaves EVM unprinted, so that the evm row is not measured and
fails, while the model's agreement with the transistors is still judged. In high mode the sweep
reaches +12 dBm, 8 dB or more past the model's IP1dB (-0.2 to 3.9 dBm over the locked corners in the
sign-off run of commit 27a6dcd), so that the EVM signal of a part whose gain has collapsed stays
inside it: under the planted fault feed_coil_decimal the gain is 3.7 dB at ff_hot, and with a
+10 dBm top the EVM signal's peaks passed the sweep there (model bench on a patched copy, commit
8dc1c83). A fit that never falls 1 dB leaves the model's OP1dB unprinted and holds the check's tone
at the top of the sweep. The EVM-limited output power is taken with the held output above the
sweep, as a saturating amplifier gives it.

n is white complex Gaussian noise whose one-sided density N0 is the amplifier's output noise at
the quiescent point, from ``.noise`` at 2.45 GHz. OP1dB is where g first falls 1 dB below its value
at the lowest drive, found on the spline.

The supply power S(P) is a third natural spline through the swept points, against the same drive
in dBm. Below the sweep it holds the lowest point's value and above it the highest point's. It is
the power drawn from every supply of the macro, so it counts VDD18 as well as VDDPA.

Fit and check
-------------

Each corner runs three decks of pa_top in the bench's mode, with the extracted core of pa_core and
the bias, the networks and the enable buffers from their schematics, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. The mode is set by en1, en2 and en4. The enables of the cells that are on come
from a kit buffer tied high, and those of the cells that are off from a second buffer tied low.

.. list-table::
   :header-rows: 1

   * - run
     - drive
     - read
   * - fitting sweep
     - -20 dBm to the top (+12 dBm in high mode, +20 dBm in medium and low) available in 2 dB
       steps, 20 carrier periods each
     - the last 10 periods of each step
   * - output noise
     - none, quiescent point
     - ``.noise`` at 2.45 GHz, Sparse solver
   * - check run
     - 1 dB above each fitted point but the top, 20 periods each, then 100 periods held at the
       model's IP1dB
     - the last 10 periods of each step, and the last two 10-period windows of the held tone

model_med and model_low run a fourth deck, the fitting sweep of the next higher mode (high for
medium, medium for low) at the same corner, without the noise run and the check.

Medium and low mode have less gain than high mode, so they need more drive for the same output.
At tt the mean input is 4.3 dBm at medium mode's 12 dBm mask point and 2.5 dBm at low mode's 3 dBm
EVM point, and the signal's peaks lie 10.8 dB above its mean, past a +12 dBm top (model_med and
model_low in the sign-off run of commit 27a6dcd). On commit 9ed13bf, before the mode-set bias, a
low-mode sweep cut at +12 dBm left 0.21% of the 3 dBm EVM signal above it at tt. Their sweep
therefore goes on to +20 dBm, 10 dB or more past their compression (IP1dB at most 9.8 dBm in
medium and -1.7 dBm in low mode over the locked corners, same run), and no sample of the signal
lies above it at any locked corner. High mode keeps its +12 dBm top, which keeps its figures as
they were.

Amplitude and phase are fitted by least squares to the simulator's own time points over the
window's whole periods, with DC and the harmonics up to the eighth, or fewer where the coarsest time
step cannot resolve them. Each point is weighted by its share of the window, and the point on the
window's end belongs to the next step. The tone and wake benches use the same fit. Resampling the
25 ps steps linearly would read a 2.45 GHz carrier 0.11 dB low. The supply power of a step is
v(vddpa) times the current out of Vvddpa plus v(vdd18) times the current out of Vvdd18, averaged
over the same window by the trapezoidal rule on the simulator's points.

The check run never lands on a fitted point. The bench exits non-zero when the model's gain or
phase at any of its swept points departs from the transistors by more than 0.2 dB or 2 degrees.
The rows take two figures from it:

- ``op1db_err_db`` is the model's OP1dB against the transistors' OP1dB read directly from the check
  sweep, linear in dB between its points as the tone bench does.
- ``gcomp_err_db`` is the model's gain against the transistors' gain in the held tone at the
  model's own IP1dB, the worse of its last two windows. A circuit whose bias or feed still moves
  after a sweep step shows here.

The supply curve is compared at the check points too, and the bench prints the largest deviation
in percent (``point_supply_dev_pct``), which no row reads.

The signal
----------

The signal is the data field of an 80 MHz HE SU PPDU on the 996-tone RU: 980 data tones of 256-QAM
and 16 pilots at 78.125 kHz spacing, 24 symbols from seed 2024. Each symbol has the 3.2 us guard
interval and raised-cosine edges of 0.8 us that overlap the next symbol's guard, so the FFT windows
stay clean. It is sampled at 640 MHz (eight times oversampled). Against the standard we simplify:

- no preamble, SIG fields, coding, interleaving or scrambling (the data points are drawn directly);
- pilots are fixed at +1, without the polarity sequence;
- one spatial stream;
- the receiver takes one least-squares complex gain over every data tone as its channel estimate,
  with no pilot tracking, and compares with the sent points.

EVM is the RMS error vector over the data tones of every symbol, relative to the RMS of the sent
points. The spectrum is a Welch estimate with Hann segments of 100 kHz noise bandwidth, half
overlapped. 0 dBr is the mean density between 1 and 30 MHz from the centre, which stands for the
peak density of a flat OFDM spectrum, because the peak of an estimate reads high by its scatter.
The mask is the 80 MHz transmit spectrum mask of IEEE Std 802.11ax-2021, subclause 27.3.19.1:
0 dBr to 39.5 MHz, -20 dBr at 40.5 MHz, -28 dBr at 80 MHz and -40 dBr from 120 MHz, linear in dB
between, which gives -20.10 dBr at 41 MHz. These points were typed in from the standard, which is
not among the project's reference documents, and were not checked against a copy here. The margin
is read from the density averaged over 41 +- 0.25 MHz, on the worse side. ACPR is the power in the
adjacent 80 MHz channel (centre at +-80 MHz, the same 78.2 MHz width as the RU) over the power in
the channel, on the worse side.

EVM is taken at 3 dBm and the mask and ACPR at 12 dBm mean output. The clean signal clears the mask
at 41 MHz by 36.6 dB and has no measurable EVM. The bench fails when the clean margin is under
10 dB.

Each mean output is found on the input scale of the noiseless model. The mean output rises with
the scale, so a secant search kept inside a bracket finds it to 1e-10 dB, starting from the
small-signal gain. It falls back to halving the bracket when a secant step leaves it, or when three
steps have not halved it. The search reads only the AM-AM curve over the signal's samples, sorted
once by level, and remembers each scale it has found. Replayed on the sweeps of the three model
benches at tt and ss_hot on commit 9ed13bf, a search for the signal figures and the PAE curve took
6 to 7 evaluations of the curve on average and 14 at most, where the bisection it replaces ran the
whole model 52 times.

The EVM-limited output power steps from 3 dBm in 1 dB steps to the first pair of powers either side
of 2.51% and then halves that interval ten times. The mask-limited output power is found the same
way from 12 dBm, on the mask margin at 41 MHz reaching 0 dB. A mean output beyond the model's reach
counts as past either limit.

Supply power and PAE under the signal
-------------------------------------

The PAE under the signal is averaged over the envelope:

.. code-block:: text

   PAE = (mean |y|^2 - mean |x|^2) / mean S(P(x))

Each sample draws the supply power of its own instantaneous drive, and the output is the model's
without noise. The input is the available power, as everywhere in the model, where the tone bench
takes the power delivered to the input.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``psat_dbm``
     - largest CW output power of the fitted sweep's points
   * - ``op1db_dbm``
     - the model's CW OP1dB (the same value as ``model_op1db_dbm``)
   * - ``evm_limited_pout_dbm``
     - mean output at 2.51% EVM
   * - ``mask_limited_pout_dbm``
     - mean output at which the mask margin at 41 MHz reaches 0 dB
   * - ``pae_evm_limit_pct``, ``supply_evm_limit_mw``
     - PAE and mean supply power under the signal at ``evm_limited_pout_dbm``
   * - ``pae_mask_limit_pct``, ``supply_mask_limit_mw``
     - the same at ``mask_limited_pout_dbm``
   * - ``next_mode_pae_pct``
     - model_med and model_low only: the next higher mode's PAE under the signal at this mode's
       ``evm_limited_pout_dbm``
   * - ``pae_order``
     - model_med and model_low only: ``pae_evm_limit_pct`` over ``next_mode_pae_pct``

A figure that the model cannot give is left unprinted with its reason on stderr, and the bench
prints the rest. Low mode, for example, does not reach 12 dBm mean output, so it prints no mask
margin or ACPR. Only an ngspice error, an unreadable raw file or a model that departs from the
transistors past the limits above makes the bench fail.

Every bench also writes pae_curve.csv in its run folder for the datasheet. It holds the signal's
mean output from -20 dBm in 1 dB steps up to the highest mean output that the model reaches under
the signal, with the PAE, the EVM (noise included) and the mean supply power at each.

Medium mode exists to save power, so the row pae_order_med holds its ``pae_order`` at 1.0 or more
at every locked corner, and pae_order_med_aim gives the 1.5 design target as a stretch row. No row
reads low mode's ``pae_order``. It is printed, but one unit brought to the gain of three needs more
current than they do, so low mode is not expected to beat medium mode on PAE.

Limits of the estimate
----------------------

- The model has no memory and no frequency response. A linear tilt across the channel would be
  taken out by a per-tone equaliser, but memory in the bias or the feed would not be seen by the
  signal figures. The held tone is the model bench's guard against such memory.
- The noise is an estimate at the quiescent point. It sums the output noise of every transistor
  and resistor of the macro and of the source resistors, which stand for a matched driver, and
  leaves out the bench's load. ngspice reports some fully-on nfet_g5v0d10v5 devices as NaN, because
  the kit gives them negative thermal noise: the onb pull-down (XMN3) of the enable drivers and
  switches of the bias reference such as XMS2, and in medium and low mode also the pull-downs on
  the off cells' enable and cascode gate. How many depends on the mode and the corner (none to
  seven in the sign-off run of commit 27a6dcd). They are left out and named in the log. None of them
  is in the signal path. Noise that rises with drive is not modelled. At 3 dBm in 80 MHz the
  estimate is more than 75 dB below the signal, so it does not set the EVM.
- The three modes are modelled at 2.45 GHz, without mismatch.
- Above the sweep's top (+12 dBm available drive in high mode, +20 dBm in medium and low) the
  output is held, which is an assumption. At 12 dBm mean output in high mode no sample of the
  signal reaches it at any corner.
- The supply power is the settled power of each CW step, so the model takes the supply current to
  follow the envelope without memory. How the bias and the feed respond to an 80 MHz envelope is
  not checked.

Figures
-------

Every figure below is from the model bench in the ``make signoff`` run on commit 27a6dcd, with the
core extracted as in ``make extract``. EVM, mask margin and ACPR are from the model. The agreement
and deviation figures compare the model with the transistors of the same run. The bench time is
wall time with other benches running beside it.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``evm_pct``, 3 dBm
     - at most 2.51%
     - 1.39%
     - 1.35%
     - 1.92%
     - 1.64%
   * - ``evm_limited_pout_dbm``
     -
     - 9.86 dBm
     - 9.54 dBm
     - 5.90 dBm
     - 9.78 dBm
   * - ``mask_margin_db``, 41 MHz, 12 dBm
     - at least 0 dB
     - 5.31 dB
     - 5.03 dB
     - 3.95 dB
     - 5.66 dB
   * - ``acpr_dbc``, 12 dBm
     -
     - -29.80 dBc
     - -29.79 dBc
     - -28.72 dBc
     - -30.08 dBc
   * - ``op1db_err_db``
     - at most 0.5 dB
     - 0.094 dB
     - 0.204 dB
     - 0.083 dB
     - 0.165 dB
   * - ``gcomp_err_db``
     - at most 0.5 dB
     - 0.003 dB
     - 0.002 dB
     - 0.007 dB
     - 0.007 dB
   * - largest point deviation, gain
     - 0.2 dB
     - 0.009 dB
     - 0.012 dB
     - 0.008 dB
     - 0.006 dB
   * - largest point deviation, phase
     - 2 degrees
     - 0.66
     - 0.65
     - 0.44
     - 0.54
   * - model OP1dB
     -
     - 17.14 dBm
     - 16.00 dBm
     - 14.97 dBm
     - 16.99 dBm
   * - small-signal gain (-20 dBm)
     -
     - 15.50 dB
     - 17.20 dB
     - 15.26 dB
     - 14.10 dB
   * - output noise
     -
     - -153.6 dBm/Hz
     - -153.3 dBm/Hz
     - -153.0 dBm/Hz
     - -154.0 dBm/Hz
   * - bench time, one ngspice thread
     -
     - 44 s
     - 59 s
     - 60 s
     - 58 s

The largest op1db_err_db (0.20 dB at ss_cold) is mostly the linear reading of the transistors' 2 dB
check points, because the held tone at the model's IP1dB agrees within 0.01 dB.

EVM meets the specification's 2.51% at every corner, 1.92% at ss_hot. AM-PM had set it on the first
core (2.59% at tt and 5.32% at ss_hot on commit ef1aa79), and the cuts that brought it down are in
Design failures (section EVM missed from the cascodes' AM-PM) and the design notes. The mask stretch
row is met at every corner, by 3.9 dB at the least. The EVM-limited output power stays under the
8 dBm design target at ss_hot (5.9 dBm).

Figures of each mode
~~~~~~~~~~~~~~~~~~~~

The per-mode figures below are from the benches model, model_med and model_low at tt and ss_hot in
the ``make signoff`` run on commit 27a6dcd, with the core extracted as in ``make extract``. They
are from the model, except the agreement figures, which compare it with the transistors of the
same run. A dash marks a figure that the bench left unprinted, and the bench time is wall time
with other benches running beside it.

.. list-table::
   :header-rows: 1

   * - figure
     - high, tt
     - high, ss_hot
     - medium, tt
     - medium, ss_hot
     - low, tt
     - low, ss_hot
   * - small-signal gain (-20 dBm)
     - 15.50 dB
     - 15.26 dB
     - 7.69 dB
     - 7.54 dB
     - 2.65 dB
     - 2.14 dB
   * - model IP1dB
     - 2.64 dBm
     - 0.71 dBm
     - 9.30 dBm
     - 5.17 dBm
     - -3.05 dBm
     - -4.83 dBm
   * - ``op1db_dbm``
     - 17.14 dBm
     - 14.97 dBm
     - 15.99 dBm
     - 11.71 dBm
     - -1.40 dBm
     - -3.69 dBm
   * - ``psat_dbm``
     - 18.88 dBm
     - 18.15 dBm
     - 17.37 dBm
     - 15.70 dBm
     - 10.09 dBm
     - 7.31 dBm
   * - ``evm_pct``, 3 dBm
     - 1.39%
     - 1.92%
     - 4.36%
     - 4.00%
     - 7.67%
     - 17.39%
   * - ``evm_limited_pout_dbm``
     - 9.86 dBm
     - 5.90 dBm
     - -3.64 dBm
     - -4.08 dBm
     - -7.90 dBm
     - -10.29 dBm
   * - ``mask_margin_db``, 12 dBm
     - 5.31 dB
     - 3.95 dB
     - 2.05 dB
     - -3.49 dB
     - \-
     - \-
   * - ``mask_limited_pout_dbm``
     - 14.08 dBm
     - 13.50 dBm
     - 12.75 dBm
     - 10.19 dBm
     - 4.80 dBm
     - 0.75 dBm
   * - ``pae_evm_limit_pct``
     - 12.80%
     - 6.42%
     - 1.20%
     - 1.15%
     - 0.27%
     - 0.15%
   * - ``supply_evm_limit_mw``
     - 73.4 mW
     - 58.7 mW
     - 29.8 mW
     - 27.6 mW
     - 23.8 mW
     - 21.3 mW
   * - ``pae_mask_limit_pct``
     - 24.19%
     - 23.05%
     - 19.41%
     - 12.93%
     - -0.62%
     - -1.12%
   * - ``supply_mask_limit_mw``
     - 102.0 mW
     - 92.8 mW
     - 79.1 mW
     - 60.1 mW
     - 39.5 mW
     - 28.3 mW
   * - ``next_mode_pae_pct``
     -
     -
     - 0.79%
     - 0.74%
     - 0.48%
     - 0.30%
   * - ``pae_order``
     -
     -
     - 1.525
     - 1.551
     - 0.564
     - 0.490
   * - largest point deviation, gain
     - 0.009 dB
     - 0.008 dB
     - 0.013 dB
     - 0.014 dB
     - 0.010 dB
     - 0.035 dB
   * - largest point deviation, phase
     - 0.66
     - 0.44
     - 0.57
     - 0.19
     - 0.34
     - 0.57
   * - ``point_supply_dev_pct``
     - 0.37%
     - 0.18%
     - 0.29%
     - 0.33%
     - 0.24%
     - 0.32%
   * - bench time, one ngspice thread
     - 44 s
     - 60 s
     - 102 s
     - 85 s
     - 110 s
     - 68 s

When the secant search replaced the bisection (commit 9ed13bf), every figure that the high-mode
bench printed before was unchanged to the fourth decimal against ``signoff sim signoff/pa.toml
model --corner X`` at tt and ss_hot on commit 9f451db, and its time on one ngspice thread fell from
115 s at tt and 97 s at ss_hot to 37 and 31 s. Almost all of the former time was the bisection of
the input scale. The lower modes spend most of theirs in ngspice, because they run four decks.

Medium mode meets pae_order_med at every locked corner, and its 1.5 aim at tt and ss_hot (1.525
and 1.551) but not at ss_cold (1.477) or ff_hot (1.430). Its PAE under the signal is low in
absolute terms, because its EVM-limited output power is low. From -20 to +4 dBm drive at tt its
phase rises by 12 degrees and its gain expands by 0.7 dB (fit points of the model_med bench). On
commit 9ed13bf, before the mode-set bias, the medium-mode model of the tt run with its phase curve
held flat gave 1.11% EVM at 3 dBm, and with its gain curve held flat 3.27%, against 3.46% with
both, so AM-PM set its EVM there. Low mode now amplifies at both corners, so its PAE at its own
EVM-limited output is positive and its ``pae_order`` reads as an order: under the signal it is
about half as efficient as medium mode at the same output. At its mask-limited output low mode is
deep in compression, its mean output under the signal lies below its mean input, and its PAE there
is negative. Low mode does not reach 12 dBm mean output, so it prints no mask margin or ACPR.

The planted faults
------------------

The [[fault]] feed_coil_unit writes the drain feed coils of pa_match_out in microhenries where
nanohenries are meant (tests/faults/feed_coil_unit.patch, 2.2u for 2.2n), and its row is
model_gain. The fault feed_coil_decimal drops the same coils' decimal point (22n for 2.2n), and its
row is evm. In the ``make signoff`` run on commit 27a6dcd the model bench on the patched copies
gave:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - feed_coil_unit, ``gcomp_err_db``
     - 1.454 dB
     - 0.614 dB
     - 0.484 dB
     - 0.897 dB
   * - feed_coil_unit, ``evm_pct``
     - 3.70%
     - 3.27%
     - 4.87%
     - 3.87%
   * - feed_coil_decimal, ``evm_pct``
     - 4.12%
     - 2.59%
     - 4.02%
     - 4.41%

Both are caught: feed_coil_unit past the row's 0.5 dB at tt, ss_cold and ff_hot, and
feed_coil_decimal past the 2.51% EVM row at every corner. The unit fault plants memory, which the
held tone at the model's IP1dB shows; on commit 098805c it gave 0.506 dB at tt alone. The decimal
fault cuts the small-signal gain to 3.7 to 8.1 dB. With the earlier +10 dBm sweep, its fit at ff_hot
never fell 1 dB, so the bench ended without figures and signoff counted the evm row as not measured
rather than failed (``make signoff`` on commit 8dc1c83); with the model's OP1dB left out, 0.0008% of
the EVM signal still lay above the sweep there (a patched copy). The sweep now reaches +12 dBm.

Earlier runs of the faults
~~~~~~~~~~~~~~~~~~~~~~~~~~

On commit ef1aa79, with the first network (2.42u for 2.42n) and ``signoff run signoff/pa.toml
--only faults -j 3``, the patched copy gave:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``gcomp_err_db``
     - 1.98 dB
     - 1.33 dB
     - 1.07 dB
     - 1.23 dB
   * - ``op1db_err_db``
     - 0.026 dB
     - 0.032 dB
     - 0.040 dB
     - 0.063 dB
   * - ``evm_pct``
     - 5.22%
     - 4.88%
     - 6.61%
     - 5.45%

That run did not reach a verdict on three cores. The faults check first runs every row without a
fault, and that run passed signoff's 60-minute limit (the wake and stress_wake benches took 27 and
23 minutes of it, the model bench under 3 minutes), so both faults, replica_width too, were
reported as errors. The patched copy's own run finished and failed model_gain at every corner with
the figures above, and the run without the fault gave the same model figures as ``signoff sim
signoff/pa.toml model`` on the same commit.

The check points stayed within 0.05 dB of the model, because both sweeps step the same way, and
only the held tone shows the feed's memory. At ss_hot the model no longer reaches 12 dBm mean
output, so the bench printed no mask figure there. In a scratch deck at tt with the drain saved,
the mean drain voltage fell to 0.47 V just after a step to 5.5 dBm and still swung between 2.9 and
3.3 V 50 to 65 ns later. Without the fault the held tone's gain changes by under 0.001 dB between
its last two windows at every corner.
