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
schematics.

- Every row is met at every crossing. High-mode gain is at least 14.9 dB, OP1dB at least 13.53 dBm
  (ff_hot_low_vdd), PAE at OP1dB at least 23.1%, EVM at 3 dBm at most 1.69% (ss_hot_rc_low), the
  stress margin at least 0.25 V and wake-up at most 678 ns.
- The vbias replica's current does not follow the resistors. It is 335.21 uA at ss_cold_rc_low and
  at ss_cold_rc_typ, against 335.22 uA at ss_cold with them high, 304.74 uA at ss_hot_rc_low as at
  ss_hot, and 376.25 uA at ff_hot_rc_high as at ff_hot. The threshold reference still follows them
  (42.3 uA at ss_cold_rc_low, 22.0 uA at ff_hot_rc_high), but it now sets only vcas.
- The vcas loop keeps at least 57.9 degrees with every cell on (ff_hot_rc_high), against the
  45-degree design target at the crossings.
- The reference settles in at most 253 ns (ff_hot_low_vdd), inside the 300 ns row and above the
  200 ns design target.
- The stretch rows are printed. The mask margin at 12 dBm stays positive but falls to 0.28 dB at
  ff_hot_low_vdd, and the EVM-limited output power is 7.0 to 8.0 dBm, under the 8 dBm design
  target, at every crossing.
- vcas droops by 75 mV at ss_cold_rc_typ and 67 mV at ss_cold_rc_low when every unit switches on,
  above the 50 mV design target, which has no row.

.. Everything below is generated by make crossings.

Results
-------

Every figure below is from the extraction of pa_core with every other block from its schematic (signoff labels such a mixed netlist the schematic), from the runs of ``make crossings`` on commit 6cad749 (the results below were written from those runs after a later commit, which changed no circuit). Their decks and logs are under build/crossings/CROSSING/spec/BENCH/CROSSING.

==============  =======  =====  ======  ===========  =====================
crossing        process  VDDPA  VDD18   temperature  resistors, capacitors
==============  =======  =====  ======  ===========  =====================
ss_cold_rc_typ  ss       3.0 V  1.6 V   -40 C        nominal
ff_hot_low_vdd  ff       3.0 V  1.95 V  85 C         low
ss_cold_rc_low  ss       3.0 V  1.6 V   -40 C        low
ff_hot_rc_high  ff       3.6 V  1.95 V  85 C         high
ss_hot_rc_low   ss       3.0 V  1.6 V   85 C         low
==============  =======  =====  ======  ===========  =====================

ss_cold_rc_typ
~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress wake model --corner ss_cold_rc_typ --samples 0 -j 1 --out build/crossings/ss_cold_rc_typ

It exited with 0 after 7.5 min.

=======  ======================  =========  ====================================================  ================
bench    figure                  value      limit (row)                                           result
=======  ======================  =========  ====================================================  ================
startup  iref_ua                 35.702
startup  iref_replica_ua         335.21
startup  iref_slow_ua            35.702
startup  iref_replica_slow_ua    335.21
startup  settle_ns               158.39     at most 300 (startup)                                 met
startup  vcas_settle_ns          3.5212
startup  vcas_v                  1.6401
startup  vcas_droop_mv           75.096
startup  vcas_recover_ns         150.11
loop     vcas_one_v              1.6401
loop     vcas_all_v              1.6401
loop     vcas_none_v             1.6401
loop     pm_one_deg              145.05
loop     gm_one_db               34.781
loop     unity_one_mhz           59.646
loop     pm_all_deg              129.13
loop     gm_all_db               37.418
loop     unity_all_mhz           22.859
loop     pm_none_deg             152.23
loop     gm_none_db              33.123
loop     unity_none_mhz          160.37
loop     loop_pm_deg             129.13     at least 45 (vcas_loop)                               met
loop     loop_gm_db              33.123
ac       gain_high_db            17.591     at least 10 (gain_high)                               met
ac       gain_med_db             10.342
ac       gain_low_db             0.82574
ac       s11_db                  -28.9
ac       imbalance_db            2.397e-07
tone     gain_ss_db              17.541
tone     op1db_dbm               14.554     at least 13 (op1db_high)                              met
tone     gain_comp_db            16.541
tone     pae_op1db_pct           30.396     at least 15 (pae_op1db)                               met
tone     psat_dbm                17.825
tone     vds_min_op1db_v         0.3412
tone     am_pm_deg               -0.7507
tone     am_pm_gate_deg          -1.5254
tone     am_pm_mid_deg           -1.3699
tone     am_pm_drain_deg         2.1446
stress   margin_v                0.2525     at least 0 (stress)                                   met
wake     wake_ns                 649.8      at most 1000 (wakeup)                                 met
wake     gain_high_db            17.57
wake     gain_med_db             10.339
wake     gain_low_db             0.8345
wake     mode_order_db           7.2304     at least 3 (function_typical); at least 3 (function)  met
wake     step_peak_db            0.0009
wake     en4_step_peak_v         0          at most 0.5 (mode_glitch)                             met
model    gain_ss_db              17.559
model    model_ip1db_dbm         -2.0868
model    model_op1db_dbm         14.473
model    model_gain_comp_db      16.559
model    noise_dbm_hz            -152.87
model    transistor_op1db_dbm    14.256
model    held_drive_dbm          -2.0868
model    held_gain_db            16.56
model    held_drift_db           0.0001
model    gcomp_err_db            0.0009     at most 0.5 (model_gain)                              met
model    held_phase_dev_deg      0.2583
model    point_gain_dev_db       0.0141
model    point_gain_dev_at_dbm   9
model    point_phase_dev_deg     0.7793
model    point_phase_dev_at_dbm  9
model    op1db_err_db            0.2162     at most 0.5 (model_op1db)                             met
model    clean_mask_margin_db    36.559
model    clean_evm_pct           0
model    papr_db                 10.791
model    evm_pct                 1.4551     at most 2.51 (evm)                                    met
model    evm_input_dbm           -14.32
model    evm_above_sweep_pct     0
model    evm_limited_pout_dbm    7.9985     at least 8 (evm_limited_power)                        missed (stretch)
model    mask_margin_db          2.6445     at least 0 (mask)                                     met (stretch)
model    acpr_dbc                -27.46
model    mask_input_dbm          -4.3473
model    mask_above_sweep_pct    0
=======  ======================  =========  ====================================================  ================

ff_hot_low_vdd
~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress wake model --corner ff_hot_low_vdd --samples 0 -j 1 --out build/crossings/ff_hot_low_vdd

It exited with 0 after 7.8 min.

=======  ======================  ==========  ====================================================  ================
bench    figure                  value       limit (row)                                           result
=======  ======================  ==========  ====================================================  ================
startup  iref_ua                 30.204
startup  iref_replica_ua         346.65
startup  iref_slow_ua            30.204
startup  iref_replica_slow_ua    346.65
startup  settle_ns               252.68      at most 300 (startup)                                 met
startup  vcas_settle_ns          6.4448
startup  vcas_v                  1.505
startup  vcas_droop_mv           5.6564
startup  vcas_recover_ns         0
loop     vcas_one_v              1.505
loop     vcas_all_v              1.505
loop     vcas_none_v             1.505
loop     pm_one_deg              76.632
loop     gm_one_db               30.144
loop     unity_one_mhz           162.99
loop     pm_all_deg              71.941
loop     gm_all_db               35.428
loop     unity_all_mhz           90.59
loop     pm_none_deg             86.687
loop     gm_none_db              25.324
loop     unity_none_mhz          213.31
loop     loop_pm_deg             71.941      at least 45 (vcas_loop)                               met
loop     loop_gm_db              25.324
ac       gain_high_db            15.258      at least 10 (gain_high)                               met
ac       gain_med_db             8.1374
ac       gain_low_db             -1.3507
ac       s11_db                  -36.908
ac       imbalance_db            0.00021327
tone     gain_ss_db              15.259
tone     op1db_dbm               13.526      at least 13 (op1db_high)                              met
tone     gain_comp_db            14.259
tone     pae_op1db_pct           24.895      at least 15 (pae_op1db)                               met
tone     psat_dbm                16.809
tone     vds_min_op1db_v         0.3668
tone     am_pm_deg               -1.8207
tone     am_pm_gate_deg          -0.7363
tone     am_pm_mid_deg           -2.0001
tone     am_pm_drain_deg         0.9158
stress   margin_v                0.423       at least 0 (stress)                                   met
wake     wake_ns                 640         at most 1000 (wakeup)                                 met
wake     gain_high_db            15.29
wake     gain_med_db             8.2043
wake     gain_low_db             -1.264
wake     mode_order_db           7.086       at least 3 (function_typical); at least 3 (function)  met
wake     step_peak_db            0.0007
wake     en4_step_peak_v         0           at most 0.5 (mode_glitch)                             met
model    gain_ss_db              15.295
model    model_ip1db_dbm         -0.6661
model    model_op1db_dbm         13.629
model    model_gain_comp_db      14.295
model    noise_dbm_hz            -152.89
model    transistor_op1db_dbm    13.53
model    held_drive_dbm          -0.6661
model    held_gain_db            14.292
model    held_drift_db           0.0004
model    gcomp_err_db            0.0025      at most 0.5 (model_gain)                              met
model    held_phase_dev_deg      0.0056
model    point_gain_dev_db       0.0122
model    point_gain_dev_at_dbm   7
model    point_phase_dev_deg     0.2656
model    point_phase_dev_at_dbm  9
model    op1db_err_db            0.0988      at most 0.5 (model_op1db)                             met
model    clean_mask_margin_db    36.559
model    clean_evm_pct           0
model    papr_db                 10.791
model    evm_pct                 1.3491      at most 2.51 (evm)                                    met
model    evm_input_dbm           -12.069
model    evm_above_sweep_pct     0
model    evm_limited_pout_dbm    7.0034      at least 8 (evm_limited_power)                        missed (stretch)
model    mask_margin_db          0.2776      at least 0 (mask)                                     met (stretch)
model    acpr_dbc                -24.995
model    mask_input_dbm          -1.78
model    mask_above_sweep_pct    0
=======  ======================  ==========  ====================================================  ================

ss_cold_rc_low
~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress wake model --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low

It exited with 0 after 7.5 min.

=======  ======================  ==========  ====================================================  ================
bench    figure                  value       limit (row)                                           result
=======  ======================  ==========  ====================================================  ================
startup  iref_ua                 42.287
startup  iref_replica_ua         335.21
startup  iref_slow_ua            42.287
startup  iref_replica_slow_ua    335.21
startup  settle_ns               92.992      at most 300 (startup)                                 met
startup  vcas_settle_ns          3.4611
startup  vcas_v                  1.6166
startup  vcas_droop_mv           66.686
startup  vcas_recover_ns         142.91
loop     vcas_one_v              1.6166
loop     vcas_all_v              1.6166
loop     vcas_none_v             1.6166
loop     pm_one_deg              140.67
loop     gm_one_db               34.524
loop     unity_one_mhz           60.821
loop     pm_all_deg              124.78
loop     gm_all_db               37.423
loop     unity_all_mhz           26.07
loop     pm_none_deg             150.98
loop     gm_none_db              32.646
loop     unity_none_mhz          113.07
loop     loop_pm_deg             124.78      at least 45 (vcas_loop)                               met
loop     loop_gm_db              32.646
ac       gain_high_db            17.195      at least 10 (gain_high)                               met
ac       gain_med_db             9.9243
ac       gain_low_db             0.39515
ac       s11_db                  -34.624
ac       imbalance_db            0.00017311
tone     gain_ss_db              17.196
tone     op1db_dbm               14.036      at least 13 (op1db_high)                              met
tone     gain_comp_db            16.196
tone     pae_op1db_pct           28.615      at least 15 (pae_op1db)                               met
tone     psat_dbm                17.164
tone     vds_min_op1db_v         0.3262
tone     am_pm_deg               -2.1044
tone     am_pm_gate_deg          -1.2916
tone     am_pm_mid_deg           -1.9009
tone     am_pm_drain_deg         1.088
stress   margin_v                0.289       at least 0 (stress)                                   met
wake     wake_ns                 646.53      at most 1000 (wakeup)                                 met
wake     gain_high_db            17.228
wake     gain_med_db             9.9805
wake     gain_low_db             0.4655
wake     mode_order_db           7.2476      at least 3 (function_typical); at least 3 (function)  met
wake     step_peak_db            0.0009
wake     en4_step_peak_v         0           at most 0.5 (mode_glitch)                             met
model    gain_ss_db              17.235
model    model_ip1db_dbm         -2.2976
model    model_op1db_dbm         13.937
model    model_gain_comp_db      16.235
model    noise_dbm_hz            -152.99
model    transistor_op1db_dbm    13.736
model    held_drive_dbm          -2.2976
model    held_gain_db            16.233
model    held_drift_db           0
model    gcomp_err_db            0.0018      at most 0.5 (model_gain)                              met
model    held_phase_dev_deg      0.1834
model    point_gain_dev_db       0.0143
model    point_gain_dev_at_dbm   7
model    point_phase_dev_deg     0.6627
model    point_phase_dev_at_dbm  7
model    op1db_err_db            0.2011      at most 0.5 (model_op1db)                             met
model    clean_mask_margin_db    36.559
model    clean_evm_pct           0
model    papr_db                 10.791
model    evm_pct                 1.4699      at most 2.51 (evm)                                    met
model    evm_input_dbm           -13.995
model    evm_above_sweep_pct     0
model    evm_limited_pout_dbm    7.1558      at least 8 (evm_limited_power)                        missed (stretch)
model    mask_margin_db          0.6328      at least 0 (mask)                                     met (stretch)
model    acpr_dbc                -25.366
model    mask_input_dbm          -3.824
model    mask_above_sweep_pct    0
=======  ======================  ==========  ====================================================  ================

ff_hot_rc_high
~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress wake model --corner ff_hot_rc_high --samples 0 -j 1 --out build/crossings/ff_hot_rc_high

It exited with 0 after 6.2 min.

=======  ======================  ==========  ====================================================  ================
bench    figure                  value       limit (row)                                           result
=======  ======================  ==========  ====================================================  ================
startup  iref_ua                 21.999
startup  iref_replica_ua         376.25
startup  iref_slow_ua            21.999
startup  iref_replica_slow_ua    376.25
startup  settle_ns               218.52      at most 300 (startup)                                 met
startup  vcas_settle_ns          3.593
startup  vcas_v                  1.5413
startup  vcas_droop_mv           9.1323
startup  vcas_recover_ns         0
loop     vcas_one_v              1.5413
loop     vcas_all_v              1.5413
loop     vcas_none_v             1.5413
loop     pm_one_deg              65.657
loop     gm_one_db               32.989
loop     unity_one_mhz           161.35
loop     pm_all_deg              57.891
loop     gm_all_db               40.058
loop     unity_all_mhz           77.273
loop     pm_none_deg             83.543
loop     gm_none_db              24.229
loop     unity_none_mhz          228.52
loop     loop_pm_deg             57.891      at least 45 (vcas_loop)                               met
loop     loop_gm_db              24.229
ac       gain_high_db            16.456      at least 10 (gain_high)                               met
ac       gain_med_db             9.3181
ac       gain_low_db             -0.16834
ac       s11_db                  -24.019
ac       imbalance_db            2.0606e-12
tone     gain_ss_db              16.409
tone     op1db_dbm               14.441      at least 13 (op1db_high)                              met
tone     gain_comp_db            15.409
tone     pae_op1db_pct           23.143      at least 15 (pae_op1db)                               met
tone     psat_dbm                19.232
tone     vds_min_op1db_v         0.4094
tone     am_pm_deg               1.665
tone     am_pm_gate_deg          -0.4715
tone     am_pm_mid_deg           -1.1809
tone     am_pm_drain_deg         3.3174
stress   margin_v                0.3579      at least 0 (stress)                                   met
wake     wake_ns                 595.92      at most 1000 (wakeup)                                 met
wake     gain_high_db            16.422
wake     gain_med_db             9.3104
wake     gain_low_db             -0.1599
wake     mode_order_db           7.1111      at least 3 (function_typical); at least 3 (function)  met
wake     step_peak_db            0.0017
wake     en4_step_peak_v         0           at most 0.5 (mode_glitch)                             met
model    gain_ss_db              16.416
model    model_ip1db_dbm         -0.9241
model    model_op1db_dbm         14.492
model    model_gain_comp_db      15.416
model    noise_dbm_hz            -152.27
model    transistor_op1db_dbm    14.546
model    held_drive_dbm          -0.9241
model    held_gain_db            15.414
model    held_drift_db           0
model    gcomp_err_db            0.0021      at most 0.5 (model_gain)                              met
model    held_phase_dev_deg      0.1352
model    point_gain_dev_db       0.0089
model    point_gain_dev_at_dbm   3
model    point_phase_dev_deg     0.4467
model    point_phase_dev_at_dbm  9
model    op1db_err_db            0.0542      at most 0.5 (model_op1db)                             met
model    clean_mask_margin_db    36.559
model    clean_evm_pct           0
model    papr_db                 10.791
model    evm_pct                 1.3746      at most 2.51 (evm)                                    met
model    evm_input_dbm           -13.198
model    evm_above_sweep_pct     0
model    evm_limited_pout_dbm    7.8013      at least 8 (evm_limited_power)                        missed (stretch)
model    mask_margin_db          8.5         at least 0 (mask)                                     met (stretch)
model    acpr_dbc                -33.083
model    mask_input_dbm          -3.4122
model    mask_above_sweep_pct    0
=======  ======================  ==========  ====================================================  ================

ss_hot_rc_low
~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress wake model --corner ss_hot_rc_low --samples 0 -j 1 --out build/crossings/ss_hot_rc_low

It exited with 0 after 6.3 min.

=======  ======================  ==========  ====================================================  ================
bench    figure                  value       limit (row)                                           result
=======  ======================  ==========  ====================================================  ================
startup  iref_ua                 35.403
startup  iref_replica_ua         304.74
startup  iref_slow_ua            35.403
startup  iref_replica_slow_ua    304.74
startup  settle_ns               236.4       at most 300 (startup)                                 met
startup  vcas_settle_ns          6.7536
startup  vcas_v                  1.5827
startup  vcas_droop_mv           11.202
startup  vcas_recover_ns         0
loop     vcas_one_v              1.5827
loop     vcas_all_v              1.5827
loop     vcas_none_v             1.5827
loop     pm_one_deg              82.802
loop     gm_one_db               27.877
loop     unity_one_mhz           171.72
loop     pm_all_deg              83.152
loop     gm_all_db               31.835
loop     unity_all_mhz           107.53
loop     pm_none_deg             87.127
loop     gm_none_db              24.91
loop     unity_none_mhz          222.64
loop     loop_pm_deg             82.802      at least 45 (vcas_loop)                               met
loop     loop_gm_db              24.91
ac       gain_high_db            14.872      at least 10 (gain_high)                               met
ac       gain_med_db             7.7048
ac       gain_low_db             -1.7768
ac       s11_db                  -39.41
ac       imbalance_db            0.00025798
tone     gain_ss_db              14.849
tone     op1db_dbm               13.863      at least 13 (op1db_high)                              met
tone     gain_comp_db            13.849
tone     pae_op1db_pct           26.298      at least 15 (pae_op1db)                               met
tone     psat_dbm                16.604
tone     vds_min_op1db_v         0.3436
tone     am_pm_deg               3.1419
tone     am_pm_gate_deg          -0.4302
tone     am_pm_mid_deg           0.82
tone     am_pm_drain_deg         2.7521
stress   margin_v                0.3544      at least 0 (stress)                                   met
wake     wake_ns                 677.55      at most 1000 (wakeup)                                 met
wake     gain_high_db            14.889
wake     gain_med_db             7.7498
wake     gain_low_db             -1.7132
wake     mode_order_db           7.139       at least 3 (function_typical); at least 3 (function)  met
wake     step_peak_db            0.0012
wake     en4_step_peak_v         0           at most 0.5 (mode_glitch)                             met
model    gain_ss_db              14.886
model    model_ip1db_dbm         -0.0967
model    model_op1db_dbm         13.79
model    model_gain_comp_db      13.886
model    noise_dbm_hz            -153.03
model    transistor_op1db_dbm    13.561
model    held_drive_dbm          -0.0967
model    held_gain_db            13.884
model    held_drift_db           0.0007
model    gcomp_err_db            0.002       at most 0.5 (model_gain)                              met
model    held_phase_dev_deg      0.1536
model    point_gain_dev_db       0.0066
model    point_gain_dev_at_dbm   9
model    point_phase_dev_deg     0.1549
model    point_phase_dev_at_dbm  5
model    op1db_err_db            0.2287      at most 0.5 (model_op1db)                             met
model    clean_mask_margin_db    36.559
model    clean_evm_pct           0
model    papr_db                 10.791
model    evm_pct                 1.6864      at most 2.51 (evm)                                    met
model    evm_input_dbm           -11.615
model    evm_above_sweep_pct     0
model    evm_limited_pout_dbm    7.0151      at least 8 (evm_limited_power)                        missed (stretch)
model    mask_margin_db          0.4245      at least 0 (mask)                                     met (stretch)
model    acpr_dbc                -25.167
model    mask_input_dbm          -1.3384
model    mask_above_sweep_pct    0
=======  ======================  ==========  ====================================================  ================
