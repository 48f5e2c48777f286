troika_pa datasheet
===================

troika_pa is a 2.45 GHz differential class-AB power amplifier for a SKY130 Wi-Fi 6 transmitter,
delivered as a hard macro with power-down and a sequenced wake-up. Three binary-weighted cascode
cells (1x, 2x and 4x) share one input and one output network, each with its own enable, so a mode
runs only the cells its power level needs. The wake-up sequencer pa_seq brings up the bias, then
the cascode gates, then the cells of the selected mode.

The figures in this note are from the extracted core of pa_core, with the bias, the input and
output networks and the benches' logic buffers from their schematics, unless a row says model or
logic. The run that made them is named above the figures table, and the plots name theirs.

Pins
----

============ ========= ==================================================================
pin          domain    function
============ ========= ==================================================================
rfinp, rfinn RF        differential input, 100 ohm
rfoutp,      RF        differential output into 100 ohm
rfoutn
vddpa        supply    3.0 to 3.6 V, feeds the drain coils, the bias and the enable drivers
vdd18        supply    1.8 V logic supply (1.6 V slow, 1.95 V fast)
vss          ground    common ground of both domains
clk          vdd18     40 MHz sequencer clock
rst_n        vdd18     asynchronous reset, active low
pd           vdd18     power-down request, high powers the macro down
mode[1:0]    vdd18     mode select, sampled as a bus
ready        vdd18     high once the selected cells are on
============ ========= ==================================================================

The analog macro pa_top takes bias_en, cas_en and en1, en2, en4 from pa_seq. Each crosses to the
VDDPA domain in its own level shifter, which resolves to off when vdd18 is absent.

Modes
-----

========= ========= =================== ============ ===========================================
mode[1:0] mode      cells on            density      use
========= ========= =================== ============ ===========================================
00        idle      none                \-           bias and vcas up, every cell off
01        low       1x                  1.83         lowest output power
10        medium    1x and 2x           0.92         medium output power
11        high      1x, 2x and 4x       1            full output power, OP1dB at least 13 dBm
========= ========= =================== ============ ===========================================

The density is the units' current density against high mode's. pa_bias sets it from the cascode
gates cg2 and cg4, so it follows the cells as they switch.

A mode change is taken only after three equal samples of the synchronised mode bus, so a change
whose bits arrive a clock cycle apart never passes through another mode.

Operating conditions
--------------------

=========== ======= ======= ====== =================
corner      process VDDPA   VDD18  temperature, R C
=========== ======= ======= ====== =================
tt          tt      3.3 V   1.8 V  27 C, nominal
ss_cold     ss      3.0 V   1.6 V  -40 C, high
ss_hot      ss      3.0 V   1.6 V  85 C, high
ff_hot      ff      3.6 V   1.95 V 85 C, low
=========== ======= ======= ====== =================

The stability bench also runs each corner at -40 C and 85 C. The crossings of the supply,
temperature and passive ranges outside these four corners are in the Corner crossings note, where
every row is met.

Wake-up and power-down
----------------------

On pd falling, pa_seq raises bias_en, waits 12 cycles (300 ns), raises cas_en, waits 6 cycles
(150 ns), then turns on the cells of the mode and raises ready. On pd rising, the cells drop at
once, cas_en a cycle later and bias_en a cycle after that. In power-down the sequencer gates its
own clock, so only its pd synchroniser toggles.

Plots
-----

``make plots`` draws these from the run folders of a sign-off run of signoff/pa.toml
(pa/plots.py). Each plot names its bench and run.

.. image:: am_am_pm.png

The high-mode AM-AM and AM-PM at each corner. No corner expands by more than 0.02 dB before it
compresses. Up to the step nearest 14 dBm output the phase moves by 4.6 degrees at tt, 1.8 at
ss_cold, 5.4 at ss_hot and 5.7 at ff_hot (tone bench, sign-off run of commit 27a6dcd).

.. image:: pae_modes.png

PAE under the 802.11ax signal against mean output power in each mode at tt, from the model, on a
logarithmic scale. The line is solid where EVM is at most 2.51% and dotted beyond, and the circle
marks each mode's EVM-limited output.

.. image:: wake.png

The wake-up from power-down in high mode, then the six steps between the active modes in the
order 11, 10, 01, 11, 01, 10, 11, with the tone at -20 dBm available (wake bench at tt, sign-off
run of commit 27a6dcd).

.. image:: evm.png

EVM from the model at each corner against average output power. At 3 dBm it is 1.4% at tt and 1.9%
at ss_hot, the worst corner (model bench, sign-off run of commit 27a6dcd), against the
specification's 2.51%. The output power at which EVM reaches 2.51% is the row evm_limited_power in
the figures table.

.. image:: spectrum.png

The model's output spectrum at 12 dBm average output against the mask, at tt and ss_hot.

.. image:: pa_core_layout.png

The drawn core (Layout of pa_core).

Figures without a row
---------------------

These figures are printed by the benches but judged by no row. They are from the same sign-off
run as the figures table below (commit 27a6dcd), on the extracted core with the other blocks from
their schematics, except the model's, which come from its fit at each corner. The worst corner is
taken over tt, ss_cold, ss_hot and ff_hot.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - tt
     - worst corner
   * - medium-mode gain
     - ac
     - 7.66 dB
     - 6.20 dB (ff_hot)
   * - input match S11
     - ac
     - -29.5 dB
     - -24.6 dB (ss_cold)
   * - Psat, high mode
     - tone
     - 18.48 dBm
     - 17.69 dBm (ss_hot)
   * - AM-PM from -20 dBm available to the step nearest 14 dBm output
     - tone
     - +4.63 degrees
     - +5.68 degrees (ff_hot)
   * - its split: gate, cascode source node, output
     - tone
     - -0.87, +1.51, +3.99 degrees
     - -0.87, +2.55, +4.00 degrees (ff_hot)
   * - least input-device Vds at OP1dB
     - tone
     - 0.32 V
     - 0.27 V (ff_hot)
   * - vbias replica current, high mode
     - startup
     - 801 uA
     - 777 uA (ss_hot) to 835 uA (ff_hot)
   * - vcas within 1% after cas_en
     - startup
     - 5.6 ns
     - 11.1 ns (ss_cold)
   * - vcas droop, every unit switching on
     - startup
     - 6 mV
     - 83 mV (ss_cold)
   * - ACPR at 12 dBm, from the model
     - model
     - -29.8 dBc
     - -28.7 dBc (ss_hot)
   * - largest swept-point deviation of the model from the transistors, against the bench's own
       0.2 dB and 2 degrees
     - model
     - 0.009 dB, 0.66 degrees
     - 0.012 dB (ss_cold), 0.66 degrees (tt)

Sign-off
--------

The figures table below is from ``make signoff`` on commit 27a6dcd in the working tree, beside
the lock. Its report is build/signoff/pa/report.json, and its decks and logs are under
build/signoff/pa/spec/BENCH/CORNER. signoff's own table says "on the schematic" for these rows,
because the blocks other than pa_core have no layout. Every locked row and every project row is
met, op1db_mismatch and replica_mismatch at every locked corner, the five planted faults of that
commit are caught (the logic faults mode_filter_two_samples and cas_left_high by the seq_bench
row, replica_scale by quiescent, feed_coil_unit by model_gain and feed_coil_decimal by evm), and
the run ends SIGNOFF PASS. The stretch rows pae_medium, evm_limited_power and pae_order_med_aim
are printed unmet, and ``signoff/pending`` keeps them with the design targets that are still
missed.

The same run of ``signoff run signoff/pa_core.toml`` ends SIGNOFF PASS: no DRC violation in the
kit's KLayout deck or Magic's full rules, LVS matching 77 devices and 13 ports (cg2 and cg4 are
pins for the mode-set bias), 2.93 pF of extracted wiring, the row half_balance at every corner,
and the planted layout fault drain_via3 caught by LVS. The core is 416 um by 96 um (39,835 um2).

.. Everything below is generated by pa/datasheet.py.

Figures
-------

Every figure below is from the signoff run of make signoff on commit 27a6dcd, extracted core. A cell gives the worst value at that corner over its temperatures and over the mismatch samples where the row asks for them. An empty cell is a corner that the row does not name.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - source
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - gain_high: high-mode transducer gain at 2.45 GHz, 100 ohm differential source and load
     - at least 10 dB
     - extracted core
     - 15.508
     - 17.274
     - 15.347
     - 14.025
   * - op1db_high: high-mode output power at 1 dB compression into 100 ohm differential
     - at least 13 dBm
     - extracted core
     - 17.049
     - 15.887
     - 14.746
     - 16.982
   * - pae_op1db: power-added efficiency at the high-mode OP1dB, all supplies counted
     - at least 15 %
     - extracted core
     - 33.748
     - 33.238
     - 27.032
     - 30.6
   * - pae_medium: medium-mode PAE at 3 dBm output
     - at least 8 % (stretch)
     - extracted core
     - 4.3133
     - 
     - 
     - 
   * - stability: least Edwards-Sinsky mu, differential and common mode, 10 MHz to 20 GHz, every mode and power-down
     - at least 1
     - extracted core
     - 1.0002
     - 1.0001
     - 1.0001
     - 1.0002
   * - stress: least margin of any device to its rated voltage under full drive (+8 dBm available), every mode, power-down, and power-down with VDD18 at 0 V
     - at least 0 V
     - extracted core
     - 0.2839
     - 0.1765
     - 0.232
     - 0.3775
   * - balance: gain balance between the two halves of the high-mode amplifier, every mismatch sample
     - at most 0.5 dB
     - extracted core
     - 0.14881
     - 
     - 
     - 
   * - function_typical: the sequencer wakes the amplifier and steps it through high, medium and low mode; least gain step between modes
     - at least 3 dB
     - extracted core
     - 5.0465
     - 
     - 
     - 
   * - function: the same whole-circuit run at every corner
     - at least 3 dB
     - extracted core
     - 5.0465
     - 5.613
     - 5.4125
     - 5.0572
   * - wakeup: power-down release to high-mode gain within 0.5 dB of its final value, sequencer co-simulated
     - at most 1000 ns
     - extracted core
     - 610.61
     - 643.27
     - 671.02
     - 592.65
   * - startup: self-biased reference within 2% of its final current after enable and after a slow supply ramp
     - at most 300 ns
     - extracted core
     - 104.45
     - 135.96
     - 184.61
     - 137.56
   * - pd_current: power-down current from every supply of the macro, the worse of VDD18 up and VDD18 at 0 V
     - at most 10 uA
     - extracted core
     - 
     - 
     - 
     - 5.6863
   * - quiescent: high-mode quiescent power from every supply of the macro
     - at most 80 mW
     - extracted core
     - 51.839
     - 
     - 
     - 
   * - evm: 80 MHz 256-QAM 802.11ax EVM at 3 dBm average output, high mode, from the model
     - at most 2.51 %
     - model
     - 1.3912
     - 1.3524
     - 1.9207
     - 1.642
   * - mask: 802.11ax 80 MHz spectral mask margin at 41 MHz offset, 12 dBm average output, high mode, from the model
     - at least 0 dB (stretch)
     - model
     - 5.3122
     - 5.031
     - 3.9497
     - 5.6577
   * - model_op1db: model OP1dB against the transistors, absolute difference
     - at most 0.5 dB
     - model
     - 0.0942
     - 0.2043
     - 0.0828
     - 0.1651
   * - model_gain: model gain at compression against the transistors, absolute difference
     - at most 0.5 dB
     - model
     - 0.0031
     - 0.0017
     - 0.0067
     - 0.0069
   * - seq_bench: self-checking sequencer bench against its reference model
     - at most 0
     - RTL in Icarus
     - 0
     - 
     - 
     - 
   * - seq_reset: outputs that are unknown after reset in Icarus
     - at most 0
     - RTL in Icarus
     - 0
     - 
     - 
     - 
   * - seq_setup: worst setup slack of the routed sequencer, slow and fast corners, 5% derate
     - at least 0 ns
     - routed netlist
     - 17.31
     - 
     - 
     - 
   * - seq_hold: worst hold slack of the routed sequencer, slow and fast corners, 5% derate
     - at least 0 ns
     - routed netlist
     - 0.2
     - 
     - 
     - 
   * - seq_route: routing DRC and antenna violations of the routed sequencer
     - at most 0
     - routed netlist
     - 0
     - 
     - 
     - 
   * - mode_glitch: highest 4x-cell enable at the macro while the mode steps from 10 to 01 with its bits 30 ns apart
     - at most 0.5 V
     - extracted core
     - 0
     - 0
     - 0
     - 0
   * - mode_step_gain: largest gain excursion outside the two settled gains through the six steps between high, medium and low mode, the two-bit steps with their bits 30 ns apart through 11 and through 00
     - at most 1 dB
     - extracted core
     - 0.8174
     - 0.8763
     - 0.6103
     - 0.575
   * - stress_sequence: least margin of any device to its rated voltage through a sequenced wake-up and power-down in high mode at full drive (+8 dBm available)
     - at least 0 V
     - extracted core
     - 0.2198
     - 0.1686
     - 0.1686
     - 0.2584
   * - stress_temperatures: least margin of any device to its rated voltage under full drive, every mode and power-down, at -40 C and 85 C
     - at least 0 V
     - extracted core
     - 0.2513
     - 0.1765
     - 0.1765
     - 0.3481
   * - op1db_mismatch: high-mode OP1dB at every one of 30 fixed-seed mismatch samples, every corner
     - at least 13 dBm
     - extracted core
     - 16.926
     - 15.193
     - 14.39
     - 16.661
   * - replica_mismatch: sigma over mean of the vbias replica current over 30 fixed-seed mismatch samples, every corner
     - at most 0.015
     - extracted core
     - 0.0099856
     - 0.013389
     - 0.007785
     - 0.0077434
   * - quiescent_corners: high-mode quiescent power from every supply of the macro, design target at every corner
     - at most 100 mW (stretch)
     - extracted core
     - 51.839
     - 49.134
     - 49.664
     - 58.47
   * - vcas_loop: least phase margin of the vcas follower loop, probed between sense and force, with no cell, the 1x cell and every cell on
     - at least 45 deg
     - extracted core
     - 70.005
     - 133.48
     - 82.905
     - 62.994
   * - ref_loop: least phase margin of the transistor reference (vbias) and the threshold reference (vcas) loops
     - at least 45 deg
     - extracted core
     - 68.497
     - 76.19
     - 65.042
     - 64.252
   * - model_gain_med: medium-mode model gain at compression against the transistors, absolute difference
     - at most 0.5 dB
     - model
     - 0.0078
     - 0.0046
     - 0.0075
     - 0.0025
   * - model_gain_low: low-mode model gain at compression against the transistors, absolute difference
     - at most 0.5 dB
     - model
     - 0.0008
     - 0.0013
     - 0.0018
     - 0.0027
   * - gain_low: low-mode small-signal gain at 2.45 GHz, one unit on at low mode's own density
     - at least 0 dB
     - extracted core
     - 2.6157
     - 3.8046
     - 2.1773
     - 1.1202
   * - evm_limited_power: high-mode average output power at which the model's EVM reaches 2.51%, design target at every corner
     - at least 8 dBm (stretch)
     - model
     - 9.8579
     - 9.5386
     - 5.9038
     - 9.7788
   * - pae_order_med: medium-mode PAE over high-mode PAE under the 802.11ax signal at medium mode's EVM-limited output power, from the model
     - at least 1
     - model
     - 1.5248
     - 1.4767
     - 1.5507
     - 1.4302
   * - pae_order_med_aim: medium-mode PAE over high-mode PAE at medium mode's EVM-limited output power, design target at every corner
     - at least 1.5 (stretch)
     - model
     - 1.5248
     - 1.4767
     - 1.5507
     - 1.4302

Modes under the 802.11ax signal
-------------------------------

Every figure in this section is from the signoff run of make signoff on commit 27a6dcd, extracted core. It comes from the model of each mode (benches model_low, model_med and model), fitted at each corner to transistor runs on the extracted core of pa_core, under the 80 MHz 256-QAM 802.11ax signal of the evm row. The EVM-limited output is the mean output power at 2.51% EVM, the mask-limited output is the mean output at 0 dB margin to the 802.11ax 80 MHz spectral mask, and the supply power is the mean power drawn from every supply of the macro. A figure that the model did not reach is marked not reached.

.. list-table:: Modes at tt
   :header-rows: 1

   * - mode
     - from
     - EVM-limited output (dBm)
     - mask-limited output (dBm)
     - Psat (dBm)
     - OP1dB (dBm)
     - PAE at the mask limit (%)
     - PAE at the EVM limit (%)
     - supply at the EVM limit (mW)
   * - low
     - model
     - -7.9019
     - 4.8042
     - 10.0896
     - -1.3986
     - -0.6214
     - 0.2697
     - 23.8239
   * - low
     - Table 1
     - 11.8
     - 16.9
     - 17.9
     - 16.5
     - 1.0
     - 0.9
     - not given
   * - medium
     - model
     - -3.6421
     - 12.7476
     - 17.3744
     - 15.9947
     - 19.4138
     - 1.2022
     - 29.8040
   * - medium
     - Table 1
     - 15.6
     - 20.6
     - 21.5
     - 20.5
     - 4.7
     - 1.7
     - not given
   * - high
     - model
     - 9.8579
     - 14.0786
     - 18.8839
     - 17.1418
     - 24.1920
     - 12.7976
     - 73.3838
   * - high
     - Table 1
     - 17.7
     - 22.7
     - 23.4
     - 21.0
     - 6.5
     - 2.2
     - not given

.. list-table:: Modes at ss_cold
   :header-rows: 1

   * - mode
     - from
     - EVM-limited output (dBm)
     - mask-limited output (dBm)
     - Psat (dBm)
     - OP1dB (dBm)
     - PAE at the mask limit (%)
     - PAE at the EVM limit (%)
     - supply at the EVM limit (mW)
   * - low
     - model
     - -9.0894
     - 3.6245
     - 9.5811
     - -2.3643
     - 0.7663
     - 0.3031
     - 22.0214
   * - low
     - Table 1
     - 11.8
     - 16.9
     - 17.9
     - 16.5
     - 1.0
     - 0.9
     - not given
   * - medium
     - model
     - 0.6694
     - 12.1880
     - 17.1599
     - 14.3733
     - 20.0168
     - 3.2565
     - 31.4710
   * - medium
     - Table 1
     - 15.6
     - 20.6
     - 21.5
     - 20.5
     - 4.7
     - 1.7
     - not given
   * - high
     - model
     - 9.5386
     - 13.9321
     - 18.7478
     - 15.9978
     - 26.0241
     - 13.1660
     - 66.8122
   * - high
     - Table 1
     - 17.7
     - 22.7
     - 23.4
     - 21.0
     - 6.5
     - 2.2
     - not given

.. list-table:: Modes at ss_hot
   :header-rows: 1

   * - mode
     - from
     - EVM-limited output (dBm)
     - mask-limited output (dBm)
     - Psat (dBm)
     - OP1dB (dBm)
     - PAE at the mask limit (%)
     - PAE at the EVM limit (%)
     - supply at the EVM limit (mW)
   * - low
     - model
     - -10.2896
     - 0.7544
     - 7.3075
     - -3.6903
     - -1.1169
     - 0.1458
     - 21.2576
   * - low
     - Table 1
     - 11.8
     - 16.9
     - 17.9
     - 16.5
     - 1.0
     - 0.9
     - not given
   * - medium
     - model
     - -4.0845
     - 10.1909
     - 15.6999
     - 11.7111
     - 12.9338
     - 1.1547
     - 27.5944
   * - medium
     - Table 1
     - 15.6
     - 20.6
     - 21.5
     - 20.5
     - 4.7
     - 1.7
     - not given
   * - high
     - model
     - 5.9038
     - 13.5015
     - 18.1451
     - 14.9716
     - 23.0524
     - 6.4158
     - 58.7063
   * - high
     - Table 1
     - 17.7
     - 22.7
     - 23.4
     - 21.0
     - 6.5
     - 2.2
     - not given

.. list-table:: Modes at ff_hot
   :header-rows: 1

   * - mode
     - from
     - EVM-limited output (dBm)
     - mask-limited output (dBm)
     - Psat (dBm)
     - OP1dB (dBm)
     - PAE at the mask limit (%)
     - PAE at the EVM limit (%)
     - supply at the EVM limit (mW)
   * - low
     - model
     - -7.9556
     - 3.6382
     - 8.7217
     - -1.4853
     - -2.7103
     - 0.1010
     - 26.8410
   * - low
     - Table 1
     - 11.8
     - 16.9
     - 17.9
     - 16.5
     - 1.0
     - 0.9
     - not given
   * - medium
     - model
     - -4.0972
     - 12.1333
     - 16.7052
     - 15.1264
     - 14.4655
     - 0.8962
     - 33.0794
   * - medium
     - Table 1
     - 15.6
     - 20.6
     - 21.5
     - 20.5
     - 4.7
     - 1.7
     - not given
   * - high
     - model
     - 9.7788
     - 14.0396
     - 18.6285
     - 16.9911
     - 21.6570
     - 11.2668
     - 80.8038
   * - high
     - Table 1
     - 17.7
     - 22.7
     - 23.4
     - 21.0
     - 6.5
     - 2.2
     - not given

The rows marked Table 1 are the three modes of the design in Characterization of a reconfigurable CMOS power amplifier with IEEE 802.11ax signals, Table 1. That design is in 130 nm CMOS and was simulated at schematic level with its own 802.11ax signal. Its output power at an ACPR of -20 dBc is given in our mask-limited column, and its PAE there in our PAE at the mask limit, but an ACPR limit and the spectral mask are different limits. It gives no supply power.

.. list-table:: PAE order under the signal
   :header-rows: 1

   * - corner
     - medium over high
     - low over medium
   * - tt
     - 1.5248
     - 0.5643
   * - ss_cold
     - 1.4767
     - 0.7322
   * - ss_hot
     - 1.5507
     - 0.4903
   * - ff_hot
     - 1.4302
     - 0.2607

Each ratio is a mode's PAE over the next higher mode's PAE under the signal, both at the lower mode's own EVM-limited output. This table is printed only and binds nothing. The medium ratio is also the figure of the rows pae_order_med and pae_order_med_aim. No row reads the low ratio.

Mode selection
~~~~~~~~~~~~~~

A mode meets EVM at every mean output up to its EVM-limited output. At each mean output from the first point of the PAE curves (pae_curve.csv of each bench, in 1 dB steps) up to the highest EVM-limited output, the mode named is the one with the least mean supply power of those that meet EVM, with the supply interpolated linearly between the curve's points. When the supply rises from low to high mode, each mode serves from the previous mode's EVM-limited output up to its own. A mode whose EVM limit was not reached serves no range.

.. list-table:: Mode selection at tt
   :header-rows: 1

   * - mean output (dBm)
     - mode
     - mean supply power (mW)
   * - -20.00 to -7.90
     - low
     - 22.8 to 23.8
   * - -7.90 to -3.64
     - medium
     - 28.1 to 29.8
   * - -3.64 to 9.86
     - high
     - 53.3 to 73.4

.. list-table:: Mode selection at ss_cold
   :header-rows: 1

   * - mean output (dBm)
     - mode
     - mean supply power (mW)
   * - -20.00 to -9.09
     - low
     - 21.4 to 22.0
   * - -9.09 to 0.67
     - medium
     - 26.3 to 31.5
   * - 0.67 to 9.54
     - high
     - 51.9 to 66.9

.. list-table:: Mode selection at ss_hot
   :header-rows: 1

   * - mean output (dBm)
     - mode
     - mean supply power (mW)
   * - -20.00 to -10.29
     - low
     - 20.8 to 21.3
   * - -10.29 to -4.08
     - medium
     - 25.8 to 27.6
   * - -4.08 to 5.90
     - high
     - 50.9 to 58.7

.. list-table:: Mode selection at ff_hot
   :header-rows: 1

   * - mean output (dBm)
     - mode
     - mean supply power (mW)
   * - -20.00 to -7.96
     - low
     - 25.8 to 26.8
   * - -7.96 to -4.10
     - medium
     - 31.5 to 33.1
   * - -4.10 to 9.78
     - high
     - 59.7 to 80.9
