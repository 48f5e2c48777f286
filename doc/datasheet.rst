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

bias_en starts the references and vbias. vcas stays at vss until cas_en, at most 1.3 mV at the
locked corners, and cas_en raises it to within 1% of its working level in 21 to 86 ns (startup
bench, rows vcas_before_cas and vcas_cas_step, sign-off run of commit e88ae83).

Plots
-----

``make plots`` draws these from the run folders of a sign-off run of signoff/pa.toml
(pa/plots.py). Each plot names its bench and run.

.. image:: am_am_pm.png

The high-mode AM-AM and AM-PM at each corner. No corner expands by more than 0.02 dB before it
compresses. Up to the step nearest 14 dBm output the phase moves by 4.6 degrees at tt, 1.8 at
ss_cold, 5.4 at ss_hot and 5.7 at ff_hot (tone bench, sign-off run of commit e88ae83).

.. image:: pae_modes.png

PAE under the 802.11ax signal against mean output power in each mode at tt, from the model, on a
logarithmic scale. The line is solid where EVM is at most 2.51% and dotted beyond, and the circle
marks each mode's EVM-limited output.

.. image:: wake.png

The wake-up from power-down in high mode, then the six steps between the active modes in the
order 11, 10, 01, 11, 01, 10, 11, with the tone at -20 dBm available (wake bench at tt, sign-off
run of commit e88ae83).

.. image:: evm.png

EVM from the model at each corner against average output power. At 3 dBm it is 1.4% at tt and 1.9%
at ss_hot, the worst corner (model bench, sign-off run of commit e88ae83), against the
specification's 2.51%. The output power at which EVM reaches 2.51% is the row evm_limited_power in
the figures table.

.. image:: spectrum.png

The model's output spectrum at 12 dBm average output against the mask, at tt and ss_hot.

.. image:: pa_core_layout.png

The drawn core (Layout of pa_core).

Figures without a row
---------------------

These figures are printed by the benches but judged by no row. They are from the same sign-off
run as the figures table below (commit e88ae83), on the extracted core with the other blocks from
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
     - +4.62 degrees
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
     - 23.9 ns
     - 85.7 ns (ss_cold)
   * - vcas droop, every unit switching on
     - startup
     - 5 mV
     - 79 mV (ss_cold)
   * - ACPR at 12 dBm, from the model
     - model
     - -29.8 dBc
     - -28.7 dBc (ss_hot)
   * - largest swept-point deviation of the model from the transistors, against the bench's own
       0.2 dB and 2 degrees
     - model
     - 0.008 dB, 0.49 degrees
     - 0.013 dB (ss_cold), 0.79 degrees (ss_cold)

Sign-off
--------

The figures table below is from ``make signoff`` on commit e88ae83 in a worktree of that commit,
beside the lock. Its report is build/signoff/pa/report.json, and its decks and logs are under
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

Every figure below is from the signoff run of make signoff on commit e88ae83, extracted core. A cell gives the worst value at that corner over its temperatures and over the mismatch samples where the row asks for them. An empty cell is a corner that the row does not name.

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
     - 17.048
     - 15.886
     - 14.746
     - 16.983
   * - pae_op1db: power-added efficiency at the high-mode OP1dB, all supplies counted
     - at least 15 %
     - extracted core
     - 33.705
     - 33.19
     - 26.998
     - 30.568
   * - pae_medium: medium-mode PAE at 3 dBm output
     - at least 8 % (stretch)
     - extracted core
     - 4.2935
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
     - 0.284
     - 0.1765
     - 0.2315
     - 0.3775
   * - balance: gain balance between the two halves of the high-mode amplifier, every mismatch sample
     - at most 0.5 dB
     - extracted core
     - 0.15426
     - 
     - 
     - 
   * - function_typical: the sequencer wakes the amplifier and steps it through high, medium and low mode; least gain step between modes
     - at least 3 dB
     - extracted core
     - 5.0466
     - 
     - 
     - 
   * - function: the same whole-circuit run at every corner
     - at least 3 dB
     - extracted core
     - 5.0466
     - 5.6129
     - 5.4125
     - 5.0573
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
     - 104.15
     - 136.67
     - 184.64
     - 137.37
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
     - 52.02
     - 
     - 
     - 
   * - evm: 80 MHz 256-QAM 802.11ax EVM at 3 dBm average output, high mode, from the model
     - at most 2.51 %
     - model
     - 1.3911
     - 1.3526
     - 1.9207
     - 1.6417
   * - mask: 802.11ax 80 MHz spectral mask margin at 41 MHz offset, 12 dBm average output, high mode, from the model
     - at least 0 dB (stretch)
     - model
     - 5.3223
     - 5.0318
     - 3.9488
     - 5.6282
   * - model_op1db: model OP1dB against the transistors, absolute difference
     - at most 0.5 dB
     - model
     - 0.0944
     - 0.2035
     - 0.0828
     - 0.167
   * - model_gain: model gain at compression against the transistors, absolute difference
     - at most 0.5 dB
     - model
     - 0.0027
     - 0.0019
     - 0.0066
     - 0.0073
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
     - 0.8167
     - 0.8757
     - 0.6069
     - 0.5798
   * - stress_sequence: least margin of any device to its rated voltage through a sequenced wake-up and power-down in high mode at full drive (+8 dBm available)
     - at least 0 V
     - extracted core
     - 0.2177
     - 0.1684
     - 0.1684
     - 0.2576
   * - stress_temperatures: least margin of any device to its rated voltage under full drive, every mode and power-down, at -40 C and 85 C
     - at least 0 V
     - extracted core
     - 0.2506
     - 0.1765
     - 0.1765
     - 0.3481
   * - op1db_mismatch: high-mode OP1dB at every one of 30 fixed-seed mismatch samples, every corner
     - at least 13 dBm
     - extracted core
     - 16.926
     - 15.185
     - 14.449
     - 16.641
   * - replica_mismatch: sigma over mean of the vbias replica current over 30 fixed-seed mismatch samples, every corner
     - at most 0.015
     - extracted core
     - 0.0099862
     - 0.013389
     - 0.0077855
     - 0.0077441
   * - vcas_before_cas: highest vcas while bias_en is high and cas_en low, enables through the kit's buffer, every cell off
     - at most 0.1 V
     - extracted core
     - 0.0003
     - 0.0001
     - 0.0006
     - 0.0013
   * - vcas_cas_step: rise of vcas from just before cas_en to its level before the cells switch on (after a slow VDDPA ramp, its final level)
     - at least 1.4 V
     - extracted core
     - 1.6941
     - 1.6524
     - 1.6077
     - 1.5801
   * - quiescent_corners: high-mode quiescent power from every supply of the macro, design target at every corner
     - at most 100 mW (stretch)
     - extracted core
     - 52.02
     - 49.28
     - 49.795
     - 58.681
   * - vcas_loop: least phase margin of the vcas follower loop, probed between sense and force, with no cell, the 1x cell and every cell on
     - at least 45 deg
     - extracted core
     - 68.729
     - 133.88
     - 79.46
     - 64.131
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
     - 0.0053
     - 0.0016
     - 0.0009
     - 0.0024
   * - model_gain_low: low-mode model gain at compression against the transistors, absolute difference
     - at most 0.5 dB
     - model
     - 0.0008
     - 0.0012
     - 0.0018
     - 0.0027
   * - gain_low: low-mode small-signal gain at 2.45 GHz, one unit on at low mode's own density
     - at least 0 dB
     - extracted core
     - 2.6154
     - 3.8045
     - 2.1773
     - 1.1202
   * - evm_limited_power: high-mode average output power at which the model's EVM reaches 2.51%, design target at every corner
     - at least 8 dBm (stretch)
     - model
     - 9.8599
     - 9.5396
     - 5.9038
     - 9.7622
   * - pae_order_med: medium-mode PAE over high-mode PAE under the 802.11ax signal at medium mode's EVM-limited output power, from the model
     - at least 1
     - model
     - 1.5207
     - 1.4739
     - 1.5474
     - 1.4261
   * - pae_order_med_aim: medium-mode PAE over high-mode PAE at medium mode's EVM-limited output power, design target at every corner
     - at least 1.5 (stretch)
     - model
     - 1.5207
     - 1.4739
     - 1.5474
     - 1.4261

Modes under the 802.11ax signal
-------------------------------

Every figure in this section is from the signoff run of make signoff on commit e88ae83, extracted core. It comes from the model of each mode (benches model_low, model_med and model), fitted at each corner to transistor runs on the extracted core of pa_core, under the 80 MHz 256-QAM 802.11ax signal of the evm row. The EVM-limited output is the mean output power at 2.51% EVM, the mask-limited output is the mean output at 0 dB margin to the 802.11ax 80 MHz spectral mask, and the supply power is the mean power drawn from every supply of the macro. A figure that the model did not reach is marked not reached.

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
     - 4.8120
     - 10.0769
     - -1.3986
     - -0.6265
     - 0.2677
     - 24.0052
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
     - -3.6411
     - 12.7417
     - 17.3730
     - 15.9892
     - 19.3436
     - 1.1952
     - 29.9859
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
     - 9.8599
     - 14.0933
     - 18.9007
     - 17.1416
     - 24.1922
     - 12.7705
     - 73.5730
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
     - 3.6216
     - 9.5852
     - -2.3644
     - 0.7644
     - 0.3011
     - 22.1671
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
     - 0.6724
     - 12.1870
     - 17.1511
     - 14.3733
     - 19.9695
     - 3.2433
     - 31.6201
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
     - 9.5396
     - 13.9214
     - 18.7508
     - 15.9967
     - 25.9439
     - 13.1396
     - 66.9614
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
     - 7.3092
     - -3.6903
     - -1.1119
     - 0.1449
     - 21.3890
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
     - 10.1997
     - 15.6991
     - 11.7119
     - 12.9167
     - 1.1493
     - 27.7258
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
     - 13.4966
     - 18.1516
     - 14.9714
     - 23.0053
     - 6.4015
     - 58.8375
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
     - -7.9546
     - 3.6333
     - 8.7274
     - -1.4852
     - -2.6881
     - 0.1002
     - 27.0523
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
     - -4.0952
     - 12.1323
     - 16.7177
     - 15.1288
     - 14.4254
     - 0.8909
     - 33.2916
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
     - 9.7622
     - 14.0376
     - 18.6268
     - 16.9923
     - 21.6114
     - 11.2049
     - 80.9404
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
     - 1.5207
     - 0.5637
   * - ss_cold
     - 1.4739
     - 0.7314
   * - ss_hot
     - 1.5474
     - 0.4897
   * - ff_hot
     - 1.4261
     - 0.2604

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
     - 23.0 to 24.0
   * - -7.90 to -3.64
     - medium
     - 28.3 to 30.0
   * - -3.64 to 9.86
     - high
     - 53.5 to 73.6

.. list-table:: Mode selection at ss_cold
   :header-rows: 1

   * - mean output (dBm)
     - mode
     - mean supply power (mW)
   * - -20.00 to -9.09
     - low
     - 21.6 to 22.2
   * - -9.09 to 0.67
     - medium
     - 26.5 to 31.6
   * - 0.67 to 9.54
     - high
     - 52.0 to 67.0

.. list-table:: Mode selection at ss_hot
   :header-rows: 1

   * - mean output (dBm)
     - mode
     - mean supply power (mW)
   * - -20.00 to -10.29
     - low
     - 21.0 to 21.4
   * - -10.29 to -4.08
     - medium
     - 26.0 to 27.7
   * - -4.08 to 5.90
     - high
     - 51.0 to 58.9

.. list-table:: Mode selection at ff_hot
   :header-rows: 1

   * - mean output (dBm)
     - mode
     - mean supply power (mW)
   * - -20.00 to -7.95
     - low
     - 26.1 to 27.1
   * - -7.95 to -4.10
     - medium
     - 31.7 to 33.3
   * - -4.10 to 9.76
     - high
     - 59.9 to 81.0
