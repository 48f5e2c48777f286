Corner crossings
================

troika_pa is signed off in CI at tt, ss_cold, ss_hot and ff_hot, and each of those corners ties
the supply, the temperature and the passives to the process. Before the corners count as closed,
the specification asks for each block's shortest bench to be run once at the crossings that its
ranges allow (VDDPA 3.0 to 3.6 V, -40 to 85 C). We run eight crossings:

- slow and cold with nominal resistors and capacitors (ss_cold_rc_typ), because ss_cold in CI has
  them high
- fast and hot at the low supply (ff_hot_low_vdd), where OP1dB is least
- fast and cold at the high supply with resistors and capacitors low (ff_cold_high_vdd), where the
  reference's start-up once drove a thin device past its rating
- typical at both ends of the supply (tt_low_vdd, tt_high_vdd)
- passives against transistors, slow and cold with resistors and capacitors low (ss_cold_rc_low),
  fast and hot at 3.6 V with them high (ff_hot_rc_high), and slow and hot at 3.0 V with them low
  (ss_hot_rc_low)

Two more runs go with them. The startup bench sweeps VDDPA over 3.0, 3.3 and 3.6 V at tt, ss_cold,
ss_hot, ff_hot and ff_cold_high_vdd, so the replica current's supply dependence is read at every
process and temperature, and the tone bench runs over 30 fixed-seed mismatch samples at
ff_hot_low_vdd, where the fast process and the low supply leave OP1dB the least margin. Rows that
run at both ends of the temperature range (stress_sequence, stress_temperatures) do so at every
crossing too.

VDD18 follows the process as in the locked corners, 1.6 V when slow and 1.95 V when fast.

Benches
-------

===================================  ===========  =========================================================================
block                                bench        what it shows
===================================  ===========  =========================================================================
pa_bias reference and replicas       startup      reference start-up, vcas settling, vcas droop when every unit switches on
pa_vcas_follower                     loop         phase margin with no cell, the 1x cell and every cell on
pa_match_in, pa_match_out, pa_core   ac           mode gains and input match
amplifier under drive                tone         OP1dB, PAE, Psat, least input-device Vds
device ratings                       stress       least margin to a rating at full drive and in power-down
device ratings through the sequence  stress_wake  least margin through a sequenced wake-up and power-down at full drive
pa_enable with pa_seq                wake         co-simulated wake-up, mode steps, split mode change
behavioural model                    model        EVM at 3 dBm, mask margin, the model against the transistors
===================================  ===========  =========================================================================

Running
-------

``make crossings`` builds the co-simulated sequencer, runs ``signoff sim`` on
crossings/pa_crossings.toml once for each crossing and for the supply sweep and the mismatch run,
and regenerates the results section of this note from build/crossings. That configuration includes
signoff/pa.toml and adds only the crossing corners, because CI runs every configuration in
signoff/. CROSSING_JOBS runs (three by default) go at once with one ngspice thread each.

``signoff sim`` exits with 1 when a row is missed or a bench fails. The target then fails too, but
only after the note is written, so every result is kept. The limits are the specification's,
except the project's own rows in signoff/pa.toml (vcas_loop, ref_loop, mode_glitch,
stress_sequence and stress_temperatures). The supply sweep is judged against the 3% design target
for the replica current from 3.0 to 3.6 V, and the mismatch run against the specification's 13 dBm
at every sample and the design target of 13.5 dBm for the mean less three sigma. Figures
without a row are printed for reading.

Findings
--------

These are read from the logs of the run in the results section below, so they are from the
extracted core of pa_core with the bias, the gate compensation and the networks from their
schematics. The crossings ran on commit aa91262. The results section names commit 1b263a4, on
which the note was generated, and the two differ only in documents and in pa/crossings.py, which
now reads a shortened summary line whole from the bench's logs.

- Every row is met at every crossing. High-mode gain is at least 13.7 dB (ff_hot_low_vdd), OP1dB
  at least 13.89 dBm (ss_hot_rc_low), PAE at OP1dB at least 24.5% (ss_hot_rc_low), EVM at 3 dBm
  at most 1.91% (ff_hot_rc_high), the stress margin at least 0.20 V (ss_cold_rc_typ) and
  wake-up at most 669 ns.
- The modes hold at every crossing. Low mode's gain is at least 0.90 dB (ff_hot_low_vdd), the
  least mode step is 4.94 dB (ff_cold_high_vdd), and the gain through every mode step stays within
  0.87 dB of the band between the settled gains (tt_high_vdd, row mode_step_gain at 1 dB).
- Medium mode's PAE under the signal against high mode's is 1.40 to 1.53, over the 1.0 row, and
  under the 1.5 design target at five crossings (least at ff_hot_low_vdd). Medium mode's
  EVM-limited output is -4.7 to 1.2 dBm and low mode's -10.0 to -7.8 dBm.
- The start-up stays inside its ratings. stress_sequence is at least 0.169 V (tt_high_vdd at
  -40 C), over the 0.15 V design target.
- The replica current is flat in supply. From 3.0 to 3.6 V it moves by at most 0.51% from its
  3.3 V value at tt, ss_cold, ss_hot, ff at 85 C and ff_cold_high_vdd (supply sweep below), inside
  the 3% design target.
- The replica current does not follow the resistors: 833.1 uA at ss_cold_rc_low and ss_cold,
  777.0 uA at ss_hot_rc_low and ss_hot, 835.1 uA at ff_hot_rc_high and ff_hot. The threshold
  reference still follows them (42.3 uA at ss_cold_rc_low, 22.0 uA at ff_hot_rc_high), but it
  sets only vcas.
- Over 30 mismatch samples at ff_hot_low_vdd OP1dB is at least 15.02 dBm, mean 15.10 and sigma
  0.059 dB, so the mean less three sigma is 14.92 dBm, over the 13.5 dBm design target.
- The 14.5 dBm OP1dB design target is missed at ss_hot_rc_low (13.89 dBm) and just missed at
  ss_cold_rc_low (14.49 dBm), and met at every other crossing. It stands in
  ``signoff/pending`` with the attempts (Design failures, section OP1dB at ss_hot with capacitors
  low).
- The reference settles in at most 167 ns (ff_hot_rc_high), inside the 300 ns row and the 200 ns
  design target.
- The vcas loop keeps at least 58.0 degrees (ff_hot_rc_high), against the 45-degree design target
  at the crossings.
- The stretch rows are printed. The mask margin at 12 dBm stays positive but falls to 0.43 dB at
  ss_hot_rc_low. The EVM-limited output power is under the 8 dBm design target at ff_hot_rc_high
  (5.2 dBm), ss_hot_rc_low (7.1 dBm) and ss_cold_rc_low (7.9 dBm), and 8.1 to 10.6 dBm at the other
  crossings.
- vcas droops by 75 mV at ss_cold_rc_typ and 67 mV at ss_cold_rc_low when every unit switches on,
  above the 50 mV design target, which has no row.

.. Everything below is generated by make crossings.

Results
-------

Every figure below is from the extraction of pa_core with every other block from its schematic (signoff labels such a mixed netlist the schematic), from the runs of ``make crossings`` on commit 1b263a4. Their decks and logs are under build/crossings/CROSSING/spec/BENCH/CROSSING.

================  =======  =====  ======  ===========  =====================
crossing          process  VDDPA  VDD18   temperature  resistors, capacitors
================  =======  =====  ======  ===========  =====================
ss_cold_rc_typ    ss       3.0 V  1.6 V   -40 C        nominal
ff_hot_low_vdd    ff       3.0 V  1.95 V  85 C         low
ss_cold_rc_low    ss       3.0 V  1.6 V   -40 C        low
ff_hot_rc_high    ff       3.6 V  1.95 V  85 C         high
ss_hot_rc_low     ss       3.0 V  1.6 V   85 C         low
ff_cold_high_vdd  ff       3.6 V  1.95 V  -40 C        low
tt_low_vdd        tt       3.0 V  1.8 V   27 C         nominal
tt_high_vdd       tt       3.6 V  1.8 V   27 C         nominal
================  =======  =====  ======  ===========  =====================

ss_cold_rc_typ
~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model model_med model_low --corner ss_cold_rc_typ --samples 0 -j 1 --out build/crossings/ss_cold_rc_typ

It exited with 0 after 24.1 min.

====================  ===========================  ==========  ============================================================  =====================
bench                 figure                       value       limit (row)                                                   result
====================  ===========================  ==========  ============================================================  =====================
startup               iref_ua                      35.702
startup               iref_replica_ua              833.08
startup               iref_slow_ua                 35.702
startup               iref_replica_slow_ua         763.13
startup               settle_ns                    157.17      at most 300 (startup)                                         met
startup               vcas_settle_ns               3.5222
startup               vcas_v                       1.6401
startup               vcas_droop_mv                75.483
startup               vcas_recover_ns              150.13
loop                  vcas_one_v                   1.6401
loop                  vcas_all_v                   1.6401
loop                  vcas_none_v                  1.6401
loop                  pm_one_deg                   145
loop                  gm_one_db                    34.816
loop                  unity_one_mhz                59.612
loop                  pm_all_deg                   129.12
loop                  gm_all_db                    37.427
loop                  unity_all_mhz                22.855
loop                  pm_none_deg                  152.3
loop                  gm_none_db                   33.159
loop                  unity_none_mhz               159.05
loop                  loop_pm_deg                  129.12      at least 45 (vcas_loop)                                       met
loop                  loop_gm_db                   33.159
ac                    gain_high_db                 17.081      at least 10 (gain_high)                                       met
ac                    gain_med_db                  9.2324
ac                    gain_low_db                  3.5865      at least 0 (gain_low)                                         met
ac                    s11_db                       -28.971
ac                    imbalance_db                 6.6613e-14
tone                  gain_ss_db                   17.032
tone                  op1db_dbm                    15.12       at least 13 (op1db_high)                                      met
tone                  gain_comp_db                 16.032
tone                  pae_op1db_pct                30.51       at least 15 (pae_op1db)                                       met
tone                  psat_dbm                     17.804
tone                  vds_min_op1db_v              0.2734
tone                  am_pm_deg                    1.1717
tone                  am_pm_gate_deg               -0.9606
tone                  am_pm_mid_deg                -0.7791
tone                  am_pm_drain_deg              2.9113
stress                margin_v                     0.2042      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=-40       margin_v                     0.2042      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=85        margin_v                     0.2567      at least 0 (stress); at least 0 (stress_temperatures)         met
stress_wake temp=-40  margin_v                     0.1978      at least 0 (stress_sequence)                                  met
stress_wake temp=85   margin_v                     0.2506      at least 0 (stress_sequence)                                  met
wake                  wake_ns                      643.27      at most 1000 (wakeup)                                         met
wake                  gain_high_db                 17.061
wake                  gain_med_db                  9.2338
wake                  gain_low_db                  3.6054
wake                  mode_order_db                5.6284      at least 3 (function_typical); at least 3 (function)          met
wake                  step_peak_db                 0.002
wake                  en4_step_peak_v              0           at most 0.5 (mode_glitch)                                     met
wake                  excursion_high_to_medium_db  0.1075
wake                  excursion_medium_to_low_db   0.7919
wake                  excursion_low_to_high_db     0.3606
wake                  excursion_high_to_low_db     0.1736
wake                  excursion_low_to_medium_db   0.1327
wake                  excursion_medium_to_high_db  0.1651
wake                  mode_step_gain_db            0.7919      at most 1 (mode_step_gain)                                    met
model                 gain_ss_db                   17.0510
model                 noise_dbm_hz                 -153.3136
model                 model_ip1db_dbm              -0.7172
model                 model_op1db_dbm              15.3339
model                 model_gain_comp_db           16.0510
model                 held_drive_dbm               -0.7172
model                 held_gain_db                 16.0544
model                 held_drift_db                0.0001
model                 gcomp_err_db                 0.0034      at most 0.5 (model_gain)                                      met
model                 held_phase_dev_deg           0.1936
model                 point_gain_dev_db            0.0092
model                 point_gain_dev_at_dbm        3.0000
model                 point_phase_dev_deg          0.4592
model                 point_phase_dev_at_dbm       3.0000
model                 point_supply_dev_pct         0.2270
model                 point_supply_dev_at_dbm      11.0000
model                 transistor_op1db_dbm         15.2602
model                 op1db_err_db                 0.0736      at most 0.5 (model_op1db)                                     met
model                 op1db_dbm                    15.3339
model                 psat_dbm                     18.1672
model                 clean_mask_margin_db         36.5585
model                 clean_evm_pct                0.0000
model                 papr_db                      10.7915
model                 evm_input_dbm                -13.8167
model                 evm_above_sweep_pct          0.0000
model                 evm_pct                      1.3334      at most 2.51 (evm)                                            met
model                 evm_limited_pout_dbm         8.7524      at least 8 (evm_limited_power)                                met (stretch)
model                 mask_limited_pout_dbm        13.2407
model                 mask_margin_db               2.9510      at least 0 (mask)                                             met (stretch)
model                 acpr_dbc                     -27.7374
model                 mask_input_dbm               -3.9989
model                 mask_above_sweep_pct         0.0000
model                 pae_evm_limit_pct            11.5043
model                 supply_evm_limit_mw          63.7587
model                 pae_mask_limit_pct           23.8043
model                 supply_mask_limit_mw         86.1175
model_med             gain_ss_db                   9.2304
model_med             noise_dbm_hz                 -159.6127
model_med             model_ip1db_dbm              5.7901
model_med             model_op1db_dbm              14.0204
model_med             model_gain_comp_db           8.2304
model_med             held_drive_dbm               5.7901
model_med             held_gain_db                 8.2367
model_med             held_drift_db                0.0089
model_med             gcomp_err_db                 0.0063      at most 0.5 (model_gain_med)                                  met
model_med             held_phase_dev_deg           0.6442
model_med             point_gain_dev_db            0.0077
model_med             point_gain_dev_at_dbm        13.0000
model_med             point_phase_dev_deg          0.4308
model_med             point_phase_dev_at_dbm       13.0000
model_med             point_supply_dev_pct         0.3533
model_med             point_supply_dev_at_dbm      11.0000
model_med             transistor_op1db_dbm         13.9041
model_med             op1db_err_db                 0.1164
model_med             op1db_dbm                    14.0204
model_med             psat_dbm                     16.7310
model_med             clean_mask_margin_db         36.5585
model_med             clean_evm_pct                0.0000
model_med             papr_db                      10.7915
model_med             evm_input_dbm                -5.9756
model_med             evm_above_sweep_pct          0.0000
model_med             evm_pct                      2.7166
model_med             evm_limited_pout_dbm         0.9429
model_med             mask_limited_pout_dbm        11.8638
model_med             mask_margin_db               -0.3394
model_med             acpr_dbc                     -24.4606
model_med             mask_input_dbm               4.2440
model_med             mask_above_sweep_pct         0.0000
model_med             pae_evm_limit_pct            3.4136
model_med             supply_evm_limit_mw          31.7831
model_med             pae_mask_limit_pct           19.2559
model_med             supply_mask_limit_mw         66.6324
model_med             next_mode_pae_pct            2.3347
model_med             pae_order                    1.4621      at least 1 (pae_order_med); at least 1.5 (pae_order_med_aim)  met; missed (stretch)
model_low             gain_ss_db                   3.6080
model_low             noise_dbm_hz                 -163.5949
model_low             model_ip1db_dbm              -4.8348
model_low             model_op1db_dbm              -2.2268
model_low             model_gain_comp_db           2.6080
model_low             held_drive_dbm               -4.8348
model_low             held_gain_db                 2.6067
model_low             held_drift_db                0.0002
model_low             gcomp_err_db                 0.0013      at most 0.5 (model_gain_low)                                  met
model_low             held_phase_dev_deg           0.0410
model_low             point_gain_dev_db            0.0173
model_low             point_gain_dev_at_dbm        19.0000
model_low             point_phase_dev_deg          0.3750
model_low             point_phase_dev_at_dbm       11.0000
model_low             point_supply_dev_pct         0.0870
model_low             point_supply_dev_at_dbm      9.0000
model_low             transistor_op1db_dbm         -2.1795
model_low             op1db_err_db                 0.0473
model_low             op1db_dbm                    -2.2268
model_low             psat_dbm                     9.5059
model_low             clean_mask_margin_db         36.5585
model_low             clean_evm_pct                0.0000
model_low             papr_db                      10.7915
model_low             evm_input_dbm                2.3753
model_low             evm_above_sweep_pct          0.0000
model_low             evm_pct                      10.5490
model_low             evm_limited_pout_dbm         -8.9370
model_low             mask_limited_pout_dbm        3.5024
model_low             pae_evm_limit_pct            0.2997
model_low             supply_evm_limit_mw          22.2733
model_low             pae_mask_limit_pct           0.5260
model_low             supply_mask_limit_mw         33.3123
model_low             next_mode_pae_pct            0.4226
model_low             pae_order                    0.7091
====================  ===========================  ==========  ============================================================  =====================

ff_hot_low_vdd
~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model model_med model_low --corner ff_hot_low_vdd --samples 0 -j 1 --out build/crossings/ff_hot_low_vdd

It exited with 0 after 22.7 min.

====================  ===========================  ==========  ============================================================  =====================
bench                 figure                       value       limit (row)                                                   result
====================  ===========================  ==========  ============================================================  =====================
startup               iref_ua                      30.204
startup               iref_replica_ua              827.61
startup               iref_slow_ua                 30.204
startup               iref_replica_slow_ua         757.94
startup               settle_ns                    162.2       at most 300 (startup)                                         met
startup               vcas_settle_ns               6.5186
startup               vcas_v                       1.505
startup               vcas_droop_mv                5.6671
startup               vcas_recover_ns              0
loop                  vcas_one_v                   1.505
loop                  vcas_all_v                   1.505
loop                  vcas_none_v                  1.505
loop                  pm_one_deg                   76.745
loop                  gm_one_db                    30.211
loop                  unity_one_mhz                160.68
loop                  pm_all_deg                   72.073
loop                  gm_all_db                    35.419
loop                  unity_all_mhz                91.018
loop                  pm_none_deg                  86.997
loop                  gm_none_db                   25.385
loop                  unity_none_mhz               209.93
loop                  loop_pm_deg                  72.073      at least 45 (vcas_loop)                                       met
loop                  loop_gm_db                   25.385
ac                    gain_high_db                 13.674      at least 10 (gain_high)                                       met
ac                    gain_med_db                  5.8766
ac                    gain_low_db                  0.90477     at least 0 (gain_low)                                         met
ac                    s11_db                       -37.511
ac                    imbalance_db                 4.4906e-12
tone                  gain_ss_db                   13.681
tone                  op1db_dbm                    15.107      at least 13 (op1db_high)                                      met
tone                  gain_comp_db                 12.681
tone                  pae_op1db_pct                28.228      at least 15 (pae_op1db)                                       met
tone                  psat_dbm                     16.724
tone                  vds_min_op1db_v              0.3075
tone                  am_pm_deg                    4.2483
tone                  am_pm_gate_deg               -0.4588
tone                  am_pm_mid_deg                1.2036
tone                  am_pm_drain_deg              3.5034
stress                margin_v                     0.3734      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=-40       margin_v                     0.3427      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=85        margin_v                     0.3734      at least 0 (stress); at least 0 (stress_temperatures)         met
stress_wake temp=-40  margin_v                     0.3373      at least 0 (stress_sequence)                                  met
stress_wake temp=85   margin_v                     0.3688      at least 0 (stress_sequence)                                  met
wake                  wake_ns                      633.47      at most 1000 (wakeup)                                         met
wake                  gain_high_db                 13.712
wake                  gain_med_db                  5.9512
wake                  gain_low_db                  1.0044
wake                  mode_order_db                4.9468      at least 3 (function_typical); at least 3 (function)          met
wake                  step_peak_db                 0.0017
wake                  en4_step_peak_v              0           at most 0.5 (mode_glitch)                                     met
wake                  excursion_high_to_medium_db  0.1575
wake                  excursion_medium_to_low_db   0.558
wake                  excursion_low_to_high_db     0.272
wake                  excursion_high_to_low_db     0.2059
wake                  excursion_low_to_medium_db   0.1098
wake                  excursion_medium_to_high_db  0.1521
wake                  mode_step_gain_db            0.558       at most 1 (mode_step_gain)                                    met
model                 gain_ss_db                   13.7176
model                 noise_dbm_hz                 -154.2058
model                 model_ip1db_dbm              2.4761
model                 model_op1db_dbm              15.1937
model                 model_gain_comp_db           12.7176
model                 held_drive_dbm               2.4761
model                 held_gain_db                 12.7139
model                 held_drift_db                0.0001
model                 gcomp_err_db                 0.0038      at most 0.5 (model_gain)                                      met
model                 held_phase_dev_deg           0.2697
model                 point_gain_dev_db            0.0204
model                 point_gain_dev_at_dbm        11.0000
model                 point_phase_dev_deg          0.7206
model                 point_phase_dev_at_dbm       9.0000
model                 point_supply_dev_pct         0.1379
model                 point_supply_dev_at_dbm      5.0000
model                 transistor_op1db_dbm         15.0339
model                 op1db_err_db                 0.1599      at most 0.5 (model_op1db)                                     met
model                 op1db_dbm                    15.1937
model                 psat_dbm                     17.1521
model                 clean_mask_margin_db         36.5585
model                 clean_evm_pct                0.0000
model                 papr_db                      10.7915
model                 evm_input_dbm                -10.5383
model                 evm_above_sweep_pct          0.0000
model                 evm_pct                      1.5928      at most 2.51 (evm)                                            met
model                 evm_limited_pout_dbm         8.0757      at least 8 (evm_limited_power)                                met (stretch)
model                 mask_limited_pout_dbm        12.3833
model                 mask_margin_db               0.8631      at least 0 (mask)                                             met (stretch)
model                 acpr_dbc                     -25.5066
model                 mask_input_dbm               -0.7060
model                 mask_above_sweep_pct         0.0000
model                 pae_evm_limit_pct            9.9717
model                 supply_evm_limit_mw          61.4397
model                 pae_mask_limit_pct           19.9836
model                 supply_mask_limit_mw         81.8003
model_med             gain_ss_db                   5.9678
model_med             noise_dbm_hz                 -160.0240
model_med             model_ip1db_dbm              8.6887
model_med             model_op1db_dbm              13.6564
model_med             model_gain_comp_db           4.9678
model_med             held_drive_dbm               8.6887
model_med             held_gain_db                 4.9920
model_med             held_drift_db                0.0006
model_med             gcomp_err_db                 0.0242      at most 0.5 (model_gain_med)                                  met
model_med             held_phase_dev_deg           1.3353
model_med             point_gain_dev_db            0.0138
model_med             point_gain_dev_at_dbm        9.0000
model_med             point_phase_dev_deg          0.7593
model_med             point_phase_dev_at_dbm       9.0000
model_med             point_supply_dev_pct         0.9512
model_med             point_supply_dev_at_dbm      19.0000
model_med             transistor_op1db_dbm         13.6272
model_med             op1db_err_db                 0.0292
model_med             op1db_dbm                    13.6564
model_med             psat_dbm                     15.3268
model_med             clean_mask_margin_db         36.5585
model_med             clean_evm_pct                0.0000
model_med             papr_db                      10.7915
model_med             evm_input_dbm                -3.1250
model_med             evm_above_sweep_pct          0.0000
model_med             evm_pct                      4.5621
model_med             evm_limited_pout_dbm         -4.6440
model_med             mask_limited_pout_dbm        10.6978
model_med             mask_margin_db               -3.0539
model_med             acpr_dbc                     -21.5878
model_med             mask_input_dbm               7.7039
model_med             mask_above_sweep_pct         0.0000
model_med             pae_evm_limit_pct            0.9485
model_med             supply_evm_limit_mw          26.8771
model_med             pae_mask_limit_pct           13.6400
model_med             supply_mask_limit_mw         60.4388
model_med             next_mode_pae_pct            0.6760
model_med             pae_order                    1.4031      at least 1 (pae_order_med); at least 1.5 (pae_order_med_aim)  met; missed (stretch)
model_low             gain_ss_db                   1.0209
model_low             noise_dbm_hz                 -163.1624
model_low             model_ip1db_dbm              -1.7434
model_low             model_op1db_dbm              -1.7225
model_low             model_gain_comp_db           0.0209
model_low             held_drive_dbm               -1.7434
model_low             held_gain_db                 0.0238
model_low             held_drift_db                0.0007
model_low             gcomp_err_db                 0.0028      at most 0.5 (model_gain_low)                                  met
model_low             held_phase_dev_deg           0.0725
model_low             point_gain_dev_db            0.0245
model_low             point_gain_dev_at_dbm        19.0000
model_low             point_phase_dev_deg          0.3187
model_low             point_phase_dev_at_dbm       19.0000
model_low             point_supply_dev_pct         0.0653
model_low             point_supply_dev_at_dbm      19.0000
model_low             transistor_op1db_dbm         -1.7117
model_low             op1db_err_db                 0.0108
model_low             op1db_dbm                    -1.7225
model_low             psat_dbm                     7.6185
model_low             clean_mask_margin_db         36.5585
model_low             clean_evm_pct                0.0000
model_low             papr_db                      10.7915
model_low             evm_input_dbm                5.2463
model_low             evm_above_sweep_pct          0.0000
model_low             evm_pct                      13.5831
model_low             evm_limited_pout_dbm         -8.1929
model_low             mask_limited_pout_dbm        2.3433
model_low             pae_evm_limit_pct            0.0849
model_low             supply_evm_limit_mw          21.9821
model_low             pae_mask_limit_pct           -2.8886
model_low             supply_mask_limit_mw         30.8749
model_low             next_mode_pae_pct            0.4379
model_low             pae_order                    0.1939
====================  ===========================  ==========  ============================================================  =====================

ss_cold_rc_low
~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model model_med model_low --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low

It exited with 0 after 22.9 min.

====================  ===========================  ==========  ============================================================  =====================
bench                 figure                       value       limit (row)                                                   result
====================  ===========================  ==========  ============================================================  =====================
startup               iref_ua                      42.287
startup               iref_replica_ua              833.07
startup               iref_slow_ua                 42.287
startup               iref_replica_slow_ua         763.12
startup               settle_ns                    155.64      at most 300 (startup)                                         met
startup               vcas_settle_ns               3.4265
startup               vcas_v                       1.6166
startup               vcas_droop_mv                67.047
startup               vcas_recover_ns              142.36
loop                  vcas_one_v                   1.6166
loop                  vcas_all_v                   1.6166
loop                  vcas_none_v                  1.6166
loop                  pm_one_deg                   140.64
loop                  gm_one_db                    34.557
loop                  unity_one_mhz                60.829
loop                  pm_all_deg                   124.77
loop                  gm_all_db                    37.433
loop                  unity_all_mhz                26.069
loop                  pm_none_deg                  150.96
loop                  gm_none_db                   32.679
loop                  unity_none_mhz               112.67
loop                  loop_pm_deg                  124.77      at least 45 (vcas_loop)                                       met
loop                  loop_gm_db                   32.679
ac                    gain_high_db                 16.694      at least 10 (gain_high)                                       met
ac                    gain_med_db                  8.8253
ac                    gain_low_db                  3.1553      at least 0 (gain_low)                                         met
ac                    s11_db                       -33.161
ac                    imbalance_db                 1.2523e-13
tone                  gain_ss_db                   16.696
tone                  op1db_dbm                    14.488      at least 13 (op1db_high)                                      met
tone                  gain_comp_db                 15.696
tone                  pae_op1db_pct                28.205      at least 15 (pae_op1db)                                       met
tone                  psat_dbm                     17.14
tone                  vds_min_op1db_v              0.3331
tone                  am_pm_deg                    0.502
tone                  am_pm_gate_deg               -0.8092
tone                  am_pm_mid_deg                -0.9413
tone                  am_pm_drain_deg              2.2525
stress                margin_v                     0.2388      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=-40       margin_v                     0.2388      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=85        margin_v                     0.2874      at least 0 (stress); at least 0 (stress_temperatures)         met
stress_wake temp=-40  margin_v                     0.2255      at least 0 (stress_sequence)                                  met
stress_wake temp=85   margin_v                     0.2743      at least 0 (stress_sequence)                                  met
wake                  wake_ns                      641.63      at most 1000 (wakeup)                                         met
wake                  gain_high_db                 16.73
wake                  gain_med_db                  8.8869
wake                  gain_low_db                  3.2306
wake                  mode_order_db                5.6563      at least 3 (function_typical); at least 3 (function)          met
wake                  step_peak_db                 0.001
wake                  en4_step_peak_v              0           at most 0.5 (mode_glitch)                                     met
wake                  excursion_high_to_medium_db  0.1
wake                  excursion_medium_to_low_db   0.7029
wake                  excursion_low_to_high_db     0.3469
wake                  excursion_high_to_low_db     0.161
wake                  excursion_low_to_medium_db   0.1283
wake                  excursion_medium_to_high_db  0.1496
wake                  mode_step_gain_db            0.7029      at most 1 (mode_step_gain)                                    met
model                 gain_ss_db                   16.7360
model                 noise_dbm_hz                 -153.4218
model                 model_ip1db_dbm              -1.0797
model                 model_op1db_dbm              14.6562
model                 model_gain_comp_db           15.7360
model                 held_drive_dbm               -1.0797
model                 held_gain_db                 15.7412
model                 held_drift_db                0.0004
model                 gcomp_err_db                 0.0052      at most 0.5 (model_gain)                                      met
model                 held_phase_dev_deg           0.1148
model                 point_gain_dev_db            0.0206
model                 point_gain_dev_at_dbm        7.0000
model                 point_phase_dev_deg          0.7881
model                 point_phase_dev_at_dbm       7.0000
model                 point_supply_dev_pct         0.3484
model                 point_supply_dev_at_dbm      9.0000
model                 transistor_op1db_dbm         14.6886
model                 op1db_err_db                 0.0324      at most 0.5 (model_op1db)                                     met
model                 op1db_dbm                    14.6562
model                 psat_dbm                     17.5158
model                 clean_mask_margin_db         36.5585
model                 clean_evm_pct                0.0000
model                 papr_db                      10.7915
model                 evm_input_dbm                -13.4993
model                 evm_above_sweep_pct          0.0000
model                 evm_pct                      1.3276      at most 2.51 (evm)                                            met
model                 evm_limited_pout_dbm         7.8745      at least 8 (evm_limited_power)                                missed (stretch)
model                 mask_limited_pout_dbm        12.4067
model                 mask_margin_db               0.8865      at least 0 (mask)                                             met (stretch)
model                 acpr_dbc                     -25.5996
model                 mask_input_dbm               -3.4696
model                 mask_above_sweep_pct         0.0000
model                 pae_evm_limit_pct            9.7627
model                 supply_evm_limit_mw          61.2873
model                 pae_mask_limit_pct           21.1001
model                 supply_mask_limit_mw         80.0527
model_med             gain_ss_db                   8.8986
model_med             noise_dbm_hz                 -159.6698
model_med             model_ip1db_dbm              5.5640
model_med             model_op1db_dbm              13.4626
model_med             model_gain_comp_db           7.8986
model_med             held_drive_dbm               5.5640
model_med             held_gain_db                 7.9031
model_med             held_drift_db                0.0023
model_med             gcomp_err_db                 0.0045      at most 0.5 (model_gain_med)                                  met
model_med             held_phase_dev_deg           0.4710
model_med             point_gain_dev_db            0.0097
model_med             point_gain_dev_at_dbm        7.0000
model_med             point_phase_dev_deg          0.4206
model_med             point_phase_dev_at_dbm       9.0000
model_med             point_supply_dev_pct         0.3894
model_med             point_supply_dev_at_dbm      17.0000
model_med             transistor_op1db_dbm         13.3666
model_med             op1db_err_db                 0.0960
model_med             op1db_dbm                    13.4626
model_med             psat_dbm                     16.1607
model_med             clean_mask_margin_db         36.5585
model_med             clean_evm_pct                0.0000
model_med             papr_db                      10.7915
model_med             evm_input_dbm                -5.6038
model_med             evm_above_sweep_pct          0.0000
model_med             evm_pct                      2.6844
model_med             evm_limited_pout_dbm         1.1216
model_med             mask_limited_pout_dbm        11.3579
model_med             mask_margin_db               -1.5633
model_med             acpr_dbc                     -23.1952
model_med             mask_input_dbm               4.9758
model_med             mask_above_sweep_pct         0.0000
model_med             pae_evm_limit_pct            3.4697
model_med             supply_evm_limit_mw          32.1741
model_med             pae_mask_limit_pct           17.7278
model_med             supply_mask_limit_mw         63.2200
model_med             next_mode_pae_pct            2.4110
model_med             pae_order                    1.4391      at least 1 (pae_order_med); at least 1.5 (pae_order_med_aim)  met; missed (stretch)
model_low             gain_ss_db                   3.2547
model_low             noise_dbm_hz                 -163.6261
model_low             model_ip1db_dbm              -4.4331
model_low             model_op1db_dbm              -2.1783
model_low             model_gain_comp_db           2.2547
model_low             held_drive_dbm               -4.4330
model_low             held_gain_db                 2.2530
model_low             held_drift_db                0.0002
model_low             gcomp_err_db                 0.0017      at most 0.5 (model_gain_low)                                  met
model_low             held_phase_dev_deg           0.0439
model_low             point_gain_dev_db            0.0181
model_low             point_gain_dev_at_dbm        15.0000
model_low             point_phase_dev_deg          0.5174
model_low             point_phase_dev_at_dbm       7.0000
model_low             point_supply_dev_pct         0.4207
model_low             point_supply_dev_at_dbm      15.0000
model_low             transistor_op1db_dbm         -2.1540
model_low             op1db_err_db                 0.0243
model_low             op1db_dbm                    -2.1783
model_low             psat_dbm                     9.2543
model_low             clean_mask_margin_db         36.5585
model_low             clean_evm_pct                0.0000
model_low             papr_db                      10.7915
model_low             evm_input_dbm                2.8747
model_low             evm_above_sweep_pct          0.0000
model_low             evm_pct                      11.2150
model_low             evm_limited_pout_dbm         -8.8726
model_low             mask_limited_pout_dbm        3.1987
model_low             pae_evm_limit_pct            0.2761
model_low             supply_evm_limit_mw          22.6382
model_low             pae_mask_limit_pct           0.0192
model_low             supply_mask_limit_mw         32.7437
model_low             next_mode_pae_pct            0.4186
model_low             pae_order                    0.6596
====================  ===========================  ==========  ============================================================  =====================

ff_hot_rc_high
~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model model_med model_low --corner ff_hot_rc_high --samples 0 -j 1 --out build/crossings/ff_hot_rc_high

It exited with 0 after 23.8 min.

====================  ===========================  ==========  ============================================================  =====================
bench                 figure                       value       limit (row)                                                   result
====================  ===========================  ==========  ============================================================  =====================
startup               iref_ua                      21.999
startup               iref_replica_ua              835.11
startup               iref_slow_ua                 21.999
startup               iref_replica_slow_ua         764.92
startup               settle_ns                    167.03      at most 300 (startup)                                         met
startup               vcas_settle_ns               3.6032
startup               vcas_v                       1.5413
startup               vcas_droop_mv                9.2569
startup               vcas_recover_ns              0
loop                  vcas_one_v                   1.5413
loop                  vcas_all_v                   1.5413
loop                  vcas_none_v                  1.5413
loop                  pm_one_deg                   66.032
loop                  gm_one_db                    33.049
loop                  unity_one_mhz                159.38
loop                  pm_all_deg                   57.98
loop                  gm_all_db                    40.044
loop                  unity_all_mhz                77.91
loop                  pm_none_deg                  84.026
loop                  gm_none_db                   24.284
loop                  unity_none_mhz               225.38
loop                  loop_pm_deg                  57.98       at least 45 (vcas_loop)                                       met
loop                  loop_gm_db                   24.284
ac                    gain_high_db                 14.517      at least 10 (gain_high)                                       met
ac                    gain_med_db                  6.7112
ac                    gain_low_db                  1.6527      at least 0 (gain_low)                                         met
ac                    s11_db                       -24.415
ac                    imbalance_db                 3.1006e-12
tone                  gain_ss_db                   14.473
tone                  op1db_dbm                    17.983      at least 13 (op1db_high)                                      met
tone                  gain_comp_db                 13.473
tone                  pae_op1db_pct                34.283      at least 15 (pae_op1db)                                       met
tone                  psat_dbm                     19.099
tone                  vds_min_op1db_v              0.2892
tone                  am_pm_deg                    7.3987
tone                  am_pm_gate_deg               -1.2208
tone                  am_pm_mid_deg                3.0369
tone                  am_pm_drain_deg              5.5827
stress                margin_v                     0.3181      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=-40       margin_v                     0.2824      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=85        margin_v                     0.3181      at least 0 (stress); at least 0 (stress_temperatures)         met
stress_wake temp=-40  margin_v                     0.216       at least 0 (stress_sequence)                                  met
stress_wake temp=85   margin_v                     0.2667      at least 0 (stress_sequence)                                  met
wake                  wake_ns                      591.02      at most 1000 (wakeup)                                         met
wake                  gain_high_db                 14.495
wake                  gain_med_db                  6.715
wake                  gain_low_db                  1.6605
wake                  mode_order_db                5.0545      at least 3 (function_typical); at least 3 (function)          met
wake                  step_peak_db                 0.0014
wake                  en4_step_peak_v              0           at most 0.5 (mode_glitch)                                     met
wake                  excursion_high_to_medium_db  0.1751
wake                  excursion_medium_to_low_db   0.6935
wake                  excursion_low_to_high_db     0.2383
wake                  excursion_high_to_low_db     0.2125
wake                  excursion_low_to_medium_db   0.4861
wake                  excursion_medium_to_high_db  0.15
wake                  mode_step_gain_db            0.6935      at most 1 (mode_step_gain)                                    met
model                 gain_ss_db                   14.4811
model                 noise_dbm_hz                 -153.9251
model                 model_ip1db_dbm              4.6298
model                 model_op1db_dbm              18.1109
model                 model_gain_comp_db           13.4811
model                 held_drive_dbm               4.6298
model                 held_gain_db                 13.4703
model                 held_drift_db                0.0013
model                 gcomp_err_db                 0.0108      at most 0.5 (model_gain)                                      met
model                 held_phase_dev_deg           0.4169
model                 point_gain_dev_db            0.0067
model                 point_gain_dev_at_dbm        3.0000
model                 point_phase_dev_deg          0.5097
model                 point_phase_dev_at_dbm       7.0000
model                 point_supply_dev_pct         0.0711
model                 point_supply_dev_at_dbm      7.0000
model                 transistor_op1db_dbm         17.9798
model                 op1db_err_db                 0.1311      at most 0.5 (model_op1db)                                     met
model                 op1db_dbm                    18.1109
model                 psat_dbm                     19.6262
model                 clean_mask_margin_db         36.5585
model                 clean_evm_pct                0.0000
model                 papr_db                      10.7915
model                 evm_input_dbm                -11.3001
model                 evm_above_sweep_pct          0.0000
model                 evm_pct                      1.9147      at most 2.51 (evm)                                            met
model                 evm_limited_pout_dbm         5.2046      at least 8 (evm_limited_power)                                missed (stretch)
model                 mask_limited_pout_dbm        15.2739
model                 mask_margin_db               10.4236     at least 0 (mask)                                             met (stretch)
model                 acpr_dbc                     -33.8937
model                 mask_input_dbm               -2.1378
model                 mask_above_sweep_pct         0.0000
model                 pae_evm_limit_pct            4.7528
model                 supply_evm_limit_mw          67.1278
model                 pae_mask_limit_pct           25.4365
model                 supply_mask_limit_mw         126.2616
model_med             gain_ss_db                   6.7063
model_med             noise_dbm_hz                 -159.9333
model_med             model_ip1db_dbm              9.0084
model_med             model_op1db_dbm              14.7147
model_med             model_gain_comp_db           5.7063
model_med             held_drive_dbm               9.0084
model_med             held_gain_db                 5.7070
model_med             held_drift_db                0.0011
model_med             gcomp_err_db                 0.0006      at most 0.5 (model_gain_med)                                  met
model_med             held_phase_dev_deg           0.0940
model_med             point_gain_dev_db            0.0134
model_med             point_gain_dev_at_dbm        19.0000
model_med             point_phase_dev_deg          0.3922
model_med             point_phase_dev_at_dbm       11.0000
model_med             point_supply_dev_pct         0.6298
model_med             point_supply_dev_at_dbm      19.0000
model_med             transistor_op1db_dbm         14.7153
model_med             op1db_err_db                 0.0006
model_med             op1db_dbm                    14.7147
model_med             psat_dbm                     16.6408
model_med             clean_mask_margin_db         36.5585
model_med             clean_evm_pct                0.0000
model_med             papr_db                      10.7915
model_med             evm_input_dbm                -3.8652
model_med             evm_above_sweep_pct          0.0000
model_med             evm_pct                      4.5985
model_med             evm_limited_pout_dbm         -4.6743
model_med             mask_limited_pout_dbm        11.8530
model_med             mask_margin_db               -0.3416
model_med             acpr_dbc                     -24.4379
model_med             mask_input_dbm               6.0840
model_med             mask_above_sweep_pct         0.0000
model_med             pae_evm_limit_pct            0.8265
model_med             supply_evm_limit_mw          32.2685
model_med             pae_mask_limit_pct           13.9353
model_med             supply_mask_limit_mw         82.3171
model_med             next_mode_pae_pct            0.5579
model_med             pae_order                    1.4815      at least 1 (pae_order_med); at least 1.5 (pae_order_med_aim)  met; missed (stretch)
model_low             gain_ss_db                   1.6612
model_low             noise_dbm_hz                 -163.2073
model_low             model_ip1db_dbm              -2.5678
model_low             model_op1db_dbm              -1.9066
model_low             model_gain_comp_db           0.6612
model_low             held_drive_dbm               -2.5678
model_low             held_gain_db                 0.6628
model_low             held_drift_db                0.0001
model_low             gcomp_err_db                 0.0016      at most 0.5 (model_gain_low)                                  met
model_low             held_phase_dev_deg           0.1040
model_low             point_gain_dev_db            0.0180
model_low             point_gain_dev_at_dbm        13.0000
model_low             point_phase_dev_deg          0.3560
model_low             point_phase_dev_at_dbm       13.0000
model_low             point_supply_dev_pct         0.1605
model_low             point_supply_dev_at_dbm      13.0000
model_low             transistor_op1db_dbm         -1.8736
model_low             op1db_err_db                 0.0330
model_low             op1db_dbm                    -1.9066
model_low             psat_dbm                     8.0126
model_low             clean_mask_margin_db         36.5585
model_low             clean_evm_pct                0.0000
model_low             papr_db                      10.7915
model_low             evm_input_dbm                4.3442
model_low             evm_above_sweep_pct          0.0000
model_low             evm_pct                      12.3095
model_low             evm_limited_pout_dbm         -8.4019
model_low             mask_limited_pout_dbm        2.8042
model_low             pae_evm_limit_pct            0.1347
model_low             supply_evm_limit_mw          26.1452
model_low             pae_mask_limit_pct           -1.6143
model_low             supply_mask_limit_mw         38.5760
model_low             next_mode_pae_pct            0.3674
model_low             pae_order                    0.3666
====================  ===========================  ==========  ============================================================  =====================

ss_hot_rc_low
~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model model_med model_low --corner ss_hot_rc_low --samples 0 -j 1 --out build/crossings/ss_hot_rc_low

It exited with 0 after 19.6 min.

====================  ===========================  ==========  ============================================================  =====================
bench                 figure                       value       limit (row)                                                   result
====================  ===========================  ==========  ============================================================  =====================
startup               iref_ua                      35.403
startup               iref_replica_ua              776.98
startup               iref_slow_ua                 35.403
startup               iref_replica_slow_ua         711.62
startup               settle_ns                    152.66      at most 300 (startup)                                         met
startup               vcas_settle_ns               6.7495
startup               vcas_v                       1.5827
startup               vcas_droop_mv                11.309
startup               vcas_recover_ns              0
loop                  vcas_one_v                   1.5827
loop                  vcas_all_v                   1.5827
loop                  vcas_none_v                  1.5827
loop                  pm_one_deg                   82.747
loop                  gm_one_db                    27.929
loop                  unity_one_mhz                170.54
loop                  pm_all_deg                   83.143
loop                  gm_all_db                    31.851
loop                  unity_all_mhz                107.34
loop                  pm_none_deg                  87.204
loop                  gm_none_db                   24.958
loop                  unity_none_mhz               220.96
loop                  loop_pm_deg                  82.747      at least 45 (vcas_loop)                                       met
loop                  loop_gm_db                   24.958
ac                    gain_high_db                 14.841      at least 10 (gain_high)                                       met
ac                    gain_med_db                  7.0511
ac                    gain_low_db                  1.607       at least 0 (gain_low)                                         met
ac                    s11_db                       -39.394
ac                    imbalance_db                 1.4517e-12
tone                  gain_ss_db                   14.818
tone                  op1db_dbm                    13.889      at least 13 (op1db_high)                                      met
tone                  gain_comp_db                 13.818
tone                  pae_op1db_pct                24.535      at least 15 (pae_op1db)                                       met
tone                  psat_dbm                     16.599
tone                  vds_min_op1db_v              0.3439
tone                  am_pm_deg                    3.2397
tone                  am_pm_gate_deg               -0.4328
tone                  am_pm_mid_deg                0.8868
tone                  am_pm_drain_deg              2.7857
stress                margin_v                     0.2874      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=-40       margin_v                     0.2388      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=85        margin_v                     0.2874      at least 0 (stress); at least 0 (stress_temperatures)         met
stress_wake temp=-40  margin_v                     0.2255      at least 0 (stress_sequence)                                  met
stress_wake temp=85   margin_v                     0.2743      at least 0 (stress_sequence)                                  met
wake                  wake_ns                      669.39      at most 1000 (wakeup)                                         met
wake                  gain_high_db                 14.859
wake                  gain_med_db                  7.1
wake                  gain_low_db                  1.6781
wake                  mode_order_db                5.4219      at least 3 (function_typical); at least 3 (function)          met
wake                  step_peak_db                 0.0021
wake                  en4_step_peak_v              0           at most 0.5 (mode_glitch)                                     met
wake                  excursion_high_to_medium_db  0.1108
wake                  excursion_medium_to_low_db   0.5251
wake                  excursion_low_to_high_db     0.2544
wake                  excursion_high_to_low_db     0.1714
wake                  excursion_low_to_medium_db   0.0987
wake                  excursion_medium_to_high_db  0.1076
wake                  mode_step_gain_db            0.5251      at most 1 (mode_step_gain)                                    met
model                 gain_ss_db                   14.8561
model                 noise_dbm_hz                 -153.0530
model                 model_ip1db_dbm              -0.0092
model                 model_op1db_dbm              13.8469
model                 model_gain_comp_db           13.8561
model                 held_drive_dbm               -0.0092
model                 held_gain_db                 13.8550
model                 held_drift_db                0.0005
model                 gcomp_err_db                 0.0011      at most 0.5 (model_gain)                                      met
model                 held_phase_dev_deg           0.1665
model                 point_gain_dev_db            0.0058
model                 point_gain_dev_at_dbm        9.0000
model                 point_phase_dev_deg          0.3715
model                 point_phase_dev_at_dbm       11.0000
model                 point_supply_dev_pct         0.3330
model                 point_supply_dev_at_dbm      11.0000
model                 transistor_op1db_dbm         13.6120
model                 op1db_err_db                 0.2349      at most 0.5 (model_op1db)                                     met
model                 op1db_dbm                    13.8469
model                 psat_dbm                     17.0165
model                 clean_mask_margin_db         36.5585
model                 clean_evm_pct                0.0000
model                 papr_db                      10.7915
model                 evm_input_dbm                -11.5865
model                 evm_above_sweep_pct          0.0000
model                 evm_pct                      1.6891      at most 2.51 (evm)                                            met
model                 evm_limited_pout_dbm         7.0591      at least 8 (evm_limited_power)                                missed (stretch)
model                 mask_limited_pout_dbm        12.1909
model                 mask_margin_db               0.4329      at least 0 (mask)                                             met (stretch)
model                 acpr_dbc                     -25.1753
model                 mask_input_dbm               -1.3217
model                 mask_above_sweep_pct         0.0000
model                 pae_evm_limit_pct            8.0464
model                 supply_evm_limit_mw          60.8166
model                 pae_mask_limit_pct           19.2555
model                 supply_mask_limit_mw         81.9160
model_med             gain_ss_db                   7.1099
model_med             noise_dbm_hz                 -158.9088
model_med             model_ip1db_dbm              5.0908
model_med             model_op1db_dbm              11.2007
model_med             model_gain_comp_db           6.1099
model_med             held_drive_dbm               5.0908
model_med             held_gain_db                 6.1149
model_med             held_drift_db                0.0016
model_med             gcomp_err_db                 0.0050      at most 0.5 (model_gain_med)                                  met
model_med             held_phase_dev_deg           0.3543
model_med             point_gain_dev_db            0.0097
model_med             point_gain_dev_at_dbm        13.0000
model_med             point_phase_dev_deg          0.2865
model_med             point_phase_dev_at_dbm       15.0000
model_med             point_supply_dev_pct         0.2629
model_med             point_supply_dev_at_dbm      19.0000
model_med             transistor_op1db_dbm         11.1912
model_med             op1db_err_db                 0.0095
model_med             op1db_dbm                    11.2007
model_med             psat_dbm                     15.1255
model_med             clean_mask_margin_db         36.5585
model_med             clean_evm_pct                0.0000
model_med             papr_db                      10.7915
model_med             evm_input_dbm                -3.7652
model_med             evm_above_sweep_pct          0.0000
model_med             evm_pct                      3.9837
model_med             evm_limited_pout_dbm         -3.5229
model_med             mask_limited_pout_dbm        9.8618
model_med             mask_margin_db               -4.2681
model_med             acpr_dbc                     -20.2691
model_med             mask_input_dbm               8.4720
model_med             mask_above_sweep_pct         0.0000
model_med             pae_evm_limit_pct            1.2522
model_med             supply_evm_limit_mw          28.2394
model_med             pae_mask_limit_pct           12.0824
model_med             supply_mask_limit_mw         57.0525
model_med             next_mode_pae_pct            0.8349
model_med             pae_order                    1.4997      at least 1 (pae_order_med); at least 1.5 (pae_order_med_aim)  met; missed (stretch)
model_low             gain_ss_db                   1.6928
model_low             noise_dbm_hz                 -162.5399
model_low             model_ip1db_dbm              -4.0879
model_low             model_op1db_dbm              -3.3951
model_low             model_gain_comp_db           0.6928
model_low             held_drive_dbm               -4.0879
model_low             held_gain_db                 0.6951
model_low             held_drift_db                0.0007
model_low             gcomp_err_db                 0.0023      at most 0.5 (model_gain_low)                                  met
model_low             held_phase_dev_deg           0.0519
model_low             point_gain_dev_db            0.0346
model_low             point_gain_dev_at_dbm        17.0000
model_low             point_phase_dev_deg          0.5183
model_low             point_phase_dev_at_dbm       17.0000
model_low             point_supply_dev_pct         0.2933
model_low             point_supply_dev_at_dbm      13.0000
model_low             transistor_op1db_dbm         -3.4069
model_low             op1db_err_db                 0.0118
model_low             op1db_dbm                    -3.3951
model_low             psat_dbm                     7.2634
model_low             clean_mask_margin_db         36.5585
model_low             clean_evm_pct                0.0000
model_low             papr_db                      10.7915
model_low             evm_input_dbm                6.2941
model_low             evm_above_sweep_pct          0.0000
model_low             evm_pct                      17.3757
model_low             evm_limited_pout_dbm         -9.9731
model_low             mask_limited_pout_dbm        0.6294
model_low             pae_evm_limit_pct            0.1188
model_low             supply_evm_limit_mw          21.8358
model_low             pae_mask_limit_pct           -1.5865
model_low             supply_mask_limit_mw         28.0312
model_low             next_mode_pae_pct            0.3060
model_low             pae_order                    0.3882
====================  ===========================  ==========  ============================================================  =====================

ff_cold_high_vdd
~~~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model model_med model_low --corner ff_cold_high_vdd --samples 0 -j 1 --out build/crossings/ff_cold_high_vdd

It exited with 0 after 19.4 min.

====================  ===========================  ==========  ============================================================  ==================
bench                 figure                       value       limit (row)                                                   result
====================  ===========================  ==========  ============================================================  ==================
startup               iref_ua                      36.971
startup               iref_replica_ua              894.08
startup               iref_slow_ua                 36.971
startup               iref_replica_slow_ua         819.06
startup               settle_ns                    110.97      at most 300 (startup)                                         met
startup               vcas_settle_ns               3.8838
startup               vcas_v                       1.7688
startup               vcas_droop_mv                8.3792
startup               vcas_recover_ns              0
loop                  vcas_one_v                   1.7688
loop                  vcas_all_v                   1.7688
loop                  vcas_none_v                  1.7688
loop                  pm_one_deg                   65.29
loop                  gm_one_db                    31.561
loop                  unity_one_mhz                315.34
loop                  pm_all_deg                   61.073
loop                  gm_all_db                    38.374
loop                  unity_all_mhz                156.47
loop                  pm_none_deg                  81.109
loop                  gm_none_db                   23.622
loop                  unity_none_mhz               466.15
loop                  loop_pm_deg                  61.073      at least 45 (vcas_loop)                                       met
loop                  loop_gm_db                   23.622
ac                    gain_high_db                 17.684      at least 10 (gain_high)                                       met
ac                    gain_med_db                  9.7511
ac                    gain_low_db                  4.8296      at least 0 (gain_low)                                         met
ac                    s11_db                       -27.507
ac                    imbalance_db                 4.9294e-13
tone                  gain_ss_db                   17.739
tone                  op1db_dbm                    16.857      at least 13 (op1db_high)                                      met
tone                  gain_comp_db                 16.739
tone                  pae_op1db_pct                32.324      at least 15 (pae_op1db)                                       met
tone                  psat_dbm                     19.027
tone                  vds_min_op1db_v              0.4211
tone                  am_pm_deg                    1.3872
tone                  am_pm_gate_deg               -0.622
tone                  am_pm_mid_deg                -0.4117
tone                  am_pm_drain_deg              2.4209
stress                margin_v                     0.3481      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=-40       margin_v                     0.3481      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=85        margin_v                     0.3775      at least 0 (stress); at least 0 (stress_temperatures)         met
stress_wake temp=-40  margin_v                     0.2584      at least 0 (stress_sequence)                                  met
stress_wake temp=85   margin_v                     0.3194      at least 0 (stress_sequence)                                  met
wake                  wake_ns                      574.69      at most 1000 (wakeup)                                         met
wake                  gain_high_db                 17.761
wake                  gain_med_db                  9.8616
wake                  gain_low_db                  4.9235
wake                  mode_order_db                4.9381      at least 3 (function_typical); at least 3 (function)          met
wake                  step_peak_db                 0.0011
wake                  en4_step_peak_v              0           at most 0.5 (mode_glitch)                                     met
wake                  excursion_high_to_medium_db  0.1497
wake                  excursion_medium_to_low_db   0.711
wake                  excursion_low_to_high_db     0.1271
wake                  excursion_high_to_low_db     0.1508
wake                  excursion_low_to_medium_db   0.1005
wake                  excursion_medium_to_high_db  0.1267
wake                  mode_step_gain_db            0.711       at most 1 (mode_step_gain)                                    met
model                 gain_ss_db                   17.7761
model                 noise_dbm_hz                 -152.7669
model                 model_ip1db_dbm              0.0450
model                 model_op1db_dbm              16.8210
model                 model_gain_comp_db           16.7761
model                 held_drive_dbm               0.0450
model                 held_gain_db                 16.7658
model                 held_drift_db                0.0002
model                 gcomp_err_db                 0.0103      at most 0.5 (model_gain)                                      met
model                 held_phase_dev_deg           0.1697
model                 point_gain_dev_db            0.0158
model                 point_gain_dev_at_dbm        -1.0000
model                 point_phase_dev_deg          0.3616
model                 point_phase_dev_at_dbm       7.0000
model                 point_supply_dev_pct         0.3407
model                 point_supply_dev_at_dbm      11.0000
model                 transistor_op1db_dbm         16.6635
model                 op1db_err_db                 0.1575      at most 0.5 (model_op1db)                                     met
model                 op1db_dbm                    16.8210
model                 psat_dbm                     19.3966
model                 clean_mask_margin_db         36.5585
model                 clean_evm_pct                0.0000
model                 papr_db                      10.7915
model                 evm_input_dbm                -14.6395
model                 evm_above_sweep_pct          0.0000
model                 evm_pct                      0.8641      at most 2.51 (evm)                                            met
model                 evm_limited_pout_dbm         9.5249      at least 8 (evm_limited_power)                                met (stretch)
model                 mask_limited_pout_dbm        13.5737
model                 mask_margin_db               3.7662      at least 0 (mask)                                             met (stretch)
model                 acpr_dbc                     -28.4992
model                 mask_input_dbm               -5.1660
model                 mask_above_sweep_pct         0.0000
model                 pae_evm_limit_pct            10.9533
model                 supply_evm_limit_mw          80.3512
model                 pae_mask_limit_pct           21.2948
model                 supply_mask_limit_mw         104.6882
model_med             gain_ss_db                   9.8812
model_med             noise_dbm_hz                 -159.3571
model_med             model_ip1db_dbm              8.4127
model_med             model_op1db_dbm              17.2939
model_med             model_gain_comp_db           8.8812
model_med             held_drive_dbm               8.4127
model_med             held_gain_db                 8.8575
model_med             held_drift_db                0.0003
model_med             gcomp_err_db                 0.0237      at most 0.5 (model_gain_med)                                  met
model_med             held_phase_dev_deg           0.6421
model_med             point_gain_dev_db            0.0247
model_med             point_gain_dev_at_dbm        9.0000
model_med             point_phase_dev_deg          0.9490
model_med             point_phase_dev_at_dbm       9.0000
model_med             point_supply_dev_pct         0.3316
model_med             point_supply_dev_at_dbm      17.0000
model_med             transistor_op1db_dbm         17.1873
model_med             op1db_err_db                 0.1066
model_med             op1db_dbm                    17.2939
model_med             psat_dbm                     18.4126
model_med             clean_mask_margin_db         36.5585
model_med             clean_evm_pct                0.0000
model_med             papr_db                      10.7915
model_med             evm_input_dbm                -6.9383
model_med             evm_above_sweep_pct          0.0000
model_med             evm_pct                      2.8039
model_med             evm_limited_pout_dbm         1.1665
model_med             mask_limited_pout_dbm        13.8970
model_med             mask_margin_db               5.6907
model_med             acpr_dbc                     -30.0186
model_med             mask_input_dbm               1.9952
model_med             mask_above_sweep_pct         0.0000
model_med             pae_evm_limit_pct            2.9825
model_med             supply_evm_limit_mw          39.3556
model_med             pae_mask_limit_pct           23.0190
model_med             supply_mask_limit_mw         94.4182
model_med             next_mode_pae_pct            1.9884
model_med             pae_order                    1.5000      at least 1 (pae_order_med); at least 1.5 (pae_order_med_aim)  met; met (stretch)
model_low             gain_ss_db                   4.9528
model_low             noise_dbm_hz                 -162.7031
model_low             model_ip1db_dbm              -5.1101
model_low             model_op1db_dbm              -1.1573
model_low             model_gain_comp_db           3.9528
model_low             held_drive_dbm               -5.1101
model_low             held_gain_db                 3.9508
model_low             held_drift_db                0.0000
model_low             gcomp_err_db                 0.0020      at most 0.5 (model_gain_low)                                  met
model_low             held_phase_dev_deg           0.0528
model_low             point_gain_dev_db            0.0099
model_low             point_gain_dev_at_dbm        19.0000
model_low             point_phase_dev_deg          0.4848
model_low             point_phase_dev_at_dbm       9.0000
model_low             point_supply_dev_pct         0.4118
model_low             point_supply_dev_at_dbm      11.0000
model_low             transistor_op1db_dbm         -1.0927
model_low             op1db_err_db                 0.0646
model_low             op1db_dbm                    -1.1573
model_low             psat_dbm                     13.2788
model_low             clean_mask_margin_db         36.5585
model_low             clean_evm_pct                0.0000
model_low             papr_db                      10.7915
model_low             evm_input_dbm                0.0865
model_low             evm_above_sweep_pct          0.0000
model_low             evm_pct                      4.7013
model_low             evm_limited_pout_dbm         -7.8560
model_low             mask_limited_pout_dbm        8.9185
model_low             mask_margin_db               -7.9883
model_low             acpr_dbc                     -16.5016
model_low             mask_input_dbm               15.0231
model_low             mask_above_sweep_pct         4.3830
model_low             pae_evm_limit_pct            0.3660
model_low             supply_evm_limit_mw          29.0485
model_low             pae_mask_limit_pct           3.2452
model_low             supply_mask_limit_mw         60.1900
model_low             next_mode_pae_pct            0.4415
model_low             pae_order                    0.8288
====================  ===========================  ==========  ============================================================  ==================

tt_low_vdd
~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model model_med model_low --corner tt_low_vdd --samples 0 -j 1 --out build/crossings/tt_low_vdd

It exited with 0 after 20.0 min.

====================  ===========================  ==========  ============================================================  ==================
bench                 figure                       value       limit (row)                                                   result
====================  ===========================  ==========  ============================================================  ==================
startup               iref_ua                      30.279
startup               iref_replica_ua              797.35
startup               iref_slow_ua                 30.279
startup               iref_replica_slow_ua         730.34
startup               settle_ns                    120.91      at most 300 (startup)                                         met
startup               vcas_settle_ns               4.8679
startup               vcas_v                       1.6285
startup               vcas_droop_mv                19.398
startup               vcas_recover_ns              95.085
loop                  vcas_one_v                   1.6285
loop                  vcas_all_v                   1.6285
loop                  vcas_none_v                  1.6285
loop                  pm_one_deg                   85.715
loop                  gm_one_db                    27.636
loop                  unity_one_mhz                210.13
loop                  pm_all_deg                   88.934
loop                  gm_all_db                    31.976
loop                  unity_all_mhz                121.14
loop                  pm_none_deg                  87.979
loop                  gm_none_db                   24.156
loop                  unity_none_mhz               296.37
loop                  loop_pm_deg                  85.715      at least 45 (vcas_loop)                                       met
loop                  loop_gm_db                   24.156
ac                    gain_high_db                 15.389      at least 10 (gain_high)                                       met
ac                    gain_med_db                  7.5625
ac                    gain_low_db                  2.5255      at least 0 (gain_low)                                         met
ac                    s11_db                       -29.813
ac                    imbalance_db                 3.0598e-13
tone                  gain_ss_db                   15.347
tone                  op1db_dbm                    16.064      at least 13 (op1db_high)                                      met
tone                  gain_comp_db                 14.347
tone                  pae_op1db_pct                32.497      at least 15 (pae_op1db)                                       met
tone                  psat_dbm                     17.688
tone                  vds_min_op1db_v              0.2514
tone                  am_pm_deg                    4.1779
tone                  am_pm_gate_deg               -0.8637
tone                  am_pm_mid_deg                1.2777
tone                  am_pm_drain_deg              3.7639
stress                margin_v                     0.2816      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=-40       margin_v                     0.2487      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=85        margin_v                     0.2991      at least 0 (stress); at least 0 (stress_temperatures)         met
stress_wake temp=-40  margin_v                     0.2423      at least 0 (stress_sequence)                                  met
stress_wake temp=85   margin_v                     0.2939      at least 0 (stress_sequence)                                  met
wake                  wake_ns                      638.37      at most 1000 (wakeup)                                         met
wake                  gain_high_db                 15.381
wake                  gain_med_db                  7.5847
wake                  gain_low_db                  2.5513
wake                  mode_order_db                5.0334      at least 3 (function_typical); at least 3 (function)          met
wake                  step_peak_db                 0.0012
wake                  en4_step_peak_v              0           at most 0.5 (mode_glitch)                                     met
wake                  excursion_high_to_medium_db  0.1373
wake                  excursion_medium_to_low_db   0.7601
wake                  excursion_low_to_high_db     0.2702
wake                  excursion_high_to_low_db     0.1897
wake                  excursion_low_to_medium_db   0.2531
wake                  excursion_medium_to_high_db  0.132
wake                  mode_step_gain_db            0.7601      at most 1 (mode_step_gain)                                    met
model                 gain_ss_db                   15.3649
model                 noise_dbm_hz                 -153.7232
model                 model_ip1db_dbm              1.7686
model                 model_op1db_dbm              16.1335
model                 model_gain_comp_db           14.3649
model                 held_drive_dbm               1.7686
model                 held_gain_db                 14.3589
model                 held_drift_db                0.0004
model                 gcomp_err_db                 0.0060      at most 0.5 (model_gain)                                      met
model                 held_phase_dev_deg           0.4055
model                 point_gain_dev_db            0.0115
model                 point_gain_dev_at_dbm        3.0000
model                 point_phase_dev_deg          0.3403
model                 point_phase_dev_at_dbm       9.0000
model                 point_supply_dev_pct         0.3534
model                 point_supply_dev_at_dbm      11.0000
model                 transistor_op1db_dbm         16.0062
model                 op1db_err_db                 0.1273      at most 0.5 (model_op1db)                                     met
model                 op1db_dbm                    16.1335
model                 psat_dbm                     18.0853
model                 clean_mask_margin_db         36.5585
model                 clean_evm_pct                0.0000
model                 papr_db                      10.7915
model                 evm_input_dbm                -12.2221
model                 evm_above_sweep_pct          0.0000
model                 evm_pct                      1.3692      at most 2.51 (evm)                                            met
model                 evm_limited_pout_dbm         9.0376      at least 8 (evm_limited_power)                                met (stretch)
model                 mask_limited_pout_dbm        13.2583
model                 mask_margin_db               2.9720      at least 0 (mask)                                             met (stretch)
model                 acpr_dbc                     -27.6432
model                 mask_input_dbm               -2.7141
model                 mask_above_sweep_pct         0.0000
model                 pae_evm_limit_pct            12.1672
model                 supply_evm_limit_mw          63.8181
model                 pae_mask_limit_pct           23.3586
model                 supply_mask_limit_mw         87.2548
model_med             gain_ss_db                   7.5784
model_med             noise_dbm_hz                 -159.8106
model_med             model_ip1db_dbm              8.3734
model_med             model_op1db_dbm              14.9518
model_med             model_gain_comp_db           6.5784
model_med             held_drive_dbm               8.3734
model_med             held_gain_db                 6.5832
model_med             held_drift_db                0.0013
model_med             gcomp_err_db                 0.0048      at most 0.5 (model_gain_med)                                  met
model_med             held_phase_dev_deg           0.2005
model_med             point_gain_dev_db            0.0135
model_med             point_gain_dev_at_dbm        7.0000
model_med             point_phase_dev_deg          0.6208
model_med             point_phase_dev_at_dbm       7.0000
model_med             point_supply_dev_pct         0.2228
model_med             point_supply_dev_at_dbm      17.0000
model_med             transistor_op1db_dbm         14.8809
model_med             op1db_err_db                 0.0708
model_med             op1db_dbm                    14.9518
model_med             psat_dbm                     16.5084
model_med             clean_mask_margin_db         36.5585
model_med             clean_evm_pct                0.0000
model_med             papr_db                      10.7915
model_med             evm_input_dbm                -4.8117
model_med             evm_above_sweep_pct          0.0000
model_med             evm_pct                      4.2537
model_med             evm_limited_pout_dbm         -3.8110
model_med             mask_limited_pout_dbm        11.8335
model_med             mask_margin_db               -0.4316
model_med             acpr_dbc                     -24.3729
model_med             mask_input_dbm               5.0284
model_med             mask_above_sweep_pct         0.0000
model_med             pae_evm_limit_pct            1.2759
model_med             supply_evm_limit_mw          26.8575
model_med             pae_mask_limit_pct           18.4502
model_med             supply_mask_limit_mw         66.4206
model_med             next_mode_pae_pct            0.8396
model_med             pae_order                    1.5197      at least 1 (pae_order_med); at least 1.5 (pae_order_med_aim)  met; met (stretch)
model_low             gain_ss_db                   2.5526
model_low             noise_dbm_hz                 -163.2109
model_low             model_ip1db_dbm              -3.2254
model_low             model_op1db_dbm              -1.6728
model_low             model_gain_comp_db           1.5526
model_low             held_drive_dbm               -3.2254
model_low             held_gain_db                 1.5537
model_low             held_drift_db                0.0005
model_low             gcomp_err_db                 0.0011      at most 0.5 (model_gain_low)                                  met
model_low             held_phase_dev_deg           0.0223
model_low             point_gain_dev_db            0.0107
model_low             point_gain_dev_at_dbm        15.0000
model_low             point_phase_dev_deg          0.3978
model_low             point_phase_dev_at_dbm       7.0000
model_low             point_supply_dev_pct         0.2149
model_low             point_supply_dev_at_dbm      17.0000
model_low             transistor_op1db_dbm         -1.6240
model_low             op1db_err_db                 0.0488
model_low             op1db_dbm                    -1.6728
model_low             psat_dbm                     9.2088
model_low             clean_mask_margin_db         36.5585
model_low             clean_evm_pct                0.0000
model_low             papr_db                      10.7915
model_low             evm_input_dbm                3.0079
model_low             evm_above_sweep_pct          0.0000
model_low             evm_pct                      9.7460
model_low             evm_limited_pout_dbm         -8.1880
model_low             mask_limited_pout_dbm        3.8325
model_low             pae_evm_limit_pct            0.2712
model_low             supply_evm_limit_mw          21.4484
model_low             pae_mask_limit_pct           -0.7609
model_low             supply_mask_limit_mw         33.5573
model_low             next_mode_pae_pct            0.4940
model_low             pae_order                    0.5490
====================  ===========================  ==========  ============================================================  ==================

tt_high_vdd
~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model model_med model_low --corner tt_high_vdd --samples 0 -j 1 --out build/crossings/tt_high_vdd

It exited with 0 after 19.3 min.

====================  ===========================  ==========  ============================================================  ==================
bench                 figure                       value       limit (row)                                                   result
====================  ===========================  ==========  ============================================================  ==================
startup               iref_ua                      30.479
startup               iref_replica_ua              803.81
startup               iref_slow_ua                 30.479
startup               iref_replica_slow_ua         736.32
startup               settle_ns                    143.5       at most 300 (startup)                                         met
startup               vcas_settle_ns               5.2503
startup               vcas_v                       1.7336
startup               vcas_droop_mv                7.2575
startup               vcas_recover_ns              0
loop                  vcas_one_v                   1.7336
loop                  vcas_all_v                   1.7336
loop                  vcas_none_v                  1.7336
loop                  pm_one_deg                   66.806
loop                  gm_one_db                    30.862
loop                  unity_one_mhz                223.8
loop                  pm_all_deg                   62.409
loop                  gm_all_db                    37.415
loop                  unity_all_mhz                113.31
loop                  pm_none_deg                  81.845
loop                  gm_none_db                   23.492
loop                  unity_none_mhz               325.66
loop                  loop_pm_deg                  62.409      at least 45 (vcas_loop)                                       met
loop                  loop_gm_db                   23.492
ac                    gain_high_db                 15.611      at least 10 (gain_high)                                       met
ac                    gain_med_db                  7.7523
ac                    gain_low_db                  2.6806      at least 0 (gain_low)                                         met
ac                    s11_db                       -29.163
ac                    imbalance_db                 7.6161e-13
tone                  gain_ss_db                   15.599
tone                  op1db_dbm                    17.902      at least 13 (op1db_high)                                      met
tone                  gain_comp_db                 14.599
tone                  pae_op1db_pct                34.704      at least 15 (pae_op1db)                                       met
tone                  psat_dbm                     19.151
tone                  vds_min_op1db_v              0.2249
tone                  am_pm_deg                    4.945
tone                  am_pm_gate_deg               -0.8769
tone                  am_pm_mid_deg                1.622
tone                  am_pm_drain_deg              4.1999
stress                margin_v                     0.284       at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=-40       margin_v                     0.2517      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=85        margin_v                     0.3011      at least 0 (stress); at least 0 (stress_temperatures)         met
stress_wake temp=-40  margin_v                     0.1693      at least 0 (stress_sequence)                                  met
stress_wake temp=85   margin_v                     0.243       at least 0 (stress_sequence)                                  met
wake                  wake_ns                      592.65      at most 1000 (wakeup)                                         met
wake                  gain_high_db                 15.626
wake                  gain_med_db                  7.793
wake                  gain_low_db                  2.7209
wake                  mode_order_db                5.0721      at least 3 (function_typical); at least 3 (function)          met
wake                  step_peak_db                 0.0011
wake                  en4_step_peak_v              0           at most 0.5 (mode_glitch)                                     met
wake                  excursion_high_to_medium_db  0.1423
wake                  excursion_medium_to_low_db   0.8669
wake                  excursion_low_to_high_db     0.193
wake                  excursion_high_to_low_db     0.1879
wake                  excursion_low_to_medium_db   0.6177
wake                  excursion_medium_to_high_db  0.1158
wake                  mode_step_gain_db            0.8669      at most 1 (mode_step_gain)                                    met
model                 gain_ss_db                   15.6194
model                 noise_dbm_hz                 -153.5611
model                 model_ip1db_dbm              3.4027
model                 model_op1db_dbm              18.0221
model                 model_gain_comp_db           14.6194
model                 held_drive_dbm               3.4027
model                 held_gain_db                 14.6124
model                 held_drift_db                0.0023
model                 gcomp_err_db                 0.0069      at most 0.5 (model_gain)                                      met
model                 held_phase_dev_deg           0.6185
model                 point_gain_dev_db            0.0129
model                 point_gain_dev_at_dbm        9.0000
model                 point_phase_dev_deg          0.3972
model                 point_phase_dev_at_dbm       9.0000
model                 point_supply_dev_pct         0.2587
model                 point_supply_dev_at_dbm      9.0000
model                 transistor_op1db_dbm         17.9593
model                 op1db_err_db                 0.0628      at most 0.5 (model_op1db)                                     met
model                 op1db_dbm                    18.0221
model                 psat_dbm                     19.6073
model                 clean_mask_margin_db         36.5585
model                 clean_evm_pct                0.0000
model                 papr_db                      10.7915
model                 evm_input_dbm                -12.4873
model                 evm_above_sweep_pct          0.0000
model                 evm_pct                      1.3903      at most 2.51 (evm)                                            met
model                 evm_limited_pout_dbm         10.6265     at least 8 (evm_limited_power)                                met (stretch)
model                 mask_limited_pout_dbm        14.8618
model                 mask_margin_db               8.0229      at least 0 (mask)                                             met (stretch)
model                 acpr_dbc                     -32.0792
model                 mask_input_dbm               -3.3522
model                 mask_above_sweep_pct         0.0000
model                 pae_evm_limit_pct            13.3994
model                 supply_evm_limit_mw          83.7406
model                 pae_mask_limit_pct           25.0098
model                 supply_mask_limit_mw         118.3165
model_med             gain_ss_db                   7.7927
model_med             noise_dbm_hz                 -159.7280
model_med             model_ip1db_dbm              9.9452
model_med             model_op1db_dbm              16.7378
model_med             model_gain_comp_db           6.7927
model_med             held_drive_dbm               9.9452
model_med             held_gain_db                 6.7978
model_med             held_drift_db                0.0017
model_med             gcomp_err_db                 0.0052      at most 0.5 (model_gain_med)                                  met
model_med             held_phase_dev_deg           0.6482
model_med             point_gain_dev_db            0.0419
model_med             point_gain_dev_at_dbm        19.0000
model_med             point_phase_dev_deg          0.9036
model_med             point_phase_dev_at_dbm       9.0000
model_med             point_supply_dev_pct         0.4834
model_med             point_supply_dev_at_dbm      19.0000
model_med             transistor_op1db_dbm         16.6714
model_med             op1db_err_db                 0.0664
model_med             op1db_dbm                    16.7378
model_med             psat_dbm                     18.0500
model_med             clean_mask_margin_db         36.5585
model_med             clean_evm_pct                0.0000
model_med             papr_db                      10.7915
model_med             evm_input_dbm                -5.0373
model_med             evm_above_sweep_pct          0.0000
model_med             evm_pct                      4.3656
model_med             evm_limited_pout_dbm         -3.4360
model_med             mask_limited_pout_dbm        13.4507
model_med             mask_margin_db               4.2043
model_med             acpr_dbc                     -28.7561
model_med             mask_input_dbm               3.9652
model_med             mask_above_sweep_pct         0.0000
model_med             pae_evm_limit_pct            1.1502
model_med             supply_evm_limit_mw          32.8191
model_med             pae_mask_limit_pct           19.7652
model_med             supply_mask_limit_mw         92.0313
model_med             next_mode_pae_pct            0.7526
model_med             pae_order                    1.5282      at least 1 (pae_order_med); at least 1.5 (pae_order_med_aim)  met; met (stretch)
model_low             gain_ss_db                   2.7291
model_low             noise_dbm_hz                 -163.1565
model_low             model_ip1db_dbm              -2.9842
model_low             model_op1db_dbm              -1.2551
model_low             model_gain_comp_db           1.7291
model_low             held_drive_dbm               -2.9842
model_low             held_gain_db                 1.7297
model_low             held_drift_db                0.0004
model_low             gcomp_err_db                 0.0006      at most 0.5 (model_gain_low)                                  met
model_low             held_phase_dev_deg           0.0086
model_low             point_gain_dev_db            0.0134
model_low             point_gain_dev_at_dbm        15.0000
model_low             point_phase_dev_deg          0.4266
model_low             point_phase_dev_at_dbm       9.0000
model_low             point_supply_dev_pct         0.2754
model_low             point_supply_dev_at_dbm      17.0000
model_low             transistor_op1db_dbm         -1.1974
model_low             op1db_err_db                 0.0577
model_low             op1db_dbm                    -1.2551
model_low             psat_dbm                     10.6004
model_low             clean_mask_margin_db         36.5585
model_low             clean_evm_pct                0.0000
model_low             papr_db                      10.7915
model_low             evm_input_dbm                2.3269
model_low             evm_above_sweep_pct          0.0000
model_low             evm_pct                      6.6559
model_low             evm_limited_pout_dbm         -7.7554
model_low             mask_limited_pout_dbm        5.4019
model_low             pae_evm_limit_pct            0.2603
model_low             supply_evm_limit_mw          26.1795
model_low             pae_mask_limit_pct           -0.5326
model_low             supply_mask_limit_mw         45.1097
model_low             next_mode_pae_pct            0.4519
model_low             pae_order                    0.5759
====================  ===========================  ==========  ============================================================  ==================

Replica current against the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup --corner tt,ss_cold,ss_hot,ff_hot,ff_cold_high_vdd --at vdd=3.0,3.3,3.6 --samples 0 -j 1 --out build/crossings/supply

================  ========  ==========  ==========  =========================  =========
corner            3 V (uA)  3.3 V (uA)  3.6 V (uA)  largest change from 3.3 V  within 3%
================  ========  ==========  ==========  =========================  =========
tt                797.4     800.8       803.8       0.43%                      met
ss_cold           833.1     836.9       840.1       0.45%                      met
ss_hot            777.0     781.0       784.2       0.51%                      met
ff_hot            827.6     831.7       835.1       0.49%                      met
ff_cold_high_vdd  886.9     890.7       894.1       0.43%                      met
================  ========  ==========  ==========  =========================  =========

OP1dB over 30 mismatch samples at ff_hot_low_vdd
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml tone --corner ff_hot_low_vdd --samples 30 -j 1 --out build/crossings/mismatch

======================  ===========
op1db_dbm               value (dBm)
======================  ===========
least                   15.02
mean                    15.10
sigma                   0.059
mean minus three sigma  14.92
======================  ===========
