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
pa_bias reference and replicas       startup      reference start-up, vcas order and settling, droop with every unit on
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
schematics. The crossings ran on commit e88ae83, which the results section names.

- Every row is met at every crossing. High-mode gain is at least 13.7 dB (ff_hot_low_vdd), OP1dB
  at least 13.89 dBm (ss_hot_rc_low), PAE at OP1dB at least 24.5% (ss_hot_rc_low), EVM at 3 dBm
  at most 1.91% (ff_hot_rc_high), the stress margin at least 0.20 V (ss_cold_rc_typ) and
  wake-up at most 669 ns.
- vcas waits for cas_en. With bias_en high and cas_en low it stays at most 1.5 mV (ff_hot_low_vdd),
  and cas_en raises it by at least 1.50 V (ff_hot_low_vdd). It is within 1% of its level at most
  71 ns after cas_en (ss_cold_rc_typ), inside the 150 ns before the cells switch on.
- The modes hold at every crossing. Low mode's gain is at least 0.90 dB (ff_hot_low_vdd), the
  least mode step is 4.94 dB (ff_cold_high_vdd), and the gain through every mode step stays within
  0.87 dB of the band between the settled gains (tt_high_vdd, row mode_step_gain at 1 dB).
- Medium mode's PAE under the signal against high mode's is 1.40 to 1.52, over the 1.0 row, and
  under the 1.5 design target at six crossings (least at ff_hot_low_vdd). Medium mode's
  EVM-limited output is -4.7 to 1.2 dBm and low mode's -10.0 to -7.8 dBm.
- The start-up stays inside its ratings. stress_sequence is at least 0.168 V (tt_high_vdd at
  -40 C), over the 0.15 V design target.
- The replica current is flat in supply. From 3.0 to 3.6 V it moves by at most 0.51% from its
  3.3 V value at tt, ss_cold, ss_hot, ff at 85 C and ff_cold_high_vdd (supply sweep below), inside
  the 3% design target.
- The replica current does not follow the resistors: 833.1 uA at ss_cold_rc_low and ss_cold,
  777.0 uA at ss_hot_rc_low and ss_hot, 835.1 uA at ff_hot_rc_high and ff_hot. The threshold
  reference still follows them (42.3 uA at ss_cold_rc_low, 22.0 uA at ff_hot_rc_high), but it
  sets only vcas.
- Over 30 mismatch samples at ff_hot_low_vdd OP1dB is at least 15.01 dBm, mean 15.10 and sigma
  0.064 dB, so the mean less three sigma is 14.91 dBm, over the 13.5 dBm design target.
- The 14.5 dBm OP1dB design target is missed at ss_hot_rc_low (13.89 dBm) and just missed at
  ss_cold_rc_low (14.49 dBm), and met at every other crossing. It stands in
  ``signoff/pending`` with the attempts (Design failures, section OP1dB at ss_hot with capacitors
  low).
- The reference settles in at most 167 ns (ff_hot_rc_high), inside the 300 ns row and the 200 ns
  design target.
- The vcas loop keeps at least 58.1 degrees (ff_hot_rc_high), against the 45-degree design target
  at the crossings.
- The stretch rows are printed. The mask margin at 12 dBm stays positive but falls to 0.43 dB at
  ss_hot_rc_low. The EVM-limited output power is under the 8 dBm design target at ff_hot_rc_high
  (5.2 dBm), ss_hot_rc_low (7.1 dBm) and ss_cold_rc_low (7.9 dBm), and 8.1 to 10.6 dBm at the other
  crossings.
- vcas droops by 73 mV at ss_cold_rc_typ and 65 mV at ss_cold_rc_low when every unit switches on,
  above the 50 mV design target, which has no row.

.. Everything below is generated by make crossings.

Results
-------

Every figure below is from the extraction of pa_core with every other block from its schematic (signoff labels such a mixed netlist the schematic), from the runs of ``make crossings`` on commit e88ae83. Their decks and logs are under build/crossings/CROSSING/spec/BENCH/CROSSING.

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

It exited with 0 after 23.4 min.

====================  ===========================  ==========  ============================================================  =====================
bench                 figure                       value       limit (row)                                                   result
====================  ===========================  ==========  ============================================================  =====================
startup               iref_ua                      35.702
startup               iref_replica_ua              833.08
startup               iref_slow_ua                 35.702
startup               iref_replica_slow_ua         763.13
startup               settle_ns                    153.48      at most 300 (startup)                                         met
startup               vcas_settle_ns               70.629
startup               vcas_cas_low_v               0.0001      at most 0.1 (vcas_before_cas)                                 met
startup               vcas_cas_step_v              1.6363      at least 1.4 (vcas_cas_step)                                  met
startup               vcas_v                       1.6401
startup               vcas_droop_mv                72.586
startup               vcas_recover_ns              150.05
loop                  vcas_one_v                   1.6401
loop                  vcas_all_v                   1.6401
loop                  vcas_none_v                  1.6401
loop                  pm_one_deg                   146.68
loop                  gm_one_db                    34.43
loop                  unity_one_mhz                62.875
loop                  pm_all_deg                   129.43
loop                  gm_all_db                    37.032
loop                  unity_all_mhz                22.68
loop                  pm_none_deg                  148.79
loop                  gm_none_db                   32.792
loop                  unity_none_mhz               203.18
loop                  loop_pm_deg                  129.43      at least 45 (vcas_loop)                                       met
loop                  loop_gm_db                   32.792
ac                    gain_high_db                 17.081      at least 10 (gain_high)                                       met
ac                    gain_med_db                  9.2324
ac                    gain_low_db                  3.5867      at least 0 (gain_low)                                         met
ac                    s11_db                       -28.971
ac                    imbalance_db                 2.3134e-07
tone                  gain_ss_db                   17.032
tone                  op1db_dbm                    15.119      at least 13 (op1db_high)                                      met
tone                  gain_comp_db                 16.032
tone                  pae_op1db_pct                30.459      at least 15 (pae_op1db)                                       met
tone                  psat_dbm                     17.808
tone                  vds_min_op1db_v              0.2734
tone                  am_pm_deg                    1.1709
tone                  am_pm_gate_deg               -0.9609
tone                  am_pm_mid_deg                -0.7795
tone                  am_pm_drain_deg              2.9113
stress                margin_v                     0.2041      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=-40       margin_v                     0.2041      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=85        margin_v                     0.2567      at least 0 (stress); at least 0 (stress_temperatures)         met
stress_wake temp=-40  margin_v                     0.1978      at least 0 (stress_sequence)                                  met
stress_wake temp=85   margin_v                     0.2507      at least 0 (stress_sequence)                                  met
wake                  wake_ns                      643.27      at most 1000 (wakeup)                                         met
wake                  gain_high_db                 17.061
wake                  gain_med_db                  9.2338
wake                  gain_low_db                  3.6053
wake                  mode_order_db                5.6285      at least 3 (function_typical); at least 3 (function)          met
wake                  step_peak_db                 0.002
wake                  en4_step_peak_v              0           at most 0.5 (mode_glitch)                                     met
wake                  excursion_high_to_medium_db  0.1079
wake                  excursion_medium_to_low_db   0.7913
wake                  excursion_low_to_high_db     0.3628
wake                  excursion_high_to_low_db     0.1735
wake                  excursion_low_to_medium_db   0.1333
wake                  excursion_medium_to_high_db  0.1658
wake                  mode_step_gain_db            0.7913      at most 1 (mode_step_gain)                                    met
model                 gain_ss_db                   17.0510
model                 noise_dbm_hz                 -153.3136
model                 model_ip1db_dbm              -0.7165
model                 model_op1db_dbm              15.3346
model                 model_gain_comp_db           16.0510
model                 held_drive_dbm               -0.7165
model                 held_gain_db                 16.0542
model                 held_drift_db                0.0001
model                 gcomp_err_db                 0.0032      at most 0.5 (model_gain)                                      met
model                 held_phase_dev_deg           0.1892
model                 point_gain_dev_db            0.0131
model                 point_gain_dev_at_dbm        3.0000
model                 point_phase_dev_deg          0.5104
model                 point_phase_dev_at_dbm       3.0000
model                 point_supply_dev_pct         0.4862
model                 point_supply_dev_at_dbm      11.0000
model                 transistor_op1db_dbm         15.2601
model                 op1db_err_db                 0.0745      at most 0.5 (model_op1db)                                     met
model                 op1db_dbm                    15.3346
model                 psat_dbm                     18.1789
model                 clean_mask_margin_db         36.5585
model                 clean_evm_pct                0.0000
model                 papr_db                      10.7915
model                 evm_input_dbm                -13.8167
model                 evm_above_sweep_pct          0.0000
model                 evm_pct                      1.3336      at most 2.51 (evm)                                            met
model                 evm_limited_pout_dbm         8.7524      at least 8 (evm_limited_power)                                met (stretch)
model                 mask_limited_pout_dbm        13.2427
model                 mask_margin_db               2.9534      at least 0 (mask)                                             met (stretch)
model                 acpr_dbc                     -27.7405
model                 mask_input_dbm               -3.9989
model                 mask_above_sweep_pct         0.0000
model                 pae_evm_limit_pct            11.4753
model                 supply_evm_limit_mw          63.9192
model                 pae_mask_limit_pct           23.7667
model                 supply_mask_limit_mw         86.2921
model_med             gain_ss_db                   9.2304
model_med             noise_dbm_hz                 -159.6127
model_med             model_ip1db_dbm              5.7885
model_med             model_op1db_dbm              14.0189
model_med             model_gain_comp_db           8.2304
model_med             held_drive_dbm               5.7885
model_med             held_gain_db                 8.2362
model_med             held_drift_db                0.0033
model_med             gcomp_err_db                 0.0059      at most 0.5 (model_gain_med)                                  met
model_med             held_phase_dev_deg           0.9106
model_med             point_gain_dev_db            0.0259
model_med             point_gain_dev_at_dbm        13.0000
model_med             point_phase_dev_deg          0.9239
model_med             point_phase_dev_at_dbm       13.0000
model_med             point_supply_dev_pct         0.5638
model_med             point_supply_dev_at_dbm      15.0000
model_med             transistor_op1db_dbm         13.9050
model_med             op1db_err_db                 0.1138
model_med             op1db_dbm                    14.0189
model_med             psat_dbm                     16.7296
model_med             clean_mask_margin_db         36.5585
model_med             clean_evm_pct                0.0000
model_med             papr_db                      10.7915
model_med             evm_input_dbm                -5.9755
model_med             evm_above_sweep_pct          0.0000
model_med             evm_pct                      2.7168
model_med             evm_limited_pout_dbm         0.9458
model_med             mask_limited_pout_dbm        11.8579
model_med             mask_margin_db               -0.3488
model_med             acpr_dbc                     -24.4578
model_med             mask_input_dbm               4.2471
model_med             mask_above_sweep_pct         0.0000
model_med             pae_evm_limit_pct            3.3984
model_med             supply_evm_limit_mw          31.9470
model_med             pae_mask_limit_pct           19.1883
model_med             supply_mask_limit_mw         66.7782
model_med             next_mode_pae_pct            2.3290
model_med             pae_order                    1.4592      at least 1 (pae_order_med); at least 1.5 (pae_order_med_aim)  met; missed (stretch)
model_low             gain_ss_db                   3.6080
model_low             noise_dbm_hz                 -163.5949
model_low             model_ip1db_dbm              -4.8348
model_low             model_op1db_dbm              -2.2268
model_low             model_gain_comp_db           2.6080
model_low             held_drive_dbm               -4.8348
model_low             held_gain_db                 2.6066
model_low             held_drift_db                0.0002
model_low             gcomp_err_db                 0.0014      at most 0.5 (model_gain_low)                                  met
model_low             held_phase_dev_deg           0.0420
model_low             point_gain_dev_db            0.0253
model_low             point_gain_dev_at_dbm        19.0000
model_low             point_phase_dev_deg          0.3633
model_low             point_phase_dev_at_dbm       13.0000
model_low             point_supply_dev_pct         0.4659
model_low             point_supply_dev_at_dbm      13.0000
model_low             transistor_op1db_dbm         -2.1795
model_low             op1db_err_db                 0.0473
model_low             op1db_dbm                    -2.2268
model_low             psat_dbm                     9.5055
model_low             clean_mask_margin_db         36.5585
model_low             clean_evm_pct                0.0000
model_low             papr_db                      10.7915
model_low             evm_input_dbm                2.3751
model_low             evm_above_sweep_pct          0.0000
model_low             evm_pct                      10.5373
model_low             evm_limited_pout_dbm         -8.9370
model_low             mask_limited_pout_dbm        3.5093
model_low             pae_evm_limit_pct            0.2976
model_low             supply_evm_limit_mw          22.4338
model_low             pae_mask_limit_pct           0.5189
model_low             supply_mask_limit_mw         33.4890
model_low             next_mode_pae_pct            0.4201
model_low             pae_order                    0.7083
====================  ===========================  ==========  ============================================================  =====================

ff_hot_low_vdd
~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model model_med model_low --corner ff_hot_low_vdd --samples 0 -j 1 --out build/crossings/ff_hot_low_vdd

It exited with 0 after 23.5 min.

====================  ===========================  ==========  ============================================================  =====================
bench                 figure                       value       limit (row)                                                   result
====================  ===========================  ==========  ============================================================  =====================
startup               iref_ua                      30.204
startup               iref_replica_ua              827.61
startup               iref_slow_ua                 30.204
startup               iref_replica_slow_ua         757.94
startup               settle_ns                    162.37      at most 300 (startup)                                         met
startup               vcas_settle_ns               19.945
startup               vcas_cas_low_v               0.0015      at most 0.1 (vcas_before_cas)                                 met
startup               vcas_cas_step_v              1.5038      at least 1.4 (vcas_cas_step)                                  met
startup               vcas_v                       1.505
startup               vcas_droop_mv                5.6086
startup               vcas_recover_ns              0
loop                  vcas_one_v                   1.505
loop                  vcas_all_v                   1.505
loop                  vcas_none_v                  1.505
loop                  pm_one_deg                   75.185
loop                  gm_one_db                    29.777
loop                  unity_one_mhz                177.47
loop                  pm_all_deg                   73.953
loop                  gm_all_db                    35.191
loop                  unity_all_mhz                98.668
loop                  pm_none_deg                  84.27
loop                  gm_none_db                   24.959
loop                  unity_none_mhz               233.41
loop                  loop_pm_deg                  73.953      at least 45 (vcas_loop)                                       met
loop                  loop_gm_db                   24.959
ac                    gain_high_db                 13.675      at least 10 (gain_high)                                       met
ac                    gain_med_db                  5.8769
ac                    gain_low_db                  0.90494     at least 0 (gain_low)                                         met
ac                    s11_db                       -37.504
ac                    imbalance_db                 0.00024339
tone                  gain_ss_db                   13.681
tone                  op1db_dbm                    15.106      at least 13 (op1db_high)                                      met
tone                  gain_comp_db                 12.681
tone                  pae_op1db_pct                28.185      at least 15 (pae_op1db)                                       met
tone                  psat_dbm                     16.725
tone                  vds_min_op1db_v              0.3075
tone                  am_pm_deg                    4.2467
tone                  am_pm_gate_deg               -0.4589
tone                  am_pm_mid_deg                1.2026
tone                  am_pm_drain_deg              3.503
stress                margin_v                     0.3734      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=-40       margin_v                     0.3427      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=85        margin_v                     0.3734      at least 0 (stress); at least 0 (stress_temperatures)         met
stress_wake temp=-40  margin_v                     0.3375      at least 0 (stress_sequence)                                  met
stress_wake temp=85   margin_v                     0.369       at least 0 (stress_sequence)                                  met
wake                  wake_ns                      633.47      at most 1000 (wakeup)                                         met
wake                  gain_high_db                 13.712
wake                  gain_med_db                  5.9512
wake                  gain_low_db                  1.0044
wake                  mode_order_db                4.9467      at least 3 (function_typical); at least 3 (function)          met
wake                  step_peak_db                 0.0017
wake                  en4_step_peak_v              0           at most 0.5 (mode_glitch)                                     met
wake                  excursion_high_to_medium_db  0.1575
wake                  excursion_medium_to_low_db   0.5569
wake                  excursion_low_to_high_db     0.2734
wake                  excursion_high_to_low_db     0.2058
wake                  excursion_low_to_medium_db   0.1106
wake                  excursion_medium_to_high_db  0.1528
wake                  mode_step_gain_db            0.5569      at most 1 (mode_step_gain)                                    met
model                 gain_ss_db                   13.7176
model                 noise_dbm_hz                 -154.2057
model                 model_ip1db_dbm              2.4757
model                 model_op1db_dbm              15.1933
model                 model_gain_comp_db           12.7176
model                 held_drive_dbm               2.4757
model                 held_gain_db                 12.7140
model                 held_drift_db                0.0002
model                 gcomp_err_db                 0.0036      at most 0.5 (model_gain)                                      met
model                 held_phase_dev_deg           0.2671
model                 point_gain_dev_db            0.0168
model                 point_gain_dev_at_dbm        11.0000
model                 point_phase_dev_deg          0.5624
model                 point_phase_dev_at_dbm       9.0000
model                 point_supply_dev_pct         0.2573
model                 point_supply_dev_at_dbm      11.0000
model                 transistor_op1db_dbm         15.0336
model                 op1db_err_db                 0.1597      at most 0.5 (model_op1db)                                     met
model                 op1db_dbm                    15.1933
model                 psat_dbm                     17.1397
model                 clean_mask_margin_db         36.5585
model                 clean_evm_pct                0.0000
model                 papr_db                      10.7915
model                 evm_input_dbm                -10.5382
model                 evm_above_sweep_pct          0.0000
model                 evm_pct                      1.5926      at most 2.51 (evm)                                            met
model                 evm_limited_pout_dbm         8.0757      at least 8 (evm_limited_power)                                met (stretch)
model                 mask_limited_pout_dbm        12.3833
model                 mask_margin_db               0.8640      at least 0 (mask)                                             met (stretch)
model                 acpr_dbc                     -25.5081
model                 mask_input_dbm               -0.7058
model                 mask_above_sweep_pct         0.0000
model                 pae_evm_limit_pct            9.9457
model                 supply_evm_limit_mw          61.5999
model                 pae_mask_limit_pct           19.9449
model                 supply_mask_limit_mw         81.9588
model_med             gain_ss_db                   5.9678
model_med             noise_dbm_hz                 -160.0239
model_med             model_ip1db_dbm              8.6840
model_med             model_op1db_dbm              13.6518
model_med             model_gain_comp_db           4.9678
model_med             held_drive_dbm               8.6840
model_med             held_gain_db                 4.9892
model_med             held_drift_db                0.0006
model_med             gcomp_err_db                 0.0215      at most 0.5 (model_gain_med)                                  met
model_med             held_phase_dev_deg           1.2673
model_med             point_gain_dev_db            0.0206
model_med             point_gain_dev_at_dbm        9.0000
model_med             point_phase_dev_deg          1.0055
model_med             point_phase_dev_at_dbm       9.0000
model_med             point_supply_dev_pct         0.6409
model_med             point_supply_dev_at_dbm      19.0000
model_med             transistor_op1db_dbm         13.6351
model_med             op1db_err_db                 0.0167
model_med             op1db_dbm                    13.6518
model_med             psat_dbm                     15.3160
model_med             clean_mask_margin_db         36.5585
model_med             clean_evm_pct                0.0000
model_med             papr_db                      10.7915
model_med             evm_input_dbm                -3.1248
model_med             evm_above_sweep_pct          0.0000
model_med             evm_pct                      4.5631
model_med             evm_limited_pout_dbm         -4.6431
model_med             mask_limited_pout_dbm        10.6938
model_med             mask_margin_db               -3.0640
model_med             acpr_dbc                     -21.5759
model_med             mask_input_dbm               7.7072
model_med             mask_above_sweep_pct         0.0000
model_med             pae_evm_limit_pct            0.9431
model_med             supply_evm_limit_mw          27.0379
model_med             pae_mask_limit_pct           13.5975
model_med             supply_mask_limit_mw         60.5773
model_med             next_mode_pae_pct            0.6739
model_med             pae_order                    1.3994      at least 1 (pae_order_med); at least 1.5 (pae_order_med_aim)  met; missed (stretch)
model_low             gain_ss_db                   1.0209
model_low             noise_dbm_hz                 -163.1624
model_low             model_ip1db_dbm              -1.7433
model_low             model_op1db_dbm              -1.7224
model_low             model_gain_comp_db           0.0209
model_low             held_drive_dbm               -1.7433
model_low             held_gain_db                 0.0237
model_low             held_drift_db                0.0006
model_low             gcomp_err_db                 0.0028      at most 0.5 (model_gain_low)                                  met
model_low             held_phase_dev_deg           0.0718
model_low             point_gain_dev_db            0.0320
model_low             point_gain_dev_at_dbm        19.0000
model_low             point_phase_dev_deg          0.5168
model_low             point_phase_dev_at_dbm       19.0000
model_low             point_supply_dev_pct         0.1032
model_low             point_supply_dev_at_dbm      17.0000
model_low             transistor_op1db_dbm         -1.7116
model_low             op1db_err_db                 0.0107
model_low             op1db_dbm                    -1.7224
model_low             psat_dbm                     7.6171
model_low             clean_mask_margin_db         36.5585
model_low             clean_evm_pct                0.0000
model_low             papr_db                      10.7915
model_low             evm_input_dbm                5.2498
model_low             evm_above_sweep_pct          0.0000
model_low             evm_pct                      13.6314
model_low             evm_limited_pout_dbm         -8.1919
model_low             mask_limited_pout_dbm        2.3257
model_low             pae_evm_limit_pct            0.0843
model_low             supply_evm_limit_mw          22.1427
model_low             pae_mask_limit_pct           -2.8490
model_low             supply_mask_limit_mw         31.0028
model_low             next_mode_pae_pct            0.4353
model_low             pae_order                    0.1936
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
startup               settle_ns                    155.1       at most 300 (startup)                                         met
startup               vcas_settle_ns               55.793
startup               vcas_cas_low_v               0.0001      at most 0.1 (vcas_before_cas)                                 met
startup               vcas_cas_step_v              1.6147      at least 1.4 (vcas_cas_step)                                  met
startup               vcas_v                       1.6166
startup               vcas_droop_mv                65.385
startup               vcas_recover_ns              142.72
loop                  vcas_one_v                   1.6166
loop                  vcas_all_v                   1.6166
loop                  vcas_none_v                  1.6166
loop                  pm_one_deg                   141.97
loop                  gm_one_db                    34.201
loop                  unity_one_mhz                62.344
loop                  pm_all_deg                   125.02
loop                  gm_all_db                    37.072
loop                  unity_all_mhz                25.909
loop                  pm_none_deg                  151.33
loop                  gm_none_db                   32.337
loop                  unity_none_mhz               137.61
loop                  loop_pm_deg                  125.02      at least 45 (vcas_loop)                                       met
loop                  loop_gm_db                   32.337
ac                    gain_high_db                 16.694      at least 10 (gain_high)                                       met
ac                    gain_med_db                  8.8253
ac                    gain_low_db                  3.1555      at least 0 (gain_low)                                         met
ac                    s11_db                       -33.158
ac                    imbalance_db                 2.3601e-07
tone                  gain_ss_db                   16.696
tone                  op1db_dbm                    14.487      at least 13 (op1db_high)                                      met
tone                  gain_comp_db                 15.696
tone                  pae_op1db_pct                28.151      at least 15 (pae_op1db)                                       met
tone                  psat_dbm                     17.14
tone                  vds_min_op1db_v              0.3331
tone                  am_pm_deg                    0.5013
tone                  am_pm_gate_deg               -0.8093
tone                  am_pm_mid_deg                -0.9419
tone                  am_pm_drain_deg              2.2524
stress                margin_v                     0.2386      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=-40       margin_v                     0.2386      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=85        margin_v                     0.2874      at least 0 (stress); at least 0 (stress_temperatures)         met
stress_wake temp=-40  margin_v                     0.2245      at least 0 (stress_sequence)                                  met
stress_wake temp=85   margin_v                     0.274       at least 0 (stress_sequence)                                  met
wake                  wake_ns                      641.63      at most 1000 (wakeup)                                         met
wake                  gain_high_db                 16.73
wake                  gain_med_db                  8.8868
wake                  gain_low_db                  3.2306
wake                  mode_order_db                5.6563      at least 3 (function_typical); at least 3 (function)          met
wake                  step_peak_db                 0.001
wake                  en4_step_peak_v              0           at most 0.5 (mode_glitch)                                     met
wake                  excursion_high_to_medium_db  0.0999
wake                  excursion_medium_to_low_db   0.7023
wake                  excursion_low_to_high_db     0.3479
wake                  excursion_high_to_low_db     0.1608
wake                  excursion_low_to_medium_db   0.1283
wake                  excursion_medium_to_high_db  0.1487
wake                  mode_step_gain_db            0.7023      at most 1 (mode_step_gain)                                    met
model                 gain_ss_db                   16.7360
model                 noise_dbm_hz                 -153.4219
model                 model_ip1db_dbm              -1.0800
model                 model_op1db_dbm              14.6560
model                 model_gain_comp_db           15.7360
model                 held_drive_dbm               -1.0800
model                 held_gain_db                 15.7411
model                 held_drift_db                0.0003
model                 gcomp_err_db                 0.0051      at most 0.5 (model_gain)                                      met
model                 held_phase_dev_deg           0.1159
model                 point_gain_dev_db            0.0187
model                 point_gain_dev_at_dbm        7.0000
model                 point_phase_dev_deg          0.8414
model                 point_phase_dev_at_dbm       7.0000
model                 point_supply_dev_pct         0.1439
model                 point_supply_dev_at_dbm      11.0000
model                 transistor_op1db_dbm         14.6878
model                 op1db_err_db                 0.0318      at most 0.5 (model_op1db)                                     met
model                 op1db_dbm                    14.6560
model                 psat_dbm                     17.5183
model                 clean_mask_margin_db         36.5585
model                 clean_evm_pct                0.0000
model                 papr_db                      10.7915
model                 evm_input_dbm                -13.4993
model                 evm_above_sweep_pct          0.0000
model                 evm_pct                      1.3278      at most 2.51 (evm)                                            met
model                 evm_limited_pout_dbm         7.8745      at least 8 (evm_limited_power)                                missed (stretch)
model                 mask_limited_pout_dbm        12.4067
model                 mask_margin_db               0.8863      at least 0 (mask)                                             met (stretch)
model                 acpr_dbc                     -25.5999
model                 mask_input_dbm               -3.4695
model                 mask_above_sweep_pct         0.0000
model                 pae_evm_limit_pct            9.7342
model                 supply_evm_limit_mw          61.4668
model                 pae_mask_limit_pct           21.0528
model                 supply_mask_limit_mw         80.2323
model_med             gain_ss_db                   8.8986
model_med             noise_dbm_hz                 -159.6698
model_med             model_ip1db_dbm              5.5643
model_med             model_op1db_dbm              13.4629
model_med             model_gain_comp_db           7.8986
model_med             held_drive_dbm               5.5643
model_med             held_gain_db                 7.9058
model_med             held_drift_db                0.0022
model_med             gcomp_err_db                 0.0072      at most 0.5 (model_gain_med)                                  met
model_med             held_phase_dev_deg           0.5273
model_med             point_gain_dev_db            0.0114
model_med             point_gain_dev_at_dbm        7.0000
model_med             point_phase_dev_deg          0.4791
model_med             point_phase_dev_at_dbm       9.0000
model_med             point_supply_dev_pct         0.2849
model_med             point_supply_dev_at_dbm      9.0000
model_med             transistor_op1db_dbm         13.3673
model_med             op1db_err_db                 0.0957
model_med             op1db_dbm                    13.4629
model_med             psat_dbm                     16.1598
model_med             clean_mask_margin_db         36.5585
model_med             clean_evm_pct                0.0000
model_med             papr_db                      10.7915
model_med             evm_input_dbm                -5.6038
model_med             evm_above_sweep_pct          0.0000
model_med             evm_pct                      2.6843
model_med             evm_limited_pout_dbm         1.1226
model_med             mask_limited_pout_dbm        11.3599
model_med             mask_margin_db               -1.5588
model_med             acpr_dbc                     -23.2003
model_med             mask_input_dbm               4.9747
model_med             mask_above_sweep_pct         0.0000
model_med             pae_evm_limit_pct            3.4511
model_med             supply_evm_limit_mw          32.3547
model_med             pae_mask_limit_pct           17.6808
model_med             supply_mask_limit_mw         63.4150
model_med             next_mode_pae_pct            2.4033
model_med             pae_order                    1.4360      at least 1 (pae_order_med); at least 1.5 (pae_order_med_aim)  met; missed (stretch)
model_low             gain_ss_db                   3.2547
model_low             noise_dbm_hz                 -163.6261
model_low             model_ip1db_dbm              -4.4331
model_low             model_op1db_dbm              -2.1784
model_low             model_gain_comp_db           2.2547
model_low             held_drive_dbm               -4.4331
model_low             held_gain_db                 2.2530
model_low             held_drift_db                0.0002
model_low             gcomp_err_db                 0.0017      at most 0.5 (model_gain_low)                                  met
model_low             held_phase_dev_deg           0.0448
model_low             point_gain_dev_db            0.0196
model_low             point_gain_dev_at_dbm        15.0000
model_low             point_phase_dev_deg          0.4197
model_low             point_phase_dev_at_dbm       9.0000
model_low             point_supply_dev_pct         0.1958
model_low             point_supply_dev_at_dbm      15.0000
model_low             transistor_op1db_dbm         -2.1540
model_low             op1db_err_db                 0.0243
model_low             op1db_dbm                    -2.1784
model_low             psat_dbm                     9.2545
model_low             clean_mask_margin_db         36.5585
model_low             clean_evm_pct                0.0000
model_low             papr_db                      10.7915
model_low             evm_input_dbm                2.8745
model_low             evm_above_sweep_pct          0.0000
model_low             evm_pct                      11.2166
model_low             evm_limited_pout_dbm         -8.8726
model_low             mask_limited_pout_dbm        3.2036
model_low             pae_evm_limit_pct            0.2739
model_low             supply_evm_limit_mw          22.8176
model_low             pae_mask_limit_pct           0.0152
model_low             supply_mask_limit_mw         32.9351
model_low             next_mode_pae_pct            0.4158
model_low             pae_order                    0.6588
====================  ===========================  ==========  ============================================================  =====================

ff_hot_rc_high
~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model model_med model_low --corner ff_hot_rc_high --samples 0 -j 1 --out build/crossings/ff_hot_rc_high

It exited with 0 after 24.0 min.

====================  ===========================  =========  ============================================================  =====================
bench                 figure                       value      limit (row)                                                   result
====================  ===========================  =========  ============================================================  =====================
startup               iref_ua                      21.999
startup               iref_replica_ua              835.11
startup               iref_slow_ua                 21.999
startup               iref_replica_slow_ua         764.92
startup               settle_ns                    166.39     at most 300 (startup)                                         met
startup               vcas_settle_ns               32.757
startup               vcas_cas_low_v               0.0014     at most 0.1 (vcas_before_cas)                                 met
startup               vcas_cas_step_v              1.5402     at least 1.4 (vcas_cas_step)                                  met
startup               vcas_v                       1.5413
startup               vcas_droop_mv                8.3223
startup               vcas_recover_ns              0
loop                  vcas_one_v                   1.5413
loop                  vcas_all_v                   1.5413
loop                  vcas_none_v                  1.5413
loop                  pm_one_deg                   61.578
loop                  gm_one_db                    32.577
loop                  unity_one_mhz                178
loop                  pm_all_deg                   58.117
loop                  gm_all_db                    39.827
loop                  unity_all_mhz                87.149
loop                  pm_none_deg                  79.03
loop                  gm_none_db                   23.794
loop                  unity_none_mhz               253.14
loop                  loop_pm_deg                  58.117     at least 45 (vcas_loop)                                       met
loop                  loop_gm_db                   23.794
ac                    gain_high_db                 14.517     at least 10 (gain_high)                                       met
ac                    gain_med_db                  6.7112
ac                    gain_low_db                  1.6527     at least 0 (gain_low)                                         met
ac                    s11_db                       -24.418
ac                    imbalance_db                 0.0002814
tone                  gain_ss_db                   14.473
tone                  op1db_dbm                    17.982     at least 13 (op1db_high)                                      met
tone                  gain_comp_db                 13.473
tone                  pae_op1db_pct                34.247     at least 15 (pae_op1db)                                       met
tone                  psat_dbm                     19.086
tone                  vds_min_op1db_v              0.2892
tone                  am_pm_deg                    7.3968
tone                  am_pm_gate_deg               -1.2212
tone                  am_pm_mid_deg                3.0358
tone                  am_pm_drain_deg              5.5822
stress                margin_v                     0.3183     at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=-40       margin_v                     0.2825     at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=85        margin_v                     0.3183     at least 0 (stress); at least 0 (stress_temperatures)         met
stress_wake temp=-40  margin_v                     0.2136     at least 0 (stress_sequence)                                  met
stress_wake temp=85   margin_v                     0.265      at least 0 (stress_sequence)                                  met
wake                  wake_ns                      591.02     at most 1000 (wakeup)                                         met
wake                  gain_high_db                 14.495
wake                  gain_med_db                  6.715
wake                  gain_low_db                  1.6605
wake                  mode_order_db                5.0545     at least 3 (function_typical); at least 3 (function)          met
wake                  step_peak_db                 0.0015
wake                  en4_step_peak_v              0          at most 0.5 (mode_glitch)                                     met
wake                  excursion_high_to_medium_db  0.1752
wake                  excursion_medium_to_low_db   0.6956
wake                  excursion_low_to_high_db     0.2467
wake                  excursion_high_to_low_db     0.2124
wake                  excursion_low_to_medium_db   0.4878
wake                  excursion_medium_to_high_db  0.1546
wake                  mode_step_gain_db            0.6956     at most 1 (mode_step_gain)                                    met
model                 gain_ss_db                   14.4811
model                 noise_dbm_hz                 -153.9251
model                 model_ip1db_dbm              4.6301
model                 model_op1db_dbm              18.1112
model                 model_gain_comp_db           13.4811
model                 held_drive_dbm               4.6301
model                 held_gain_db                 13.4706
model                 held_drift_db                0.0006
model                 gcomp_err_db                 0.0105     at most 0.5 (model_gain)                                      met
model                 held_phase_dev_deg           0.3865
model                 point_gain_dev_db            0.0108
model                 point_gain_dev_at_dbm        9.0000
model                 point_phase_dev_deg          0.5219
model                 point_phase_dev_at_dbm       11.0000
model                 point_supply_dev_pct         0.0383
model                 point_supply_dev_at_dbm      9.0000
model                 transistor_op1db_dbm         17.9796
model                 op1db_err_db                 0.1316     at most 0.5 (model_op1db)                                     met
model                 op1db_dbm                    18.1112
model                 psat_dbm                     19.6313
model                 clean_mask_margin_db         36.5585
model                 clean_evm_pct                0.0000
model                 papr_db                      10.7915
model                 evm_input_dbm                -11.3000
model                 evm_above_sweep_pct          0.0000
model                 evm_pct                      1.9145     at most 2.51 (evm)                                            met
model                 evm_limited_pout_dbm         5.2046     at least 8 (evm_limited_power)                                missed (stretch)
model                 mask_limited_pout_dbm        15.2769
model                 mask_margin_db               10.4275    at least 0 (mask)                                             met (stretch)
model                 acpr_dbc                     -33.8946
model                 mask_input_dbm               -2.1377
model                 mask_above_sweep_pct         0.0000
model                 pae_evm_limit_pct            4.7418
model                 supply_evm_limit_mw          67.2836
model                 pae_mask_limit_pct           25.4139
model                 supply_mask_limit_mw         126.4553
model_med             gain_ss_db                   6.7063
model_med             noise_dbm_hz                 -159.9333
model_med             model_ip1db_dbm              9.0011
model_med             model_op1db_dbm              14.7075
model_med             model_gain_comp_db           5.7063
model_med             held_drive_dbm               9.0011
model_med             held_gain_db                 5.7101
model_med             held_drift_db                0.0043
model_med             gcomp_err_db                 0.0037     at most 0.5 (model_gain_med)                                  met
model_med             held_phase_dev_deg           0.2406
model_med             point_gain_dev_db            0.0144
model_med             point_gain_dev_at_dbm        19.0000
model_med             point_phase_dev_deg          0.3286
model_med             point_phase_dev_at_dbm       7.0000
model_med             point_supply_dev_pct         0.4343
model_med             point_supply_dev_at_dbm      17.0000
model_med             transistor_op1db_dbm         14.7199
model_med             op1db_err_db                 0.0124
model_med             op1db_dbm                    14.7075
model_med             psat_dbm                     16.6379
model_med             clean_mask_margin_db         36.5585
model_med             clean_evm_pct                0.0000
model_med             papr_db                      10.7915
model_med             evm_input_dbm                -3.8650
model_med             evm_above_sweep_pct          0.0000
model_med             evm_pct                      4.5980
model_med             evm_limited_pout_dbm         -4.6733
model_med             mask_limited_pout_dbm        11.8452
model_med             mask_margin_db               -0.3573
model_med             acpr_dbc                     -24.4185
model_med             mask_input_dbm               6.0862
model_med             mask_above_sweep_pct         0.0000
model_med             pae_evm_limit_pct            0.8227
model_med             supply_evm_limit_mw          32.4253
model_med             pae_mask_limit_pct           13.8977
model_med             supply_mask_limit_mw         82.4049
model_med             next_mode_pae_pct            0.5566
model_med             pae_order                    1.4782     at least 1 (pae_order_med); at least 1.5 (pae_order_med_aim)  met; missed (stretch)
model_low             gain_ss_db                   1.6612
model_low             noise_dbm_hz                 -163.2073
model_low             model_ip1db_dbm              -2.5678
model_low             model_op1db_dbm              -1.9066
model_low             model_gain_comp_db           0.6612
model_low             held_drive_dbm               -2.5678
model_low             held_gain_db                 0.6628
model_low             held_drift_db                0.0001
model_low             gcomp_err_db                 0.0017     at most 0.5 (model_gain_low)                                  met
model_low             held_phase_dev_deg           0.1002
model_low             point_gain_dev_db            0.0235
model_low             point_gain_dev_at_dbm        19.0000
model_low             point_phase_dev_deg          0.3341
model_low             point_phase_dev_at_dbm       19.0000
model_low             point_supply_dev_pct         0.2808
model_low             point_supply_dev_at_dbm      19.0000
model_low             transistor_op1db_dbm         -1.8736
model_low             op1db_err_db                 0.0330
model_low             op1db_dbm                    -1.9066
model_low             psat_dbm                     8.0137
model_low             clean_mask_margin_db         36.5585
model_low             clean_evm_pct                0.0000
model_low             papr_db                      10.7915
model_low             evm_input_dbm                4.3446
model_low             evm_above_sweep_pct          0.0000
model_low             evm_pct                      12.3122
model_low             evm_limited_pout_dbm         -8.4019
model_low             mask_limited_pout_dbm        2.8042
model_low             pae_evm_limit_pct            0.1339
model_low             supply_evm_limit_mw          26.3015
model_low             pae_mask_limit_pct           -1.6082
model_low             supply_mask_limit_mw         38.7320
model_low             next_mode_pae_pct            0.3656
model_low             pae_order                    0.3663
====================  ===========================  =========  ============================================================  =====================

ss_hot_rc_low
~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model model_med model_low --corner ss_hot_rc_low --samples 0 -j 1 --out build/crossings/ss_hot_rc_low

It exited with 0 after 23.3 min.

====================  ===========================  ==========  ============================================================  =====================
bench                 figure                       value       limit (row)                                                   result
====================  ===========================  ==========  ============================================================  =====================
startup               iref_ua                      35.403
startup               iref_replica_ua              776.98
startup               iref_slow_ua                 35.403
startup               iref_replica_slow_ua         711.62
startup               settle_ns                    152.93      at most 300 (startup)                                         met
startup               vcas_settle_ns               28.643
startup               vcas_cas_low_v               0.0006      at most 0.1 (vcas_before_cas)                                 met
startup               vcas_cas_step_v              1.582       at least 1.4 (vcas_cas_step)                                  met
startup               vcas_v                       1.5827
startup               vcas_droop_mv                11.186
startup               vcas_recover_ns              0
loop                  vcas_one_v                   1.5827
loop                  vcas_all_v                   1.5827
loop                  vcas_none_v                  1.5827
loop                  pm_one_deg                   82.102
loop                  gm_one_db                    27.433
loop                  unity_one_mhz                191.12
loop                  pm_all_deg                   85.529
loop                  gm_all_db                    31.444
loop                  unity_all_mhz                119.19
loop                  pm_none_deg                  84.686
loop                  gm_none_db                   24.454
loop                  unity_none_mhz               248.18
loop                  loop_pm_deg                  82.102      at least 45 (vcas_loop)                                       met
loop                  loop_gm_db                   24.454
ac                    gain_high_db                 14.841      at least 10 (gain_high)                                       met
ac                    gain_med_db                  7.0506
ac                    gain_low_db                  1.6071      at least 0 (gain_low)                                         met
ac                    s11_db                       -39.402
ac                    imbalance_db                 0.00025879
tone                  gain_ss_db                   14.818
tone                  op1db_dbm                    13.888      at least 13 (op1db_high)                                      met
tone                  gain_comp_db                 13.818
tone                  pae_op1db_pct                24.493      at least 15 (pae_op1db)                                       met
tone                  psat_dbm                     16.608
tone                  vds_min_op1db_v              0.3439
tone                  am_pm_deg                    3.238
tone                  am_pm_gate_deg               -0.4338
tone                  am_pm_mid_deg                0.8867
tone                  am_pm_drain_deg              2.7851
stress                margin_v                     0.2874      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=-40       margin_v                     0.2386      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=85        margin_v                     0.2874      at least 0 (stress); at least 0 (stress_temperatures)         met
stress_wake temp=-40  margin_v                     0.2245      at least 0 (stress_sequence)                                  met
stress_wake temp=85   margin_v                     0.274       at least 0 (stress_sequence)                                  met
wake                  wake_ns                      669.39      at most 1000 (wakeup)                                         met
wake                  gain_high_db                 14.859
wake                  gain_med_db                  7.1
wake                  gain_low_db                  1.6781
wake                  mode_order_db                5.4219      at least 3 (function_typical); at least 3 (function)          met
wake                  step_peak_db                 0.002
wake                  en4_step_peak_v              0           at most 0.5 (mode_glitch)                                     met
wake                  excursion_high_to_medium_db  0.1109
wake                  excursion_medium_to_low_db   0.5222
wake                  excursion_low_to_high_db     0.2545
wake                  excursion_high_to_low_db     0.1713
wake                  excursion_low_to_medium_db   0.0988
wake                  excursion_medium_to_high_db  0.1074
wake                  mode_step_gain_db            0.5222      at most 1 (mode_step_gain)                                    met
model                 gain_ss_db                   14.8561
model                 noise_dbm_hz                 -153.0530
model                 model_ip1db_dbm              -0.0094
model                 model_op1db_dbm              13.8466
model                 model_gain_comp_db           13.8561
model                 held_drive_dbm               -0.0094
model                 held_gain_db                 13.8552
model                 held_drift_db                0.0003
model                 gcomp_err_db                 0.0009      at most 0.5 (model_gain)                                      met
model                 held_phase_dev_deg           0.1667
model                 point_gain_dev_db            0.0059
model                 point_gain_dev_at_dbm        9.0000
model                 point_phase_dev_deg          0.2960
model                 point_phase_dev_at_dbm       5.0000
model                 point_supply_dev_pct         0.1565
model                 point_supply_dev_at_dbm      9.0000
model                 transistor_op1db_dbm         13.6118
model                 op1db_err_db                 0.2348      at most 0.5 (model_op1db)                                     met
model                 op1db_dbm                    13.8466
model                 psat_dbm                     17.0182
model                 clean_mask_margin_db         36.5585
model                 clean_evm_pct                0.0000
model                 papr_db                      10.7915
model                 evm_input_dbm                -11.5865
model                 evm_above_sweep_pct          0.0000
model                 evm_pct                      1.6891      at most 2.51 (evm)                                            met
model                 evm_limited_pout_dbm         7.0591      at least 8 (evm_limited_power)                                missed (stretch)
model                 mask_limited_pout_dbm        12.1870
model                 mask_margin_db               0.4267      at least 0 (mask)                                             met (stretch)
model                 acpr_dbc                     -25.1727
model                 mask_input_dbm               -1.3218
model                 mask_above_sweep_pct         0.0000
model                 pae_evm_limit_pct            8.0249
model                 supply_evm_limit_mw          60.9795
model                 pae_mask_limit_pct           19.2076
model                 supply_mask_limit_mw         82.0489
model_med             gain_ss_db                   7.1099
model_med             noise_dbm_hz                 -158.9087
model_med             model_ip1db_dbm              5.0899
model_med             model_op1db_dbm              11.1997
model_med             model_gain_comp_db           6.1099
model_med             held_drive_dbm               5.0899
model_med             held_gain_db                 6.1133
model_med             held_drift_db                0.0009
model_med             gcomp_err_db                 0.0034      at most 0.5 (model_gain_med)                                  met
model_med             held_phase_dev_deg           0.3767
model_med             point_gain_dev_db            0.0104
model_med             point_gain_dev_at_dbm        19.0000
model_med             point_phase_dev_deg          0.2097
model_med             point_phase_dev_at_dbm       19.0000
model_med             point_supply_dev_pct         0.7062
model_med             point_supply_dev_at_dbm      19.0000
model_med             transistor_op1db_dbm         11.1874
model_med             op1db_err_db                 0.0124
model_med             op1db_dbm                    11.1997
model_med             psat_dbm                     15.1272
model_med             clean_mask_margin_db         36.5585
model_med             clean_evm_pct                0.0000
model_med             papr_db                      10.7915
model_med             evm_input_dbm                -3.7651
model_med             evm_above_sweep_pct          0.0000
model_med             evm_pct                      3.9835
model_med             evm_limited_pout_dbm         -3.5220
model_med             mask_limited_pout_dbm        9.8618
model_med             mask_margin_db               -4.2731
model_med             acpr_dbc                     -20.2656
model_med             mask_input_dbm               8.4734
model_med             mask_above_sweep_pct         0.0000
model_med             pae_evm_limit_pct            1.2453
model_med             supply_evm_limit_mw          28.4029
model_med             pae_mask_limit_pct           12.0480
model_med             supply_mask_limit_mw         57.2139
model_med             next_mode_pae_pct            0.8325
model_med             pae_order                    1.4958      at least 1 (pae_order_med); at least 1.5 (pae_order_med_aim)  met; missed (stretch)
model_low             gain_ss_db                   1.6928
model_low             noise_dbm_hz                 -162.5399
model_low             model_ip1db_dbm              -4.0879
model_low             model_op1db_dbm              -3.3951
model_low             model_gain_comp_db           0.6928
model_low             held_drive_dbm               -4.0879
model_low             held_gain_db                 0.6951
model_low             held_drift_db                0.0007
model_low             gcomp_err_db                 0.0023      at most 0.5 (model_gain_low)                                  met
model_low             held_phase_dev_deg           0.0523
model_low             point_gain_dev_db            0.0408
model_low             point_gain_dev_at_dbm        19.0000
model_low             point_phase_dev_deg          0.5052
model_low             point_phase_dev_at_dbm       19.0000
model_low             point_supply_dev_pct         0.2774
model_low             point_supply_dev_at_dbm      19.0000
model_low             transistor_op1db_dbm         -3.4069
model_low             op1db_err_db                 0.0118
model_low             op1db_dbm                    -3.3951
model_low             psat_dbm                     7.2530
model_low             clean_mask_margin_db         36.5585
model_low             clean_evm_pct                0.0000
model_low             papr_db                      10.7915
model_low             evm_input_dbm                6.2935
model_low             evm_above_sweep_pct          0.0000
model_low             evm_pct                      17.3571
model_low             evm_limited_pout_dbm         -9.9731
model_low             mask_limited_pout_dbm        0.6294
model_low             pae_evm_limit_pct            0.1179
model_low             supply_evm_limit_mw          21.9988
model_low             pae_mask_limit_pct           -1.5773
model_low             supply_mask_limit_mw         28.1943
model_low             next_mode_pae_pct            0.3041
model_low             pae_order                    0.3877
====================  ===========================  ==========  ============================================================  =====================

ff_cold_high_vdd
~~~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model model_med model_low --corner ff_cold_high_vdd --samples 0 -j 1 --out build/crossings/ff_cold_high_vdd

It exited with 0 after 23.0 min.

====================  ===========================  ==========  ============================================================  =====================
bench                 figure                       value       limit (row)                                                   result
====================  ===========================  ==========  ============================================================  =====================
startup               iref_ua                      36.971
startup               iref_replica_ua              894.08
startup               iref_slow_ua                 36.971
startup               iref_replica_slow_ua         819.06
startup               settle_ns                    111.27      at most 300 (startup)                                         met
startup               vcas_settle_ns               18.041
startup               vcas_cas_low_v               0.0004      at most 0.1 (vcas_before_cas)                                 met
startup               vcas_cas_step_v              1.7688      at least 1.4 (vcas_cas_step)                                  met
startup               vcas_v                       1.7688
startup               vcas_droop_mv                7.9857
startup               vcas_recover_ns              0
loop                  vcas_one_v                   1.7688
loop                  vcas_all_v                   1.7688
loop                  vcas_none_v                  1.7688
loop                  pm_one_deg                   62.741
loop                  gm_one_db                    31.325
loop                  unity_one_mhz                334.04
loop                  pm_all_deg                   60.684
loop                  gm_all_db                    38.298
loop                  unity_all_mhz                165.94
loop                  pm_none_deg                  78.195
loop                  gm_none_db                   23.344
loop                  unity_none_mhz               493.27
loop                  loop_pm_deg                  60.684      at least 45 (vcas_loop)                                       met
loop                  loop_gm_db                   23.344
ac                    gain_high_db                 17.684      at least 10 (gain_high)                                       met
ac                    gain_med_db                  9.7513
ac                    gain_low_db                  4.8297      at least 0 (gain_low)                                         met
ac                    s11_db                       -27.507
ac                    imbalance_db                 6.3327e-13
tone                  gain_ss_db                   17.739
tone                  op1db_dbm                    16.856      at least 13 (op1db_high)                                      met
tone                  gain_comp_db                 16.739
tone                  pae_op1db_pct                32.269      at least 15 (pae_op1db)                                       met
tone                  psat_dbm                     19.024
tone                  vds_min_op1db_v              0.4213
tone                  am_pm_deg                    1.3843
tone                  am_pm_gate_deg               -0.622
tone                  am_pm_mid_deg                -0.4137
tone                  am_pm_drain_deg              2.42
stress                margin_v                     0.3481      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=-40       margin_v                     0.3481      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=85        margin_v                     0.3775      at least 0 (stress); at least 0 (stress_temperatures)         met
stress_wake temp=-40  margin_v                     0.2576      at least 0 (stress_sequence)                                  met
stress_wake temp=85   margin_v                     0.3177      at least 0 (stress_sequence)                                  met
wake                  wake_ns                      574.69      at most 1000 (wakeup)                                         met
wake                  gain_high_db                 17.761
wake                  gain_med_db                  9.8615
wake                  gain_low_db                  4.9235
wake                  mode_order_db                4.9381      at least 3 (function_typical); at least 3 (function)          met
wake                  step_peak_db                 0.0015
wake                  en4_step_peak_v              0           at most 0.5 (mode_glitch)                                     met
wake                  excursion_high_to_medium_db  0.1506
wake                  excursion_medium_to_low_db   0.7211
wake                  excursion_low_to_high_db     0.1323
wake                  excursion_high_to_low_db     0.1509
wake                  excursion_low_to_medium_db   0.1037
wake                  excursion_medium_to_high_db  0.1286
wake                  mode_step_gain_db            0.7211      at most 1 (mode_step_gain)                                    met
model                 gain_ss_db                   17.7761
model                 noise_dbm_hz                 -152.7669
model                 model_ip1db_dbm              0.0448
model                 model_op1db_dbm              16.8208
model                 model_gain_comp_db           16.7761
model                 held_drive_dbm               0.0448
model                 held_gain_db                 16.7658
model                 held_drift_db                0.0001
model                 gcomp_err_db                 0.0103      at most 0.5 (model_gain)                                      met
model                 held_phase_dev_deg           0.1737
model                 point_gain_dev_db            0.0229
model                 point_gain_dev_at_dbm        7.0000
model                 point_phase_dev_deg          0.6889
model                 point_phase_dev_at_dbm       7.0000
model                 point_supply_dev_pct         0.3279
model                 point_supply_dev_at_dbm      11.0000
model                 transistor_op1db_dbm         16.6632
model                 op1db_err_db                 0.1577      at most 0.5 (model_op1db)                                     met
model                 op1db_dbm                    16.8208
model                 psat_dbm                     19.3897
model                 clean_mask_margin_db         36.5585
model                 clean_evm_pct                0.0000
model                 papr_db                      10.7915
model                 evm_input_dbm                -14.6394
model                 evm_above_sweep_pct          0.0000
model                 evm_pct                      0.8643      at most 2.51 (evm)                                            met
model                 evm_limited_pout_dbm         9.5249      at least 8 (evm_limited_power)                                met (stretch)
model                 mask_limited_pout_dbm        13.5806
model                 mask_margin_db               3.7709      at least 0 (mask)                                             met (stretch)
model                 acpr_dbc                     -28.5038
model                 mask_input_dbm               -5.1657
model                 mask_above_sweep_pct         0.0000
model                 pae_evm_limit_pct            10.9193
model                 supply_evm_limit_mw          80.6013
model                 pae_mask_limit_pct           21.2638
model                 supply_mask_limit_mw         105.0045
model_med             gain_ss_db                   9.8812
model_med             noise_dbm_hz                 -159.3572
model_med             model_ip1db_dbm              8.3841
model_med             model_op1db_dbm              17.2653
model_med             model_gain_comp_db           8.8812
model_med             held_drive_dbm               8.3841
model_med             held_gain_db                 8.8757
model_med             held_drift_db                0.0044
model_med             gcomp_err_db                 0.0055      at most 0.5 (model_gain_med)                                  met
model_med             held_phase_dev_deg           0.4546
model_med             point_gain_dev_db            0.0303
model_med             point_gain_dev_at_dbm        7.0000
model_med             point_phase_dev_deg          0.3561
model_med             point_phase_dev_at_dbm       9.0000
model_med             point_supply_dev_pct         0.2989
model_med             point_supply_dev_at_dbm      19.0000
model_med             transistor_op1db_dbm         17.1828
model_med             op1db_err_db                 0.0825
model_med             op1db_dbm                    17.2653
model_med             psat_dbm                     18.4263
model_med             clean_mask_margin_db         36.5585
model_med             clean_evm_pct                0.0000
model_med             papr_db                      10.7915
model_med             evm_input_dbm                -6.9382
model_med             evm_above_sweep_pct          0.0000
model_med             evm_pct                      2.8032
model_med             evm_limited_pout_dbm         1.1685
model_med             mask_limited_pout_dbm        13.9087
model_med             mask_margin_db               5.9624
model_med             acpr_dbc                     -30.2897
model_med             mask_input_dbm               1.9985
model_med             mask_above_sweep_pct         0.0000
model_med             pae_evm_limit_pct            2.9649
model_med             supply_evm_limit_mw          39.6072
model_med             pae_mask_limit_pct           22.9614
model_med             supply_mask_limit_mw         94.8704
model_med             next_mode_pae_pct            1.9816
model_med             pae_order                    1.4962      at least 1 (pae_order_med); at least 1.5 (pae_order_med_aim)  met; missed (stretch)
model_low             gain_ss_db                   4.9528
model_low             noise_dbm_hz                 -162.7031
model_low             model_ip1db_dbm              -5.1100
model_low             model_op1db_dbm              -1.1572
model_low             model_gain_comp_db           3.9528
model_low             held_drive_dbm               -5.1100
model_low             held_gain_db                 3.9508
model_low             held_drift_db                0.0000
model_low             gcomp_err_db                 0.0020      at most 0.5 (model_gain_low)                                  met
model_low             held_phase_dev_deg           0.0532
model_low             point_gain_dev_db            0.0176
model_low             point_gain_dev_at_dbm        13.0000
model_low             point_phase_dev_deg          0.3576
model_low             point_phase_dev_at_dbm       19.0000
model_low             point_supply_dev_pct         0.3468
model_low             point_supply_dev_at_dbm      11.0000
model_low             transistor_op1db_dbm         -1.0925
model_low             op1db_err_db                 0.0647
model_low             op1db_dbm                    -1.1572
model_low             psat_dbm                     13.2805
model_low             clean_mask_margin_db         36.5585
model_low             clean_evm_pct                0.0000
model_low             papr_db                      10.7915
model_low             evm_input_dbm                0.0865
model_low             evm_above_sweep_pct          0.0000
model_low             evm_pct                      4.7015
model_low             evm_limited_pout_dbm         -7.8560
model_low             mask_limited_pout_dbm        8.9155
model_low             mask_margin_db               -7.9639
model_low             acpr_dbc                     -16.5293
model_low             mask_input_dbm               15.0082
model_low             mask_above_sweep_pct         4.3371
model_low             pae_evm_limit_pct            0.3629
model_low             supply_evm_limit_mw          29.2972
model_low             pae_mask_limit_pct           3.2351
model_low             supply_mask_limit_mw         60.4302
model_low             next_mode_pae_pct            0.4383
model_low             pae_order                    0.8280
====================  ===========================  ==========  ============================================================  =====================

tt_low_vdd
~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model model_med model_low --corner tt_low_vdd --samples 0 -j 1 --out build/crossings/tt_low_vdd

It exited with 0 after 24.9 min.

====================  ===========================  =========  ============================================================  ==================
bench                 figure                       value      limit (row)                                                   result
====================  ===========================  =========  ============================================================  ==================
startup               iref_ua                      30.279
startup               iref_replica_ua              797.35
startup               iref_slow_ua                 30.279
startup               iref_replica_slow_ua         730.34
startup               settle_ns                    120.83     at most 300 (startup)                                         met
startup               vcas_settle_ns               34.938
startup               vcas_cas_low_v               0.0003     at most 0.1 (vcas_before_cas)                                 met
startup               vcas_cas_step_v              1.6281     at least 1.4 (vcas_cas_step)                                  met
startup               vcas_v                       1.6285
startup               vcas_droop_mv                19.416
startup               vcas_recover_ns              96.902
loop                  vcas_one_v                   1.6285
loop                  vcas_all_v                   1.6285
loop                  vcas_none_v                  1.6285
loop                  pm_one_deg                   82.488
loop                  gm_one_db                    27.182
loop                  unity_one_mhz                238.25
loop                  pm_all_deg                   88.838
loop                  gm_all_db                    31.641
loop                  unity_all_mhz                140.12
loop                  pm_none_deg                  83.189
loop                  gm_none_db                   23.676
loop                  unity_none_mhz               330.3
loop                  loop_pm_deg                  82.488     at least 45 (vcas_loop)                                       met
loop                  loop_gm_db                   23.676
ac                    gain_high_db                 15.389     at least 10 (gain_high)                                       met
ac                    gain_med_db                  7.5627
ac                    gain_low_db                  2.5254     at least 0 (gain_low)                                         met
ac                    s11_db                       -29.819
ac                    imbalance_db                 0.0002317
tone                  gain_ss_db                   15.347
tone                  op1db_dbm                    16.064     at least 13 (op1db_high)                                      met
tone                  gain_comp_db                 14.347
tone                  pae_op1db_pct                32.455     at least 15 (pae_op1db)                                       met
tone                  psat_dbm                     17.677
tone                  vds_min_op1db_v              0.2514
tone                  am_pm_deg                    4.1771
tone                  am_pm_gate_deg               -0.8638
tone                  am_pm_mid_deg                1.2772
tone                  am_pm_drain_deg              3.7637
stress                margin_v                     0.282      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=-40       margin_v                     0.249      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=85        margin_v                     0.2991     at least 0 (stress); at least 0 (stress_temperatures)         met
stress_wake temp=-40  margin_v                     0.2426     at least 0 (stress_sequence)                                  met
stress_wake temp=85   margin_v                     0.2941     at least 0 (stress_sequence)                                  met
wake                  wake_ns                      638.37     at most 1000 (wakeup)                                         met
wake                  gain_high_db                 15.381
wake                  gain_med_db                  7.5848
wake                  gain_low_db                  2.5513
wake                  mode_order_db                5.0334     at least 3 (function_typical); at least 3 (function)          met
wake                  step_peak_db                 0.0011
wake                  en4_step_peak_v              0          at most 0.5 (mode_glitch)                                     met
wake                  excursion_high_to_medium_db  0.1363
wake                  excursion_medium_to_low_db   0.7573
wake                  excursion_low_to_high_db     0.2718
wake                  excursion_high_to_low_db     0.1896
wake                  excursion_low_to_medium_db   0.2531
wake                  excursion_medium_to_high_db  0.1324
wake                  mode_step_gain_db            0.7573     at most 1 (mode_step_gain)                                    met
model                 gain_ss_db                   15.3649
model                 noise_dbm_hz                 -153.7231
model                 model_ip1db_dbm              1.7697
model                 model_op1db_dbm              16.1346
model                 model_gain_comp_db           14.3649
model                 held_drive_dbm               1.7697
model                 held_gain_db                 14.3608
model                 held_drift_db                0.0003
model                 gcomp_err_db                 0.0041     at most 0.5 (model_gain)                                      met
model                 held_phase_dev_deg           0.4004
model                 point_gain_dev_db            0.0126
model                 point_gain_dev_at_dbm        9.0000
model                 point_phase_dev_deg          0.4266
model                 point_phase_dev_at_dbm       9.0000
model                 point_supply_dev_pct         0.3753
model                 point_supply_dev_at_dbm      9.0000
model                 transistor_op1db_dbm         16.0061
model                 op1db_err_db                 0.1285     at most 0.5 (model_op1db)                                     met
model                 op1db_dbm                    16.1346
model                 psat_dbm                     18.0830
model                 clean_mask_margin_db         36.5585
model                 clean_evm_pct                0.0000
model                 papr_db                      10.7915
model                 evm_input_dbm                -12.2220
model                 evm_above_sweep_pct          0.0000
model                 evm_pct                      1.3692     at most 2.51 (evm)                                            met
model                 evm_limited_pout_dbm         9.0376     at least 8 (evm_limited_power)                                met (stretch)
model                 mask_limited_pout_dbm        13.2524
model                 mask_margin_db               2.9811     at least 0 (mask)                                             met (stretch)
model                 acpr_dbc                     -27.6508
model                 mask_input_dbm               -2.7140
model                 mask_above_sweep_pct         0.0000
model                 pae_evm_limit_pct            12.1382
model                 supply_evm_limit_mw          63.9708
model                 pae_mask_limit_pct           23.3005
model                 supply_mask_limit_mw         87.3565
model_med             gain_ss_db                   7.5784
model_med             noise_dbm_hz                 -159.8106
model_med             model_ip1db_dbm              8.3727
model_med             model_op1db_dbm              14.9511
model_med             model_gain_comp_db           6.5784
model_med             held_drive_dbm               8.3727
model_med             held_gain_db                 6.5968
model_med             held_drift_db                0.0002
model_med             gcomp_err_db                 0.0185     at most 0.5 (model_gain_med)                                  met
model_med             held_phase_dev_deg           1.3272
model_med             point_gain_dev_db            0.0144
model_med             point_gain_dev_at_dbm        7.0000
model_med             point_phase_dev_deg          0.7298
model_med             point_phase_dev_at_dbm       7.0000
model_med             point_supply_dev_pct         0.3267
model_med             point_supply_dev_at_dbm      15.0000
model_med             transistor_op1db_dbm         14.8831
model_med             op1db_err_db                 0.0679
model_med             op1db_dbm                    14.9511
model_med             psat_dbm                     16.5146
model_med             clean_mask_margin_db         36.5585
model_med             clean_evm_pct                0.0000
model_med             papr_db                      10.7915
model_med             evm_input_dbm                -4.8118
model_med             evm_above_sweep_pct          0.0000
model_med             evm_pct                      4.2524
model_med             evm_limited_pout_dbm         -3.8110
model_med             mask_limited_pout_dbm        11.8325
model_med             mask_margin_db               -0.4327
model_med             acpr_dbc                     -24.3710
model_med             mask_input_dbm               5.0281
model_med             mask_above_sweep_pct         0.0000
model_med             pae_evm_limit_pct            1.2687
model_med             supply_evm_limit_mw          27.0105
model_med             pae_mask_limit_pct           18.4069
model_med             supply_mask_limit_mw         66.5653
model_med             next_mode_pae_pct            0.8369
model_med             pae_order                    1.5159     at least 1 (pae_order_med); at least 1.5 (pae_order_med_aim)  met; met (stretch)
model_low             gain_ss_db                   2.5526
model_low             noise_dbm_hz                 -163.2109
model_low             model_ip1db_dbm              -3.2254
model_low             model_op1db_dbm              -1.6728
model_low             model_gain_comp_db           1.5526
model_low             held_drive_dbm               -3.2254
model_low             held_gain_db                 1.5536
model_low             held_drift_db                0.0004
model_low             gcomp_err_db                 0.0010     at most 0.5 (model_gain_low)                                  met
model_low             held_phase_dev_deg           0.0194
model_low             point_gain_dev_db            0.0079
model_low             point_gain_dev_at_dbm        15.0000
model_low             point_phase_dev_deg          0.3737
model_low             point_phase_dev_at_dbm       7.0000
model_low             point_supply_dev_pct         0.1422
model_low             point_supply_dev_at_dbm      17.0000
model_low             transistor_op1db_dbm         -1.6240
model_low             op1db_err_db                 0.0488
model_low             op1db_dbm                    -1.6728
model_low             psat_dbm                     9.2088
model_low             clean_mask_margin_db         36.5585
model_low             clean_evm_pct                0.0000
model_low             papr_db                      10.7915
model_low             evm_input_dbm                3.0082
model_low             evm_above_sweep_pct          0.0000
model_low             evm_pct                      9.7578
model_low             evm_limited_pout_dbm         -8.1880
model_low             mask_limited_pout_dbm        3.8228
model_low             pae_evm_limit_pct            0.2693
model_low             supply_evm_limit_mw          21.6013
model_low             pae_mask_limit_pct           -0.7468
model_low             supply_mask_limit_mw         33.6873
model_low             next_mode_pae_pct            0.4910
model_low             pae_order                    0.5484
====================  ===========================  =========  ============================================================  ==================

tt_high_vdd
~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model model_med model_low --corner tt_high_vdd --samples 0 -j 1 --out build/crossings/tt_high_vdd

It exited with 0 after 25.6 min.

====================  ===========================  ==========  ============================================================  ==================
bench                 figure                       value       limit (row)                                                   result
====================  ===========================  ==========  ============================================================  ==================
startup               iref_ua                      30.479
startup               iref_replica_ua              803.81
startup               iref_slow_ua                 30.479
startup               iref_replica_slow_ua         736.32
startup               settle_ns                    143.42      at most 300 (startup)                                         met
startup               vcas_settle_ns               24.016
startup               vcas_cas_low_v               0.0003      at most 0.1 (vcas_before_cas)                                 met
startup               vcas_cas_step_v              1.7334      at least 1.4 (vcas_cas_step)                                  met
startup               vcas_v                       1.7336
startup               vcas_droop_mv                6.7576
startup               vcas_recover_ns              0
loop                  vcas_one_v                   1.7336
loop                  vcas_all_v                   1.7336
loop                  vcas_none_v                  1.7336
loop                  pm_one_deg                   63.338
loop                  gm_one_db                    30.458
loop                  unity_one_mhz                245.63
loop                  pm_all_deg                   62.331
loop                  gm_all_db                    37.2
loop                  unity_all_mhz                125.05
loop                  pm_none_deg                  77.476
loop                  gm_none_db                   23.045
loop                  unity_none_mhz               358.06
loop                  loop_pm_deg                  62.331      at least 45 (vcas_loop)                                       met
loop                  loop_gm_db                   23.045
ac                    gain_high_db                 15.611      at least 10 (gain_high)                                       met
ac                    gain_med_db                  7.7523
ac                    gain_low_db                  2.6803      at least 0 (gain_low)                                         met
ac                    s11_db                       -29.163
ac                    imbalance_db                 1.2101e-12
tone                  gain_ss_db                   15.599
tone                  op1db_dbm                    17.902      at least 13 (op1db_high)                                      met
tone                  gain_comp_db                 14.599
tone                  pae_op1db_pct                34.663      at least 15 (pae_op1db)                                       met
tone                  psat_dbm                     19.156
tone                  vds_min_op1db_v              0.225
tone                  am_pm_deg                    4.9443
tone                  am_pm_gate_deg               -0.8761
tone                  am_pm_mid_deg                1.621
tone                  am_pm_drain_deg              4.1994
stress                margin_v                     0.2844      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=-40       margin_v                     0.2518      at least 0 (stress); at least 0 (stress_temperatures)         met
stress temp=85        margin_v                     0.3011      at least 0 (stress); at least 0 (stress_temperatures)         met
stress_wake temp=-40  margin_v                     0.168       at least 0 (stress_sequence)                                  met
stress_wake temp=85   margin_v                     0.2426      at least 0 (stress_sequence)                                  met
wake                  wake_ns                      592.65      at most 1000 (wakeup)                                         met
wake                  gain_high_db                 15.626
wake                  gain_med_db                  7.793
wake                  gain_low_db                  2.7209
wake                  mode_order_db                5.0721      at least 3 (function_typical); at least 3 (function)          met
wake                  step_peak_db                 0.0012
wake                  en4_step_peak_v              0           at most 0.5 (mode_glitch)                                     met
wake                  excursion_high_to_medium_db  0.1427
wake                  excursion_medium_to_low_db   0.8686
wake                  excursion_low_to_high_db     0.1965
wake                  excursion_high_to_low_db     0.1879
wake                  excursion_low_to_medium_db   0.6188
wake                  excursion_medium_to_high_db  0.1167
wake                  mode_step_gain_db            0.8686      at most 1 (mode_step_gain)                                    met
model                 gain_ss_db                   15.6193
model                 noise_dbm_hz                 -153.5611
model                 model_ip1db_dbm              3.4026
model                 model_op1db_dbm              18.0219
model                 model_gain_comp_db           14.6193
model                 held_drive_dbm               3.4026
model                 held_gain_db                 14.6115
model                 held_drift_db                0.0005
model                 gcomp_err_db                 0.0079      at most 0.5 (model_gain)                                      met
model                 held_phase_dev_deg           0.4647
model                 point_gain_dev_db            0.0091
model                 point_gain_dev_at_dbm        1.0000
model                 point_phase_dev_deg          0.5265
model                 point_phase_dev_at_dbm       5.0000
model                 point_supply_dev_pct         0.1170
model                 point_supply_dev_at_dbm      7.0000
model                 transistor_op1db_dbm         17.9591
model                 op1db_err_db                 0.0629      at most 0.5 (model_op1db)                                     met
model                 op1db_dbm                    18.0219
model                 psat_dbm                     19.6023
model                 clean_mask_margin_db         36.5585
model                 clean_evm_pct                0.0000
model                 papr_db                      10.7915
model                 evm_input_dbm                -12.4873
model                 evm_above_sweep_pct          0.0000
model                 evm_pct                      1.3900      at most 2.51 (evm)                                            met
model                 evm_limited_pout_dbm         10.6265     at least 8 (evm_limited_power)                                met (stretch)
model                 mask_limited_pout_dbm        14.8677
model                 mask_margin_db               8.0284      at least 0 (mask)                                             met (stretch)
model                 acpr_dbc                     -32.0815
model                 mask_input_dbm               -3.3519
model                 mask_above_sweep_pct         0.0000
model                 pae_evm_limit_pct            13.3665
model                 supply_evm_limit_mw          83.9465
model                 pae_mask_limit_pct           24.9860
model                 supply_mask_limit_mw         118.5867
model_med             gain_ss_db                   7.7926
model_med             noise_dbm_hz                 -159.7280
model_med             model_ip1db_dbm              9.9459
model_med             model_op1db_dbm              16.7385
model_med             model_gain_comp_db           6.7926
model_med             held_drive_dbm               9.9459
model_med             held_gain_db                 6.8183
model_med             held_drift_db                0.0016
model_med             gcomp_err_db                 0.0256      at most 0.5 (model_gain_med)                                  met
model_med             held_phase_dev_deg           1.6158
model_med             point_gain_dev_db            0.0167
model_med             point_gain_dev_at_dbm        19.0000
model_med             point_phase_dev_deg          1.0177
model_med             point_phase_dev_at_dbm       9.0000
model_med             point_supply_dev_pct         0.4238
model_med             point_supply_dev_at_dbm      19.0000
model_med             transistor_op1db_dbm         16.6706
model_med             op1db_err_db                 0.0680
model_med             op1db_dbm                    16.7385
model_med             psat_dbm                     18.0072
model_med             clean_mask_margin_db         36.5585
model_med             clean_evm_pct                0.0000
model_med             papr_db                      10.7915
model_med             evm_input_dbm                -5.0372
model_med             evm_above_sweep_pct          0.0000
model_med             evm_pct                      4.3650
model_med             evm_limited_pout_dbm         -3.4351
model_med             mask_limited_pout_dbm        13.4497
model_med             mask_margin_db               4.1971
model_med             acpr_dbc                     -28.7529
model_med             mask_input_dbm               3.9661
model_med             mask_above_sweep_pct         0.0000
model_med             pae_evm_limit_pct            1.1432
model_med             supply_evm_limit_mw          33.0264
model_med             pae_mask_limit_pct           19.7142
model_med             supply_mask_limit_mw         92.2437
model_med             next_mode_pae_pct            0.7502
model_med             pae_order                    1.5240      at least 1 (pae_order_med); at least 1.5 (pae_order_med_aim)  met; met (stretch)
model_low             gain_ss_db                   2.7291
model_low             noise_dbm_hz                 -163.1565
model_low             model_ip1db_dbm              -2.9842
model_low             model_op1db_dbm              -1.2551
model_low             model_gain_comp_db           1.7291
model_low             held_drive_dbm               -2.9842
model_low             held_gain_db                 1.7298
model_low             held_drift_db                0.0004
model_low             gcomp_err_db                 0.0006      at most 0.5 (model_gain_low)                                  met
model_low             held_phase_dev_deg           0.0088
model_low             point_gain_dev_db            0.0117
model_low             point_gain_dev_at_dbm        15.0000
model_low             point_phase_dev_deg          0.5395
model_low             point_phase_dev_at_dbm       9.0000
model_low             point_supply_dev_pct         0.1661
model_low             point_supply_dev_at_dbm      9.0000
model_low             transistor_op1db_dbm         -1.1974
model_low             op1db_err_db                 0.0577
model_low             op1db_dbm                    -1.2551
model_low             psat_dbm                     10.5999
model_low             clean_mask_margin_db         36.5585
model_low             clean_evm_pct                0.0000
model_low             papr_db                      10.7915
model_low             evm_input_dbm                2.3271
model_low             evm_above_sweep_pct          0.0000
model_low             evm_pct                      6.6587
model_low             evm_limited_pout_dbm         -7.7554
model_low             mask_limited_pout_dbm        5.3882
model_low             pae_evm_limit_pct            0.2582
model_low             supply_evm_limit_mw          26.3861
model_low             pae_mask_limit_pct           -0.5153
model_low             supply_mask_limit_mw         45.2663
model_low             next_mode_pae_pct            0.4489
model_low             pae_order                    0.5752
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
least                   15.01
mean                    15.10
sigma                   0.064
mean minus three sigma  14.91
======================  ===========
