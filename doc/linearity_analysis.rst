Linearity analysis
==================

Each side of pa_unit is an nfet_01v8 input device (54 um) under a 400 um nfet_g5v0d10v5 cascode,
and seven units share the drain node of each side, which pa_match_out tunes with its feed coil and
loads through a series MIM pair. The tone bench splits the high-mode AM-PM at the gate, at the
cascode source node (midp, midn) and at the output. This note measures where the phase beyond the
gate comes from, the AM-PM of the cascode source node and the drain, and records the output
network change that followed.

Every figure is from the extracted core (build/extracted/pa_core_merged.spice) unless it says
schematic or model. The runs are ``signoff sim`` with ``--samples 0 -j 1`` on commit c9887aa, with
only the change named beside each, in scratch folders that were not kept. Each figure names its
run by that folder's name. AM-PM is quoted two ways: the tone bench's am_pm_deg, read at the 2 dB step
nearest 14 dBm output, and the phase change interpolated at exactly 14 dBm output (written
"at 14 dBm"), because the bench's end step moves by a whole step when the gain changes.

How we measured
---------------

A scratch copy of the tone bench saved the channel current (``@m...[id]``) of all seven P-side
cascodes and input devices, and the small-signal parameters and capacitances of unit xu4a's P side,
over the whole stepped sweep. For each step we fit the fundamental and harmonics of every waveform.

- The channel currents carry no charge current, so the mid node's capacitive current is the
  cascode's channel current minus the input device's. Its fundamental over jw times the node's
  fundamental gives the node's whole effective capacitance, wiring and couplings included.
- The cascode's describing-function conductance G2 is its fundamental channel current over the
  fundamental source voltage. The node's pole is G2 over 2 pi C_mid.
- The drain's admittance is the sum of the seven cascode currents over the drain voltage. The
  output network's own admittance is computed from its netlist at each corner (ideal coils, MIMs
  from the kit's capacitance per area), and the remainder is the drain's effective capacitance
  and conductance.

The output phase then splits into four factors that multiply exactly: the gate network, the input
device (channel current over gate voltage), the current division at the mid node (cascode current
over input current) and the drain impedance (drain voltage over cascode current). The output
network between drain and load is linear and adds nothing (under 0.02 degrees in every run).

Where the phase comes from
--------------------------

Phase change of each factor from step 0 (-20 dBm available) to step 10, P side (runs probe_tt and
probe_sshot, the original network):

.. list-table::
   :header-rows: 1

   * - factor
     - tt (step 10 at 14.8 dBm)
     - ss_hot (step 10 at 13.2 dBm)
   * - whole path, output over source
     - +10.8 deg
     - +17.1 deg
   * - gate network
     - +2.0 deg
     - +1.7 deg
   * - input device
     - -0.4 deg
     - -0.2 deg
   * - current division at the mid node
     - +8.5 deg
     - +13.0 deg
   * - drain impedance
     - +0.8 deg
     - +2.6 deg

The mid node carries most of the AM-PM at both corners. The tone bench's split hides this. Its
"mid" term is the node voltage over the gate voltage and its "drain" term the output over the node
voltage, so the cascode's own transfer (channel current over source voltage, +6.1 degrees at both
corners) is counted in the drain term and subtracted from the mid term. The bench's drain term
(+6.9 at tt, +8.8 at ss_hot) is therefore +6.1 of cascode transfer and +0.8 or +2.6 of drain
impedance.

The cascode source node
-----------------------

The node's effective capacitance and the cascode's conductance, per unit side (probe_tt and
probe_sshot). "At 14 dBm" is interpolated between the steps around 14 dBm output.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, quiescent
     - tt, at 14 dBm
     - ss_hot, quiescent
     - ss_hot, at 14 dBm
   * - cascode current, average
     - 0.83 mA
     - 2.17 mA
     - 0.69 mA
     - 2.27 mA
   * - gm + gmbs at that current
     - 14.8 mS
     - 27.1 mS
     - 10.7 mS
     - 24.3 mS
   * - G2, describing function
     - 12.9 mS
     - 17.6 mS
     - 9.8 mS
     - 16.0 mS
   * - C_mid, measured
     - 443 fF
     - 434 fF
     - 465 fF
     - 463 fF
   * - pole from G2, over f0
     - 1.89
     - 2.63
     - 1.36
     - 2.25
   * - pole from gm + gmbs, over f0
     - 2.17
     - 4.06
     - 1.50
     - 3.42

gm at the average current is read from the cascode's own gm against current over the cycle. It
overstates the node's conductance, because in class AB the cascode spends much of each period near
cut-off. G2 is the figure that sets the fundamental's current division.

The pole sits below 2 f0 at ss_hot and just under it at tt at the quiescent point, so the node
shunts a large part of its own second harmonic. With drive the average current rises 2.6 to 3.3
times, G2 rises 1.4 to 1.6 times and the pole moves up, so the division's phase lag shrinks. A
single pole gives atan(1/1.89) - atan(1/2.67) = +7.4 degrees at tt and atan(1/1.36) - atan(1/2.16)
= +11.5 degrees at ss_hot to step 10, against +8.5 and +13.0 measured. The rest is the rotation
of G2 itself (below).

The node's capacitance, quiescent, per unit side. Device figures are the kit model's own
capacitances at the operating point (probe runs), overlaps are the model card's cgso and cgsl times
400 um, and wiring is Magic's extraction.

.. list-table::
   :header-rows: 1

   * - part
     - tt
     - ss_hot
   * - cascode Cgs, intrinsic (css)
     - 189 fF
     - 187 fF
   * - cascode Cgs, overlap (cgso 110 fF and cgsl up to 18 fF)
     - 128 fF
     - 128 fF
   * - cascode source junction (capbs)
     - 57 fF
     - 68 fF
   * - input device drain junction (capbd)
     - 18 fF
     - 21 fF
   * - input device Cgd (overlap 13 fF, intrinsic under 0.2 fF)
     - 13 fF
     - 13 fF
   * - wiring, net
     - 3 fF
     - 21 fF
   * - sum
     - 407 fF
     - 438 fF
   * - measured
     - 443 fF
     - 465 fF

The extracted wiring on the node is 58 fF a unit side (32 fF to the cascode gate from the met2
strips over the source strips, 17 fF to vss, 7.4 fF to the drain, 1.1 fF to the gate). The 7.4 fF
to the drain carries a drain voltage 8.2 times (tt) and 5.6 times (ss_hot) the node's, nearly in
phase, so it subtracts about 47 and 29 fF and leaves a net 3 and 21 fF. The node's measured
conductance is -0.6 mS, against -0.2 mS on the schematic. The sum falls 27 to 36 fF short of the measured figure at
both corners and on the schematic too, most likely the intrinsic source-to-drain charge coupling,
which the model does not report. The cascode's Cgs is about 70% of the node and the two junctions
about a fifth, and the cascode width sets both (R32).

The drain
---------

The drain's effective capacitance per side, which includes the seven cascodes and the extracted
wiring (probe runs):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
   * - effective drain capacitance, quiescent
     - 1397 fF
     - 1453 fF
   * - the same at step 10
     - 1396 fF
     - 1430 fF
   * - cascode drain junctions, 7 x capbd, quiescent
     - 251 fF
     - 299 fF
   * - junctions under swing at step 10, describing function
     - +8 fF
     - +8 fF
   * - cascode Cgd, intrinsic, in saturation
     - under 3 fF
     - under 3 fF
   * - extracted wiring (105 fF to the cg buses, 48 fF to vss, 52 fF to the mid nodes)
     - 204 fF
     - 204 fF
   * - cascode Cgd overlap, the remainder, per cascode
     - 135 fF
     - 136 fF
   * - capacitance that resonates 2.42 nH with the 1 pF series pair
     - 1094 fF
     - 1081 fF

The overlap remainder agrees with the model card's cgdo times 400 um (110 fF) plus cgdl (up to
18 fF). The schematic's drain is 1192 fF at tt and 1251 fF at ss_hot (sch_base_tt,
sch_base_ss_hot), so the 204 fF of drain wiring that came with the layout detuned the drain from
8 to 25 degrees capacitive at tt and from 13 to 28 degrees at ss_hot. The coil was never retuned
after extraction.

Which of the three candidates makes the bench's drain term:

- The cascode does not enter triode before the AM-PM end step. Its least Vds - Vdsat over the
  cycle at step 10 is 0.45 V at tt and 0.65 V at ss_hot, and it first goes negative at step 12
  (tt) and step 13 (ss_hot), the steps around OP1dB.
- The drain capacitance hardly changes with swing up to 14 dBm. The junctions add 8 fF under
  swing and the whole drain loses 1 fF (tt) and 23 fF (ss_hot). At ss_hot half of the +2.6 degrees
  of drain impedance is that 23 fF and half is the drain conductance rising by 0.55 mS, whose
  phase the 28 degree detuning turns into AM-PM.
- Most of the +6.1 degrees of cascode transfer is the drain voltage acting through the cascode's
  output conductance. A quasi-static reconstruction from the cascode's gm, gmbs and gds over the
  cycle gives +4.0 (tt) and +3.6 (ss_hot) degrees through gds, whose mean over the cycle rises
  2.4 times by step 10 while the detuned drain voltage lags the current. The mid node's harmonics (second
  harmonic 0.25 of the fundamental at step 10) mixed back through gm give -0.3 and +1.5 degrees.
  The reconstruction leaves 2.4 and 1.1 degrees unexplained at 16 points a period.

So the held harmonics are a small part, the drain junctions a smaller one, and triode none. The
cascode transfer's rotation mostly cancels in the output, because it also rotates G2 and so the
node voltage the other way (mid term). What moves the output phase is the current division at the
mid node, and that follows the cascode current that the load line asks for at a given output
power.

The output network
------------------

Two changes to pa_match_out each cut the current that 14 dBm asks of the cascodes:

- Tuning the drain back to resonance at its extracted capacitance. 2.0 to 2.2 nH does it, since
  the series pair adds about 0.63 pF of parallel susceptance at the drain.
- A higher load line, from smaller series MIMs. With 28 um MIMs the pair is 0.8 pF and the drain
  sees 184 ohm from the load in place of 134 ohm, so 14 dBm needs 8% less average cascode current
  (2.17 to 2.00 mA at tt, 2.27 to 2.08 mA at ss_hot), the pole moves less, and the division term at
  14 dBm falls from +7.9 to +6.7 degrees at tt and from +13.6 to +12.3 at ss_hot. The drain
  impedance term falls from +0.8 to -0.6 and from +2.6 to +1.3 degrees.

Detuning the drain inductive does the opposite, because the drain then needs more current for
the same voltage. Every coil keeps Q 10 (R = 2 pi f0 L / 10). Tone bench at tt and ss_hot:

.. list-table::
   :header-rows: 1

   * - coil, MIM
     - runs
     - tt gain, OP1dB, PAE
     - tt am_pm_deg, at 14 dBm
     - ss_hot gain, OP1dB, PAE
     - ss_hot am_pm_deg, at 14 dBm
   * - 2.42 nH, 32 um
     - base_tt, base_sshot
     - 14.61 dB, 18.50 dBm, 37.6%
     - 10.80, 10.16
     - 12.45 dB, 17.63 dBm, 35.0%
     - 17.02, 17.88
   * - 2.2 nH, 32 um
     - l22, l22_ss_hot
     - 14.82 dB, 18.69 dBm, 40.2%
     - 10.43, 9.66
     - 12.68 dB, 17.77 dBm, 37.0%
     - 16.74, 17.30
   * - 2.0 nH, 32 um
     - l20_tt, l20_ss_hot
     - 14.48 dB, 18.93 dBm, 40.9%
     - 10.74, 10.14
     - 12.46 dB, 17.82 dBm, 37.0%
     - 16.86, 17.55
   * - 1.8 nH, 32 um
     - l18_tt, l18_ss_hot
     - 13.47 dB, 19.16 dBm, 38.4%
     - 11.70, 11.79
     - 11.66 dB, 17.71 dBm, 33.5%
     - 19.42, 18.95
   * - 2.2 nH, 30 um
     - l22m30_tt, l22m30_ss_hot
     - 15.11 dB, 18.17 dBm, 38.8%
     - 8.27, 8.73
     - 12.97 dB, 17.34 dBm, 36.2%
     - 16.15, 16.38
   * - 2.1 nH, 28 um
     - l21m28_tt, l21m28_ss_hot
     - 15.15 dB, 17.59 dBm, 37.0%
     - 7.77, 7.83
     - 13.17 dB, 16.94 dBm, 35.5%
     - 15.28, 15.26
   * - 2.2 nH, 28 um
     - l22m28_tt, l22m28_ss_hot
     - 15.38 dB, 17.33 dBm, 36.1%
     - 7.44, 7.39
     - 13.28 dB, 16.85 dBm, 35.0%
     - 15.19, 15.16
   * - 2.1 nH, 26 um
     - l21m26_tt, l21m26_ss_hot
     - 15.17 dB, 16.85 dBm, 34.1%
     - 6.99, 6.08
     - 13.35 dB, 16.38 dBm, 33.8%
     - 13.79, 13.73

EVM and mask margin from the model (model bench, fitted on the extracted core). The 2.42 nH
figures at ss_cold and ff_hot are the first core's sign-off figures, which signoff/pending then
held, and were not run here.

.. list-table::
   :header-rows: 1

   * - coil, MIM
     - runs
     - EVM tt, ss_cold, ss_hot, ff_hot
     - mask margin tt, ss_cold, ss_hot, ff_hot
   * - 2.42 nH, 32 um
     - base_model_tt, base_model_ss_hot
     - 2.59, 2.50, 5.32, 2.44%
     - 9.3, -, 5.2, - dB
   * - 2.2 nH, 32 um
     - l22_model_*
     - 2.48, 2.40, 5.19, 2.32%
     - 9.8, 9.3, 5.7, 9.3 dB
   * - 2.2 nH, 30 um
     - l22m30_model_*
     - 2.27, 2.22, 4.94, 2.15%
     - 9.2, 8.7, 5.5, 9.1 dB
   * - 2.2 nH, 28 um
     - l22m28_model_*, m28_model_ss_hot
     - 2.04, 2.00, 4.65, 1.99%
     - 6.5, 6.7, 4.7, 6.5 dB
   * - 2.1 nH, 26 um
     - l21m26_model_tt, l21m26_model_ss_hot
     - 2.00, -, 4.45, -%
     - 2.6, -, 3.1, - dB

We chose 2.2 nH and 28 um. It meets EVM at tt, ss_cold and ff_hot with 0.5% to spare, cuts AM-PM
at 14 dBm by 2.2 to 2.8 degrees at every corner, and keeps 4.7 dB of mask margin. It costs 0.8 to
1.2 dB of OP1dB and up to 1.5 points of PAE. 26 um gains little more EVM and loses most of the mask
margin.

The bias is expected to rise with temperature. With the vbias replica at 12 Iref in place of 8, in
a scratch copy of pa_bias, the model gave (i12l22_model_*, i12l22m28_model_*):

.. list-table::
   :header-rows: 1

   * - coil, MIM
     - ss_hot EVM, OP1dB
     - ff_hot EVM, OP1dB
   * - 2.2 nH, 32 um
     - 2.31%, 14.77 dBm
     - 1.41%, 14.03 dBm
   * - 2.2 nH, 28 um
     - 2.02%, 14.29 dBm
     - 1.33%, 13.88 dBm

With the raised bias the 28 um MIMs cost 0.5 dB of OP1dB at ss_hot and 0.15 dB at ff_hot against
32 um, and ff_hot is where OP1dB is tightest. Earlier scratch copies with the original network at
12 Iref gave 2.42% and 14.34 dBm at ss_hot and 13.70 dBm at ff_hot (model bench, extracted core).

The change at every corner
--------------------------

ip/pa_match_out.spice as committed (2.2 nH, 3.39 ohm, 28 um MIMs). Tone bench before (base_tt,
base_sshot, base_ss_cold, base_ff_hot) and after (m28_tone_tt and so on). The scratch model runs
used 3.387 ohm. m28_model_ss_hot, with the committed file, gave the same 4.65%.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - gain_ss (tone)
     - 14.61 to 15.38 dB
     - 15.65 to 16.46 dB
     - 12.45 to 13.28 dB
     - 13.64 to 14.22 dB
   * - OP1dB
     - 18.50 to 17.33 dBm
     - 17.79 to 16.86 dBm
     - 17.63 to 16.85 dBm
     - 18.12 to 17.13 dBm
   * - PAE at OP1dB
     - 37.6 to 36.1%
     - 39.3 to 38.5%
     - 35.0 to 35.0%
     - 34.2 to 32.9%
   * - am_pm_deg
     - 10.80 to 7.45
     - 9.23 to 7.52
     - 17.02 to 15.19
     - 9.52 to 7.69
   * - split, gate, mid, drain
     - 1.48, 1.91, 4.06
     - 1.97, 1.51, 4.04
     - 1.60, 7.09, 6.50
     - 1.52, 2.40, 3.77
   * - AM-PM at 14 dBm
     - 10.16 to 7.39
     - 9.57 to 7.35
     - 17.88 to 15.17
     - 10.00 to 7.68
   * - largest gain expansion to 14 dBm
     - +0.16 to +0.04 dB
     - 0 to 0 dB
     - +0.69 to +0.60 dB
     - 0 to +0.01 dB
   * - gain_high_db (ac, after)
     - 15.39 dB
     - 16.53 dB
     - 13.34 dB
     - 14.16 dB
   * - stress margin_v (after)
     - 0.276 V
     - 0.166 V
     - 0.220 V
     - 0.386 V
   * - mu_min, -40 C and 85 C (sp, after)
     -
     - 1.0010
     - as ss_cold
     - 1.0008

The ss_hot stability figure is covered by the ss_cold run, which sweeps the same process, supply
and capacitors at both temperatures. mu above 0.5 GHz is at least 1.002 in every mode (least at
20 GHz). The stress margin is set by the input device's Vgs, and the MIMs keep 2.0 V to their
rating. Medium-mode PAE at 3 dBm (tone_med at tt, m28_tone_med_tt) rose to 5.51% from the 4.96%
in signoff/pending. The network carries no extra DC, so the quiescent power is unchanged (idle not
run).

vcas
----

vcas was moved in a scratch copy of pa_bias through the knee resistor XR2 (original network,
ss_hot, tone bench vcas8_ss_hot and vcas14_ss_hot, model vcas8_model_ss_hot and
vcas14_model_ss_hot):

.. list-table::
   :header-rows: 1

   * - XR2 length
     - vcas
     - OP1dB, PAE
     - am_pm_deg, gate, mid, drain
     - at 14 dBm, expansion
     - EVM, mask margin
   * - 8 um
     - 1.45 V
     - 15.83 dBm, 29.1%
     - 19.22, 2.02, 7.85, 9.34
     - 18.82, +0.29 dB
     - 5.21%, 2.3 dB
   * - 11 um
     - 1.60 V
     - 17.63 dBm, 35.0%
     - 17.02, 1.66, 6.58, 8.78
     - 17.88, +0.69 dB
     - 5.32%, 5.2 dB
   * - 14 um
     - 1.70 V
     - 18.06 dBm, 35.8%
     - 16.89, 1.65, 6.50, 8.73
     - 17.45, +0.88 dB
     - 5.35%, 6.4 dB

vcas hardly moves the split. A higher vcas trades AM-PM for expansion and a lower one the
reverse, and EVM stays within 0.1%, so vcas stays at 1.60 V. 1.70 V gains OP1dB and mask margin,
but the same resistor would put vcas near 1.8 V at tt (estimated, not run), above the 1.75 V where
the design notes find the follower leaving saturation. The stress bench was not run at the other
values.

A shared diffusion at the mid node
----------------------------------

On the schematic we took the input device's drain junction out (ad and pd of XM1P and XM1N at 0)
and halved the cascode's source junction (as and ps of XM2P and XM2N), in a scratch copy of
pa_unit (sch_base_* against sch_shared_*):

.. list-table::
   :header-rows: 1

   * - figure
     - tt, schematic
     - tt, shared
     - ss_hot, schematic
     - ss_hot, shared
   * - C_mid, quiescent
     - 439 fF
     - 407 fF
     - 442 fF
     - 404 fF
   * - am_pm_deg
     - 7.94
     - 7.46
     - 15.27
     - 14.49
   * - AM-PM at 14 dBm
     - 8.53
     - 7.97
     - 15.58
     - 14.71
   * - largest expansion to 14 dBm
     - +0.08 dB
     - +0.01 dB
     - +0.51 dB
     - +0.36 dB

The junctions' share buys 0.6 to 0.9 degrees. The layout cannot take it as planned. The kit's
KLayout deck holds rule hvdifftap.21 (diff must not straddle hvi), so the 1.8 V input device and
the 5 V cascode cannot share one diffusion, and the input device would have to become a 5 V
device. We do not propose the change. The wiring on the node is no better lever, because the
drain coupling already cancels most of it.

What is left
------------

At ss_hot the mid node's division term stays near +12 degrees at 14 dBm with the new network,
because the quiescent pole sits at 1.35 f0. Only more quiescent current in the cascode moves it,
which the bias's temperature slope provides (2.02% with 12 Iref above). The gate network and the
input device add under 2 degrees at every corner.

The transistor reference now gives ss_hot 1.48 times the first cut's replica current, and with the
gate compensation EVM there is 1.91% in the sign-off run of commit 098805c. The design notes,
section Linearity at sign-off, give the split at every corner from that run.
