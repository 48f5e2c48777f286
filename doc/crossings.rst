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
schematics. The run was made on commit 8f85eb4; its uncommitted changes were documents and one
device comment, and no circuit.

- Every row is met at every crossing. High-mode gain is at least 13.7 dB (ff_hot_low_vdd), OP1dB
  at least 13.87 dBm (ss_hot_rc_low), PAE at OP1dB at least 24.8% (ss_hot_rc_low), EVM at 3 dBm
  at most 1.90% (ff_hot_rc_high), the stress margin at least 0.26 V and wake-up at most 678 ns.
- The start-up stays inside its ratings. stress_sequence is 0.396 V at ff_cold_high_vdd at -40 C,
  and at least 0.255 V at every crossing and temperature end (ss_cold_rc_typ at -40 C), over the
  0.15 V design target.
- The replica current is flat in supply. From 3.0 to 3.6 V it rises by 0.8% at tt, 0.8% at
  ss_cold, 0.9% at ss_hot, 0.9% at ff and 85 C and 0.8% at ff_cold_high_vdd (supply sweep below),
  inside the 3% design target. tt_low_vdd and tt_high_vdd give 398.7 and 401.9 uA, and
  ff_hot_low_vdd 413.9 uA against 417.6 uA at ff_hot.
- The replica current does not follow the resistors: 416.58 uA at ss_cold_rc_low against 416.59 uA
  at ss_cold, 388.54 uA at ss_hot_rc_low against 388.55 uA at ss_hot, and 417.59 uA at
  ff_hot_rc_high against 417.60 uA at ff_hot. The threshold reference still follows them (42.3 uA
  at ss_cold_rc_low, 22.0 uA at ff_hot_rc_high), but it sets only vcas.
- Over 30 mismatch samples at ff_hot_low_vdd OP1dB is 14.91 to 15.24 dBm, mean 15.07 and sigma
  0.077 dB, so the mean less three sigma is 14.84 dBm, over the 13.5 dBm design target.
- The 14.5 dBm OP1dB design target is missed at ss_hot_rc_low (13.87 dBm) and met at every other
  crossing (least 14.67 dBm at ss_cold_rc_low). It stands in ``signoff/pending`` with the attempts
  (Design failures, section OP1dB at ss_hot with capacitors low).
- The reference settles in at most 166 ns (ff_hot_rc_high), inside the 300 ns row and the 200 ns
  design target.
- The vcas loop keeps at least 58.0 degrees with every cell on (ff_hot_rc_high), against the
  45-degree design target at the crossings.
- The stretch rows are printed. The mask margin at 12 dBm stays positive but falls to 0.43 dB at
  ss_hot_rc_low. The EVM-limited output power is under the 8 dBm design target at ff_hot_rc_high
  (5.3 dBm) and ss_hot_rc_low (7.0 dBm), and 8.0 to 10.6 dBm at the other crossings.
- vcas droops by 75 mV at ss_cold_rc_typ and 67 mV at ss_cold_rc_low when every unit switches on,
  above the 50 mV design target, which has no row.
- Low mode attenuates at most crossings (-2.91 dB at ff_hot_low_vdd, -1.79 dB at ss_hot_rc_low);
  it has no row yet (``signoff/pending``, modes).

.. Everything below is generated by make crossings.

Results
-------

Every figure below is from the extraction of pa_core with every other block from its schematic (signoff labels such a mixed netlist the schematic), from the runs of ``make crossings`` on commit 8f85eb4 with uncommitted changes. Their decks and logs are under build/crossings/CROSSING/spec/BENCH/CROSSING.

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

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model --corner ss_cold_rc_typ --samples 0 -j 1 --out build/crossings/ss_cold_rc_typ

It exited with 0 after 20.3 min.

====================  ======================  ==========  =====================================================  =============
bench                 figure                  value       limit (row)                                            result
====================  ======================  ==========  =====================================================  =============
startup               iref_ua                 35.702
startup               iref_replica_ua         416.59
startup               iref_slow_ua            35.702
startup               iref_replica_slow_ua    416.59
startup               settle_ns               157.71      at most 300 (startup)                                  met
startup               vcas_settle_ns          3.5151
startup               vcas_v                  1.6401
startup               vcas_droop_mv           75.075
startup               vcas_recover_ns         150.09
loop                  vcas_one_v              1.6401
loop                  vcas_all_v              1.6401
loop                  vcas_none_v             1.6401
loop                  pm_one_deg              145.06
loop                  gm_one_db               34.794
loop                  unity_one_mhz           59.661
loop                  pm_all_deg              129.13
loop                  gm_all_db               37.431
loop                  unity_all_mhz           22.861
loop                  pm_none_deg             152.2
loop                  gm_none_db              33.135
loop                  unity_none_mhz          160.82
loop                  loop_pm_deg             129.13      at least 45 (vcas_loop)                                met
loop                  loop_gm_db              33.135
ac                    gain_high_db            16.924      at least 10 (gain_high)                                met
ac                    gain_med_db             9.6699
ac                    gain_low_db             0.15874
ac                    s11_db                  -28.979
ac                    imbalance_db            6.7555e-12
tone                  gain_ss_db              16.875
tone                  op1db_dbm               15.396      at least 13 (op1db_high)                               met
tone                  gain_comp_db            15.876
tone                  pae_op1db_pct           31.972      at least 15 (pae_op1db)                                met
tone                  psat_dbm                17.8
tone                  vds_min_op1db_v         0.2775
tone                  am_pm_deg               1.5174
tone                  am_pm_gate_deg          -0.9593
tone                  am_pm_mid_deg           -0.5701
tone                  am_pm_drain_deg         3.0467
stress                margin_v                0.2613      at least 0 (stress); at least 0 (stress_temperatures)  met
stress temp=-40       margin_v                0.2613      at least 0 (stress); at least 0 (stress_temperatures)  met
stress temp=85        margin_v                0.3222      at least 0 (stress); at least 0 (stress_temperatures)  met
stress_wake temp=-40  margin_v                0.2547      at least 0 (stress_sequence)                           met
stress_wake temp=85   margin_v                0.3143      at least 0 (stress_sequence)                           met
wake                  wake_ns                 649.8       at most 1000 (wakeup)                                  met
wake                  gain_high_db            16.904
wake                  gain_med_db             9.6687
wake                  gain_low_db             0.1697
wake                  mode_order_db           7.2352      at least 3 (function_typical); at least 3 (function)   met
wake                  step_peak_db            0.0009
wake                  en4_step_peak_v         0           at most 0.5 (mode_glitch)                              met
model                 gain_ss_db              16.895
model                 noise_dbm_hz            -153.45
model                 model_ip1db_dbm         -0.3653
model                 model_op1db_dbm         15.529
model                 model_gain_comp_db      15.895
model                 held_drive_dbm          -0.3653
model                 held_gain_db            15.897
model                 held_drift_db           0.0005
model                 gcomp_err_db            0.0029      at most 0.5 (model_gain)                               met
model                 held_phase_dev_deg      0.2993
model                 point_gain_dev_db       0.0125
model                 point_gain_dev_at_dbm   9
model                 point_phase_dev_deg     0.7684
model                 point_phase_dev_at_dbm  9
model                 transistor_op1db_dbm    15.361
model                 op1db_err_db            0.1684      at most 0.5 (model_op1db)                              met
model                 clean_mask_margin_db    36.559
model                 clean_evm_pct           0
model                 papr_db                 10.791
model                 evm_input_dbm           -13.664
model                 evm_above_sweep_pct     0
model                 evm_pct                 1.3026      at most 2.51 (evm)                                     met
model                 evm_limited_pout_dbm    8.8931      at least 8 (evm_limited_power)                         met (stretch)
model                 mask_margin_db          3.0297      at least 0 (mask)                                      met (stretch)
model                 acpr_dbc                -27.803
model                 mask_input_dbm          -3.8953
model                 mask_above_sweep_pct    0
====================  ======================  ==========  =====================================================  =============

ff_hot_low_vdd
~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model --corner ff_hot_low_vdd --samples 0 -j 1 --out build/crossings/ff_hot_low_vdd

It exited with 0 after 20.9 min.

====================  ======================  ==========  =====================================================  =============
bench                 figure                  value       limit (row)                                            result
====================  ======================  ==========  =====================================================  =============
startup               iref_ua                 30.204
startup               iref_replica_ua         413.85
startup               iref_slow_ua            30.204
startup               iref_replica_slow_ua    413.85
startup               settle_ns               160.93      at most 300 (startup)                                  met
startup               vcas_settle_ns          6.4058
startup               vcas_v                  1.505
startup               vcas_droop_mv           5.6516
startup               vcas_recover_ns         0
loop                  vcas_one_v              1.505
loop                  vcas_all_v              1.505
loop                  vcas_none_v             1.505
loop                  pm_one_deg              76.564
loop                  gm_one_db               30.117
loop                  unity_one_mhz           164.02
loop                  pm_all_deg              72.11
loop                  gm_all_db               35.405
loop                  unity_all_mhz           91.129
loop                  pm_none_deg             86.544
loop                  gm_none_db              25.297
loop                  unity_none_mhz          214.77
loop                  loop_pm_deg             72.11       at least 45 (vcas_loop)                                met
loop                  loop_gm_db              25.297
ac                    gain_high_db            13.71       at least 10 (gain_high)                                met
ac                    gain_med_db             6.5735
ac                    gain_low_db             -2.9129
ac                    s11_db                  -37.501
ac                    imbalance_db            1.0771e-12
tone                  gain_ss_db              13.716
tone                  op1db_dbm               15.084      at least 13 (op1db_high)                               met
tone                  gain_comp_db            12.716
tone                  pae_op1db_pct           28.504      at least 15 (pae_op1db)                                met
tone                  psat_dbm                16.713
tone                  vds_min_op1db_v         0.307
tone                  am_pm_deg               4.1347
tone                  am_pm_gate_deg          -0.455
tone                  am_pm_mid_deg           1.1278
tone                  am_pm_drain_deg         3.4618
stress                margin_v                0.4473      at least 0 (stress); at least 0 (stress_temperatures)  met
stress temp=-40       margin_v                0.401       at least 0 (stress); at least 0 (stress_temperatures)  met
stress temp=85        margin_v                0.4473      at least 0 (stress); at least 0 (stress_temperatures)  met
stress_wake temp=-40  margin_v                0.3954      at least 0 (stress_sequence)                           met
stress_wake temp=85   margin_v                0.4418      at least 0 (stress_sequence)                           met
wake                  wake_ns                 640         at most 1000 (wakeup)                                  met
wake                  gain_high_db            13.747
wake                  gain_med_db             6.644
wake                  gain_low_db             -2.8221
wake                  mode_order_db           7.103       at least 3 (function_typical); at least 3 (function)   met
wake                  step_peak_db            0.0013
wake                  en4_step_peak_v         0           at most 0.5 (mode_glitch)                              met
model                 gain_ss_db              13.753
model                 noise_dbm_hz            -154.18
model                 model_ip1db_dbm         2.4106
model                 model_op1db_dbm         15.164
model                 model_gain_comp_db      12.753
model                 held_drive_dbm          2.4106
model                 held_gain_db            12.75
model                 held_drift_db           0.001
model                 gcomp_err_db            0.0025      at most 0.5 (model_gain)                               met
model                 held_phase_dev_deg      0.2806
model                 point_gain_dev_db       0.0132
model                 point_gain_dev_at_dbm   9
model                 point_phase_dev_deg     0.3799
model                 point_phase_dev_at_dbm  5
model                 transistor_op1db_dbm    14.994
model                 op1db_err_db            0.1695      at most 0.5 (model_op1db)                              met
model                 clean_mask_margin_db    36.559
model                 clean_evm_pct           0
model                 papr_db                 10.791
model                 evm_input_dbm           -10.57
model                 evm_above_sweep_pct     0
model                 evm_pct                 1.5686      at most 2.51 (evm)                                     met
model                 evm_limited_pout_dbm    8.0728      at least 8 (evm_limited_power)                         met (stretch)
model                 mask_margin_db          0.8568      at least 0 (mask)                                      met (stretch)
model                 acpr_dbc                -25.505
model                 mask_input_dbm          -0.7238
model                 mask_above_sweep_pct    0
====================  ======================  ==========  =====================================================  =============

ss_cold_rc_low
~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low

It exited with 0 after 20.4 min.

====================  ======================  ==========  =====================================================  =============
bench                 figure                  value       limit (row)                                            result
====================  ======================  ==========  =====================================================  =============
startup               iref_ua                 42.287
startup               iref_replica_ua         416.58
startup               iref_slow_ua            42.287
startup               iref_replica_slow_ua    416.58
startup               settle_ns               155.3       at most 300 (startup)                                  met
startup               vcas_settle_ns          3.4614
startup               vcas_v                  1.6166
startup               vcas_droop_mv           66.685
startup               vcas_recover_ns         142.86
loop                  vcas_one_v              1.6166
loop                  vcas_all_v              1.6166
loop                  vcas_none_v             1.6166
loop                  pm_one_deg              140.68
loop                  gm_one_db               34.537
loop                  unity_one_mhz           60.828
loop                  pm_all_deg              124.78
loop                  gm_all_db               37.436
loop                  unity_all_mhz           26.074
loop                  pm_none_deg             150.99
loop                  gm_none_db              32.658
loop                  unity_none_mhz          113.25
loop                  loop_pm_deg             124.78      at least 45 (vcas_loop)                                met
loop                  loop_gm_db              32.658
ac                    gain_high_db            16.538      at least 10 (gain_high)                                met
ac                    gain_med_db             9.2638
ac                    gain_low_db             -0.26104
ac                    s11_db                  -32.752
ac                    imbalance_db            1.3376e-12
tone                  gain_ss_db              16.541
tone                  op1db_dbm               14.67       at least 13 (op1db_high)                               met
tone                  gain_comp_db            15.541
tone                  pae_op1db_pct           29.274      at least 15 (pae_op1db)                                met
tone                  psat_dbm                17.125
tone                  vds_min_op1db_v         0.2548
tone                  am_pm_deg               0.8445
tone                  am_pm_gate_deg          -0.801
tone                  am_pm_mid_deg           -0.7376
tone                  am_pm_drain_deg         2.3831
stress                margin_v                0.2976      at least 0 (stress); at least 0 (stress_temperatures)  met
stress temp=-40       margin_v                0.2976      at least 0 (stress); at least 0 (stress_temperatures)  met
stress temp=85        margin_v                0.3544      at least 0 (stress); at least 0 (stress_temperatures)  met
stress_wake temp=-40  margin_v                0.2922      at least 0 (stress_sequence)                           met
stress_wake temp=85   margin_v                0.3484      at least 0 (stress_sequence)                           met
wake                  wake_ns                 646.53      at most 1000 (wakeup)                                  met
wake                  gain_high_db            16.575
wake                  gain_med_db             9.322
wake                  gain_low_db             -0.1887
wake                  mode_order_db           7.2526      at least 3 (function_typical); at least 3 (function)   met
wake                  step_peak_db            0.0009
wake                  en4_step_peak_v         0           at most 0.5 (mode_glitch)                              met
model                 gain_ss_db              16.581
model                 noise_dbm_hz            -153.55
model                 model_ip1db_dbm         -0.7439
model                 model_op1db_dbm         14.837
model                 model_gain_comp_db      15.581
model                 held_drive_dbm          -0.7439
model                 held_gain_db            15.586
model                 held_drift_db           0.0008
model                 gcomp_err_db            0.005       at most 0.5 (model_gain)                               met
model                 held_phase_dev_deg      0.1437
model                 point_gain_dev_db       0.0161
model                 point_gain_dev_at_dbm   3
model                 point_phase_dev_deg     0.6181
model                 point_phase_dev_at_dbm  7
model                 transistor_op1db_dbm    14.77
model                 op1db_err_db            0.0671      at most 0.5 (model_op1db)                              met
model                 clean_mask_margin_db    36.559
model                 clean_evm_pct           0
model                 papr_db                 10.791
model                 evm_input_dbm           -13.348
model                 evm_above_sweep_pct     0
model                 evm_pct                 1.2858      at most 2.51 (evm)                                     met
model                 evm_limited_pout_dbm    8.021       at least 8 (evm_limited_power)                         met (stretch)
model                 mask_margin_db          0.9427      at least 0 (mask)                                      met (stretch)
model                 acpr_dbc                -25.65
model                 mask_input_dbm          -3.3639
model                 mask_above_sweep_pct    0
====================  ======================  ==========  =====================================================  =============

ff_hot_rc_high
~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model --corner ff_hot_rc_high --samples 0 -j 1 --out build/crossings/ff_hot_rc_high

It exited with 0 after 14.6 min.

====================  ======================  ==========  =====================================================  ================
bench                 figure                  value       limit (row)                                            result
====================  ======================  ==========  =====================================================  ================
startup               iref_ua                 21.999
startup               iref_replica_ua         417.59
startup               iref_slow_ua            21.999
startup               iref_replica_slow_ua    417.59
startup               settle_ns               165.55      at most 300 (startup)                                  met
startup               vcas_settle_ns          3.5831
startup               vcas_v                  1.5413
startup               vcas_droop_mv           9.0876
startup               vcas_recover_ns         0
loop                  vcas_one_v              1.5413
loop                  vcas_all_v              1.5413
loop                  vcas_none_v             1.5413
loop                  pm_one_deg              65.402
loop                  gm_one_db               32.955
loop                  unity_one_mhz           162.65
loop                  pm_all_deg              58.019
loop                  gm_all_db               40.029
loop                  unity_all_mhz           77.972
loop                  pm_none_deg             83.234
loop                  gm_none_db              24.194
loop                  unity_none_mhz          230.47
loop                  loop_pm_deg             58.019      at least 45 (vcas_loop)                                met
loop                  loop_gm_db              24.194
ac                    gain_high_db            14.541      at least 10 (gain_high)                                met
ac                    gain_med_db             7.3839
ac                    gain_low_db             -2.1009
ac                    s11_db                  -24.409
ac                    imbalance_db            3.3049e-12
tone                  gain_ss_db              14.497
tone                  op1db_dbm               17.966      at least 13 (op1db_high)                               met
tone                  gain_comp_db            13.497
tone                  pae_op1db_pct           34.523      at least 15 (pae_op1db)                                met
tone                  psat_dbm                19.092
tone                  vds_min_op1db_v         0.2906
tone                  am_pm_deg               7.3126
tone                  am_pm_gate_deg          -1.2182
tone                  am_pm_mid_deg           2.9763
tone                  am_pm_drain_deg         5.5545
stress                margin_v                0.388       at least 0 (stress); at least 0 (stress_temperatures)  met
stress temp=-40       margin_v                0.3378      at least 0 (stress); at least 0 (stress_temperatures)  met
stress temp=85        margin_v                0.388       at least 0 (stress); at least 0 (stress_temperatures)  met
stress_wake temp=-40  margin_v                0.33        at least 0 (stress_sequence)                           met
stress_wake temp=85   margin_v                0.3803      at least 0 (stress_sequence)                           met
wake                  wake_ns                 595.92      at most 1000 (wakeup)                                  met
wake                  gain_high_db            14.518
wake                  gain_med_db             7.3848
wake                  gain_low_db             -2.0863
wake                  mode_order_db           7.1332      at least 3 (function_typical); at least 3 (function)   met
wake                  step_peak_db            0.0012
wake                  en4_step_peak_v         0           at most 0.5 (mode_glitch)                              met
model                 gain_ss_db              14.505
model                 noise_dbm_hz            -153.91
model                 model_ip1db_dbm         4.5931
model                 model_op1db_dbm         18.098
model                 model_gain_comp_db      13.505
model                 held_drive_dbm          4.5931
model                 held_gain_db            13.494
model                 held_drift_db           0
model                 gcomp_err_db            0.011       at most 0.5 (model_gain)                               met
model                 held_phase_dev_deg      0.3169
model                 point_gain_dev_db       0.011
model                 point_gain_dev_at_dbm   9
model                 point_phase_dev_deg     0.5481
model                 point_phase_dev_at_dbm  11
model                 transistor_op1db_dbm    17.953
model                 op1db_err_db            0.1444      at most 0.5 (model_op1db)                              met
model                 clean_mask_margin_db    36.559
model                 clean_evm_pct           0
model                 papr_db                 10.791
model                 evm_input_dbm           -11.321
model                 evm_above_sweep_pct     0
model                 evm_pct                 1.8951      at most 2.51 (evm)                                     met
model                 evm_limited_pout_dbm    5.3081      at least 8 (evm_limited_power)                         missed (stretch)
model                 mask_margin_db          10.419      at least 0 (mask)                                      met (stretch)
model                 acpr_dbc                -33.904
model                 mask_input_dbm          -2.1486
model                 mask_above_sweep_pct    0
====================  ======================  ==========  =====================================================  ================

ss_hot_rc_low
~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model --corner ss_hot_rc_low --samples 0 -j 1 --out build/crossings/ss_hot_rc_low

It exited with 0 after 14.2 min.

====================  ======================  ==========  =====================================================  ================
bench                 figure                  value       limit (row)                                            result
====================  ======================  ==========  =====================================================  ================
startup               iref_ua                 35.403
startup               iref_replica_ua         388.54
startup               iref_slow_ua            35.403
startup               iref_replica_slow_ua    388.54
startup               settle_ns               150.29      at most 300 (startup)                                  met
startup               vcas_settle_ns          6.733
startup               vcas_v                  1.5827
startup               vcas_droop_mv           11.203
startup               vcas_recover_ns         0
loop                  vcas_one_v              1.5827
loop                  vcas_all_v              1.5827
loop                  vcas_none_v             1.5827
loop                  pm_one_deg              82.8
loop                  gm_one_db               27.884
loop                  unity_one_mhz           171.73
loop                  pm_all_deg              83.147
loop                  gm_all_db               31.843
loop                  unity_all_mhz           107.51
loop                  pm_none_deg             87.123
loop                  gm_none_db              24.915
loop                  unity_none_mhz          222.67
loop                  loop_pm_deg             82.8        at least 45 (vcas_loop)                                met
loop                  loop_gm_db              24.915
ac                    gain_high_db            14.855      at least 10 (gain_high)                                met
ac                    gain_med_db             7.688
ac                    gain_low_db             -1.7938
ac                    s11_db                  -39.398
ac                    imbalance_db            9.3881e-13
tone                  gain_ss_db              14.832
tone                  op1db_dbm               13.873      at least 13 (op1db_high)                               met
tone                  gain_comp_db            13.832
tone                  pae_op1db_pct           24.789      at least 15 (pae_op1db)                                met
tone                  psat_dbm                16.601
tone                  vds_min_op1db_v         0.3438
tone                  am_pm_deg               3.1877
tone                  am_pm_gate_deg          -0.4314
tone                  am_pm_mid_deg           0.8505
tone                  am_pm_drain_deg         2.7687
stress                margin_v                0.3544      at least 0 (stress); at least 0 (stress_temperatures)  met
stress temp=-40       margin_v                0.2976      at least 0 (stress); at least 0 (stress_temperatures)  met
stress temp=85        margin_v                0.3544      at least 0 (stress); at least 0 (stress_temperatures)  met
stress_wake temp=-40  margin_v                0.2922      at least 0 (stress_sequence)                           met
stress_wake temp=85   margin_v                0.3484      at least 0 (stress_sequence)                           met
wake                  wake_ns                 677.55      at most 1000 (wakeup)                                  met
wake                  gain_high_db            14.872
wake                  gain_med_db             7.7331
wake                  gain_low_db             -1.7296
wake                  mode_order_db           7.1389      at least 3 (function_typical); at least 3 (function)   met
wake                  step_peak_db            0.0012
wake                  en4_step_peak_v         0           at most 0.5 (mode_glitch)                              met
model                 gain_ss_db              14.87
model                 noise_dbm_hz            -153.04
model                 model_ip1db_dbm         -0.0526
model                 model_op1db_dbm         13.817
model                 model_gain_comp_db      13.87
model                 held_drive_dbm          -0.0526
model                 held_gain_db            13.868
model                 held_drift_db           0.0007
model                 gcomp_err_db            0.0017      at most 0.5 (model_gain)                               met
model                 held_phase_dev_deg      0.1643
model                 point_gain_dev_db       0.0158
model                 point_gain_dev_at_dbm   9
model                 point_phase_dev_deg     0.3977
model                 point_phase_dev_at_dbm  11
model                 transistor_op1db_dbm    13.585
model                 op1db_err_db            0.2323      at most 0.5 (model_op1db)                              met
model                 clean_mask_margin_db    36.559
model                 clean_evm_pct           0
model                 papr_db                 10.791
model                 evm_input_dbm           -11.599
model                 evm_above_sweep_pct     0
model                 evm_pct                 1.6878      at most 2.51 (evm)                                     met
model                 evm_limited_pout_dbm    7.0366      at least 8 (evm_limited_power)                         missed (stretch)
model                 mask_margin_db          0.4284      at least 0 (mask)                                      met (stretch)
model                 acpr_dbc                -25.171
model                 mask_input_dbm          -1.3281
model                 mask_above_sweep_pct    0
====================  ======================  ==========  =====================================================  ================

ff_cold_high_vdd
~~~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model --corner ff_cold_high_vdd --samples 0 -j 1 --out build/crossings/ff_cold_high_vdd

It exited with 0 after 13.9 min.

====================  ======================  ==========  =====================================================  =============
bench                 figure                  value       limit (row)                                            result
====================  ======================  ==========  =====================================================  =============
startup               iref_ua                 36.971
startup               iref_replica_ua         447.06
startup               iref_slow_ua            36.971
startup               iref_replica_slow_ua    447.06
startup               settle_ns               119.72      at most 300 (startup)                                  met
startup               vcas_settle_ns          3.8425
startup               vcas_v                  1.7688
startup               vcas_droop_mv           8.0524
startup               vcas_recover_ns         0
loop                  vcas_one_v              1.7688
loop                  vcas_all_v              1.7688
loop                  vcas_none_v             1.7688
loop                  pm_one_deg              64.646
loop                  gm_one_db               31.502
loop                  unity_one_mhz           320.13
loop                  pm_all_deg              61.084
loop                  gm_all_db               38.364
loop                  unity_all_mhz           156.68
loop                  pm_none_deg             80.343
loop                  gm_none_db              23.563
loop                  unity_none_mhz          473.16
loop                  loop_pm_deg             61.084      at least 45 (vcas_loop)                                met
loop                  loop_gm_db              23.563
ac                    gain_high_db            17.695      at least 10 (gain_high)                                met
ac                    gain_med_db             10.456
ac                    gain_low_db             0.94181
ac                    s11_db                  -27.516
ac                    imbalance_db            2.2648e-12
tone                  gain_ss_db              17.749
tone                  op1db_dbm               16.848      at least 13 (op1db_high)                               met
tone                  gain_comp_db            16.749
tone                  pae_op1db_pct           32.649      at least 15 (pae_op1db)                                met
tone                  psat_dbm                19.045
tone                  vds_min_op1db_v         0.4213
tone                  am_pm_deg               1.3221
tone                  am_pm_gate_deg          -0.6207
tone                  am_pm_mid_deg           -0.4556
tone                  am_pm_drain_deg         2.3984
stress                margin_v                0.4058      at least 0 (stress); at least 0 (stress_temperatures)  met
stress temp=-40       margin_v                0.4058      at least 0 (stress); at least 0 (stress_temperatures)  met
stress temp=85        margin_v                0.4505      at least 0 (stress); at least 0 (stress_temperatures)  met
stress_wake temp=-40  margin_v                0.3962      at least 0 (stress_sequence)                           met
stress_wake temp=85   margin_v                0.4402      at least 0 (stress_sequence)                           met
wake                  wake_ns                 579.59      at most 1000 (wakeup)                                  met
wake                  gain_high_db            17.771
wake                  gain_med_db             10.556
wake                  gain_low_db             1.0603
wake                  mode_order_db           7.2144      at least 3 (function_typical); at least 3 (function)   met
wake                  step_peak_db            0.0012
wake                  en4_step_peak_v         0           at most 0.5 (mode_glitch)                              met
model                 gain_ss_db              17.786
model                 noise_dbm_hz            -152.76
model                 model_ip1db_dbm         0.0236
model                 model_op1db_dbm         16.81
model                 model_gain_comp_db      16.786
model                 held_drive_dbm          0.0236
model                 held_gain_db            16.776
model                 held_drift_db           0.0002
model                 gcomp_err_db            0.0107      at most 0.5 (model_gain)                               met
model                 held_phase_dev_deg      0.1618
model                 point_gain_dev_db       0.0177
model                 point_gain_dev_at_dbm   5
model                 point_phase_dev_deg     0.5961
model                 point_phase_dev_at_dbm  7
model                 transistor_op1db_dbm    16.654
model                 op1db_err_db            0.1563      at most 0.5 (model_op1db)                              met
model                 clean_mask_margin_db    36.559
model                 clean_evm_pct           0
model                 papr_db                 10.791
model                 evm_input_dbm           -14.649
model                 evm_above_sweep_pct     0
model                 evm_pct                 0.8642      at most 2.51 (evm)                                     met
model                 evm_limited_pout_dbm    9.5181      at least 8 (evm_limited_power)                         met (stretch)
model                 mask_margin_db          3.7651      at least 0 (mask)                                      met (stretch)
model                 acpr_dbc                -28.501
model                 mask_input_dbm          -5.171
model                 mask_above_sweep_pct    0
====================  ======================  ==========  =====================================================  =============

tt_low_vdd
~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model --corner tt_low_vdd --samples 0 -j 1 --out build/crossings/tt_low_vdd

It exited with 0 after 15.2 min.

====================  ======================  ==========  =====================================================  =============
bench                 figure                  value       limit (row)                                            result
====================  ======================  ==========  =====================================================  =============
startup               iref_ua                 30.279
startup               iref_replica_ua         398.71
startup               iref_slow_ua            30.279
startup               iref_replica_slow_ua    398.71
startup               settle_ns               122.46      at most 300 (startup)                                  met
startup               vcas_settle_ns          4.74
startup               vcas_v                  1.6285
startup               vcas_droop_mv           19.204
startup               vcas_recover_ns         92.951
loop                  vcas_one_v              1.6285
loop                  vcas_all_v              1.6285
loop                  vcas_none_v             1.6285
loop                  pm_one_deg              85.478
loop                  gm_one_db               27.571
loop                  unity_one_mhz           213.47
loop                  pm_all_deg              88.9
loop                  gm_all_db               31.968
loop                  unity_all_mhz           121.32
loop                  pm_none_deg             87.474
loop                  gm_none_db              24.091
loop                  unity_none_mhz          300.73
loop                  loop_pm_deg             85.478      at least 45 (vcas_loop)                                met
loop                  loop_gm_db              24.091
ac                    gain_high_db            15.389      at least 10 (gain_high)                                met
ac                    gain_med_db             8.2172
ac                    gain_low_db             -1.253
ac                    s11_db                  -29.813
ac                    imbalance_db            6.3061e-12
tone                  gain_ss_db              15.347
tone                  op1db_dbm               16.055      at least 13 (op1db_high)                               met
tone                  gain_comp_db            14.347
tone                  pae_op1db_pct           32.799      at least 15 (pae_op1db)                                met
tone                  psat_dbm                17.699
tone                  vds_min_op1db_v         0.2518
tone                  am_pm_deg               4.1612
tone                  am_pm_gate_deg          -0.8636
tone                  am_pm_mid_deg           1.2644
tone                  am_pm_drain_deg         3.7603
stress                margin_v                0.342       at least 0 (stress); at least 0 (stress_temperatures)  met
stress temp=-40       margin_v                0.3053      at least 0 (stress); at least 0 (stress_temperatures)  met
stress temp=85        margin_v                0.3661      at least 0 (stress); at least 0 (stress_temperatures)  met
stress_wake temp=-40  margin_v                0.299       at least 0 (stress_sequence)                           met
stress_wake temp=85   margin_v                0.3588      at least 0 (stress_sequence)                           met
wake                  wake_ns                 651.43      at most 1000 (wakeup)                                  met
wake                  gain_high_db            15.38
wake                  gain_med_db             8.2351
wake                  gain_low_db             -1.2182
wake                  mode_order_db           7.145       at least 3 (function_typical); at least 3 (function)   met
wake                  step_peak_db            0.0013
wake                  en4_step_peak_v         0           at most 0.5 (mode_glitch)                              met
model                 gain_ss_db              15.365
model                 noise_dbm_hz            -153.72
model                 model_ip1db_dbm         1.7663
model                 model_op1db_dbm         16.131
model                 model_gain_comp_db      14.365
model                 held_drive_dbm          1.7663
model                 held_gain_db            14.359
model                 held_drift_db           0.0004
model                 gcomp_err_db            0.0052      at most 0.5 (model_gain)                               met
model                 held_phase_dev_deg      0.3964
model                 point_gain_dev_db       0.011
model                 point_gain_dev_at_dbm   3
model                 point_phase_dev_deg     0.4669
model                 point_phase_dev_at_dbm  11
model                 transistor_op1db_dbm    16.002
model                 op1db_err_db            0.1286      at most 0.5 (model_op1db)                              met
model                 clean_mask_margin_db    36.559
model                 clean_evm_pct           0
model                 papr_db                 10.791
model                 evm_input_dbm           -12.221
model                 evm_above_sweep_pct     0
model                 evm_pct                 1.3663      at most 2.51 (evm)                                     met
model                 evm_limited_pout_dbm    9.0396      at least 8 (evm_limited_power)                         met (stretch)
model                 mask_margin_db          2.9786      at least 0 (mask)                                      met (stretch)
model                 acpr_dbc                -27.651
model                 mask_input_dbm          -2.7116
model                 mask_above_sweep_pct    0
====================  ======================  ==========  =====================================================  =============

tt_high_vdd
~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup loop ac tone stress stress_wake wake model --corner tt_high_vdd --samples 0 -j 1 --out build/crossings/tt_high_vdd

It exited with 0 after 15.1 min.

====================  ======================  ==========  =====================================================  =============
bench                 figure                  value       limit (row)                                            result
====================  ======================  ==========  =====================================================  =============
startup               iref_ua                 30.479
startup               iref_replica_ua         401.93
startup               iref_slow_ua            30.479
startup               iref_replica_slow_ua    401.93
startup               settle_ns               144.76      at most 300 (startup)                                  met
startup               vcas_settle_ns          5.1304
startup               vcas_v                  1.7336
startup               vcas_droop_mv           7.0921
startup               vcas_recover_ns         0
loop                  vcas_one_v              1.7336
loop                  vcas_all_v              1.7336
loop                  vcas_none_v             1.7336
loop                  pm_one_deg              66.265
loop                  gm_one_db               30.78
loop                  unity_one_mhz           227.8
loop                  pm_all_deg              62.423
loop                  gm_all_db               37.404
loop                  unity_all_mhz           113.54
loop                  pm_none_deg             81.082
loop                  gm_none_db              23.409
loop                  unity_none_mhz          331.96
loop                  loop_pm_deg             62.423      at least 45 (vcas_loop)                                met
loop                  loop_gm_db              23.409
ac                    gain_high_db            15.622      at least 10 (gain_high)                                met
ac                    gain_med_db             8.4112
ac                    gain_low_db             -1.0767
ac                    s11_db                  -29.16
ac                    imbalance_db            2.3537e-13
tone                  gain_ss_db              15.61
tone                  op1db_dbm               17.894      at least 13 (op1db_high)                               met
tone                  gain_comp_db            14.61
tone                  pae_op1db_pct           34.982      at least 15 (pae_op1db)                                met
tone                  psat_dbm                19.171
tone                  vds_min_op1db_v         0.2249
tone                  am_pm_deg               4.8931
tone                  am_pm_gate_deg          -0.8763
tone                  am_pm_mid_deg           1.5869
tone                  am_pm_drain_deg         4.1824
stress                margin_v                0.3451      at least 0 (stress); at least 0 (stress_temperatures)  met
stress temp=-40       margin_v                0.3093      at least 0 (stress); at least 0 (stress_temperatures)  met
stress temp=85        margin_v                0.3678      at least 0 (stress); at least 0 (stress_temperatures)  met
stress_wake temp=-40  margin_v                0.3035      at least 0 (stress_sequence)                           met
stress_wake temp=85   margin_v                0.3606      at least 0 (stress_sequence)                           met
wake                  wake_ns                 599.18      at most 1000 (wakeup)                                  met
wake                  gain_high_db            15.636
wake                  gain_med_db             8.4473
wake                  gain_low_db             -1.0264
wake                  mode_order_db           7.1892      at least 3 (function_typical); at least 3 (function)   met
wake                  step_peak_db            0.001
wake                  en4_step_peak_v         0           at most 0.5 (mode_glitch)                              met
model                 gain_ss_db              15.631
model                 noise_dbm_hz            -153.55
model                 model_ip1db_dbm         3.3849
model                 model_op1db_dbm         18.015
model                 model_gain_comp_db      14.631
model                 held_drive_dbm          3.3849
model                 held_gain_db            14.622
model                 held_drift_db           0.0023
model                 gcomp_err_db            0.0082      at most 0.5 (model_gain)                               met
model                 held_phase_dev_deg      0.4794
model                 point_gain_dev_db       0.0094
model                 point_gain_dev_at_dbm   1
model                 point_phase_dev_deg     0.3195
model                 point_phase_dev_at_dbm  3
model                 transistor_op1db_dbm    17.955
model                 op1db_err_db            0.0605      at most 0.5 (model_op1db)                              met
model                 clean_mask_margin_db    36.559
model                 clean_evm_pct           0
model                 papr_db                 10.791
model                 evm_input_dbm           -12.497
model                 evm_above_sweep_pct     0
model                 evm_pct                 1.3792      at most 2.51 (evm)                                     met
model                 evm_limited_pout_dbm    10.634      at least 8 (evm_limited_power)                         met (stretch)
model                 mask_margin_db          8.0335      at least 0 (mask)                                      met (stretch)
model                 acpr_dbc                -32.096
model                 mask_input_dbm          -3.357
model                 mask_above_sweep_pct    0
====================  ======================  ==========  =====================================================  =============

Replica current against the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml startup --corner tt,ss_cold,ss_hot,ff_hot,ff_cold_high_vdd --at vdd=3.0,3.3,3.6 --samples 0 -j 1 --out build/crossings/supply

================  ========  ==========  ==========  =========================  =========
corner            3 V (uA)  3.3 V (uA)  3.6 V (uA)  largest change from 3.3 V  within 3%
================  ========  ==========  ==========  =========================  =========
tt                398.7     400.4       401.9       0.43%                      met
ss_cold           416.6     418.4       420.1       0.44%                      met
ss_hot            388.6     390.5       392.1       0.51%                      met
ff_hot            413.9     415.9       417.6       0.49%                      met
ff_cold_high_vdd  443.5     445.4       447.1       0.42%                      met
================  ========  ==========  ==========  =========================  =========

OP1dB over 30 mismatch samples at ff_hot_low_vdd
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command::

    signoff sim crossings/pa_crossings.toml tone --corner ff_hot_low_vdd --samples 30 -j 1 --out build/crossings/mismatch

======================  ===========
op1db_dbm               value (dBm)
======================  ===========
least                   14.91
mean                    15.07
sigma                   0.077
mean minus three sigma  14.84
======================  ===========
