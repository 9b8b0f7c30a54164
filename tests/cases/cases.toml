# Known answers for the project's own measurements in benches/measure.
# expect: figure = [value, tolerance]; fails = true: the deck must raise an ngspice
# error (a script must exit non-zero) and print none of its figures; miss: a known
# failing case, listed and kept. A script case runs script with args instead of a deck.

[[case]]
deck = "tones_known.sp"
expect = { a1_6m_mv = [100.0, 0.05], a2_6m_mv = [1.0, 0.002], ratio_6m_db = [40.0, 0.01], a2_600k_mv = [3.0, 0.003], ratio_600k_db = [30.458, 0.01] }

[[case]]
deck = "tones_swapped.sp"
expect = { ratio_swapped_db = [-40.0, 0.01] }

[[case]]
deck = "tones_missing.sp"
fails = true
figures = ["ratio_missing_db"]

[[case]]
deck = "tones_window.sp"
fails = true
figures = ["ratio_window_db"]

[[case]]
deck = "wake_known.sp"
expect = { amp_from5_db = [0.1234, 0.003], cm_from5_mv = [1.642, 0.01], amp_from1_db = [0.672, 0.006], cm_from1_mv = [12.131, 0.02] }

[[case]]
deck = "wake_late.sp"
expect = { amp_late20_db = [1.117, 0.005], cm_late20_mv = [5.0, 0.01], amp_late5_db = [1.117, 0.005], cm_late5_mv = [5.0, 0.01] }

[[case]]
deck = "wake_missing.sp"
fails = true
figures = ["amp_missing_db"]

[[case]]
deck = "wake_window.sp"
fails = true
figures = ["amp_window_db"]

[[case]]
deck = "phasor_known.sp"
expect = { amp_1m_mv = [100.0, 0.01], phase_1m_rad = [0.5, 0.001], amp_1m125_mv = [20.0, 0.01], phase_1m125_rad = [-1.5708, 0.001] }

[[case]]
deck = "phasor_window.sp"
fails = true
figures = ["amp_window_mv"]

[[case]]
deck = "phasor_missing.sp"
fails = true
figures = ["amp_missing_mv"]

[[case]]
deck = "loop_known.sp"
expect = { pm_known_deg = [52.126, 0.05], fc_known_mhz = [1.2302, 0.002] }

[[case]]
deck = "loop_tones.sp"
expect = { pm_tones_deg = [52.157, 0.1], fc_tones_mhz = [1.2281, 0.003] }

[[case]]
deck = "loop_worst_first.sp"
expect = { pm_first_deg = [30.9, 0.05], fc_first_mhz = [1.0715, 0.001] }

[[case]]
deck = "loop_worst_last.sp"
expect = { pm_last_deg = [27.9, 0.05], fc_last_mhz = [11.749, 0.01] }

[[case]]
deck = "loop_flat.sp"
fails = true
figures = ["pm_flat_deg"]

[[case]]
deck = "loop_missing.sp"
fails = true
figures = ["pm_missing_deg"]

# Kit-rule measurement on layouts that kit_rules_case.py draws: the latch-up
# distance (N+ in a well and p+ without a contact must not count) and the
# smallest space beside each class of wide line, with the shapes in both orders.
[[case]]
script = "kit_rules_case.py"
args = ["near_first"]
expect = { lu_max_um = [12.0, 0.05], m1_wide_lines = [1, 0], m1_wide_space_um = [0.25, 0.001], mx_wide_lines = [4, 0], mx_wide_space_um = [0.3, 0.001], wide10_wide_lines = [1, 0], wide10_wide_space_um = [0.7, 0.001], tm2_wide_lines = [1, 0], tm2_wide_space_um = [5.5, 0.001] }

[[case]]
script = "kit_rules_case.py"
args = ["far_first"]
expect = { lu_max_um = [12.0, 0.05], m1_wide_space_um = [0.25, 0.001], mx_wide_space_um = [0.3, 0.001], wide10_wide_space_um = [0.7, 0.001], tm2_wide_space_um = [5.5, 0.001] }

[[case]]
script = "kit_rules_case.py"
args = ["no_tie"]
fails = true
figures = ["lu_max_um"]

[[case]]
script = "kit_rules_case.py"
args = ["missing"]
fails = true
figures = ["lu_max_um"]

[[case]]
script = "kit_rules_case.py"
args = ["garbled"]
fails = true
figures = ["lu_max_um"]

# a netlist that does not define the GDS's top cell
[[case]]
script = "kit_rules_case.py"
args = ["other_netlist"]
fails = true
figures = ["lu_max_um"]

# Area estimate on the design that area_case.py writes: each drawn cell is
# counted from its schematic, not from the netlist's extracted copy. The bias
# block's two MOS take (9800 - 585.64 - 1953.64) / 6 um2 each beside its
# 201.64 um2 capacitor, and the inverter its 5.44 um2 of LEF.
[[case]]
script = "area_case.py"
args = ["known"]
expect = { integ_a2_um2 = [5000.0, 0.1], integ_b_um2 = [4800.0, 0.1], drawn_um2 = [9800.0, 0.1], estimated_um2 = [2627.3, 0.1], total_um2 = [12427.3, 0.1] }

# the same design with the GDS files named in the other order
[[case]]
script = "area_case.py"
args = ["reversed"]
expect = { integ_a2_um2 = [5000.0, 0.1], integ_b_um2 = [4800.0, 0.1], estimated_um2 = [2627.3, 0.1], total_um2 = [12427.3, 0.1] }

# one GDS named twice
[[case]]
script = "area_case.py"
args = ["same_twice"]
fails = true
figures = ["total_um2"]

[[case]]
script = "area_case.py"
args = ["missing_gds"]
fails = true
figures = ["total_um2"]

[[case]]
script = "area_case.py"
args = ["no_bias"]
fails = true
figures = ["total_um2"]

# Figures of the sequencer's flow from reports that flow_case.py writes: the
# worst slack and the derate with the worst first and last, and every missing,
# garbled or inconsistent report, which must fail.
[[case]]
script = "flow_case.py"
args = ["known"]
expect = { drc_violations = [2, 0], setup_slack_slow_ns = [3.25, 0.0001], hold_slack_slow_ns = [-0.05, 0.0001], setup_slack_fast_ns = [1.125, 0.0001], hold_slack_fast_ns = [0.3, 0.0001], derate_pct = [4.0, 0.001] }

[[case]]
script = "flow_case.py"
args = ["swapped"]
expect = { drc_violations = [2, 0], setup_slack_slow_ns = [1.125, 0.0001], hold_slack_slow_ns = [0.3, 0.0001], setup_slack_fast_ns = [3.25, 0.0001], hold_slack_fast_ns = [-0.05, 0.0001], derate_pct = [4.0, 0.001] }

[[case]]
script = "flow_case.py"
args = ["clean"]
expect = { drc_violations = [0, 0], setup_slack_slow_ns = [1.125, 0.0001], hold_slack_fast_ns = [0.3, 0.0001], derate_pct = [4.5, 0.001] }

[[case]]
script = "flow_case.py"
args = ["missing_timing"]
fails = true
figures = ["drc_violations", "setup_slack_slow_ns", "derate_pct"]

[[case]]
script = "flow_case.py"
args = ["missing_drc"]
fails = true
figures = ["drc_violations", "setup_slack_slow_ns", "derate_pct"]

[[case]]
script = "flow_case.py"
args = ["garbled_slack"]
fails = true
figures = ["drc_violations", "setup_slack_slow_ns", "derate_pct"]

[[case]]
script = "flow_case.py"
args = ["no_hold"]
fails = true
figures = ["drc_violations", "setup_slack_slow_ns", "derate_pct"]

[[case]]
script = "flow_case.py"
args = ["no_paths"]
fails = true
figures = ["drc_violations", "setup_slack_slow_ns", "derate_pct"]

[[case]]
script = "flow_case.py"
args = ["no_early"]
fails = true
figures = ["drc_violations", "setup_slack_slow_ns", "derate_pct"]

[[case]]
script = "flow_case.py"
args = ["count_differs"]
fails = true
figures = ["drc_violations", "setup_slack_slow_ns", "derate_pct"]

[[case]]
script = "flow_case.py"
args = ["no_box"]
fails = true
figures = ["drc_violations", "setup_slack_slow_ns", "derate_pct"]

[[case]]
script = "flow_case.py"
args = ["no_count"]
fails = true
figures = ["drc_violations", "setup_slack_slow_ns", "derate_pct"]

# Model bench figures (benches/measure/model_fit.py) from data that model_fit_case.py
# makes: a cubic cell current, first-order start-ups, a Butterworth response, HD3 rising
# 40 dB a decade, and the model testbench on an ideal Butterworth model of 1 MHz.
[[case]]
script = "model_fit_case.py"
args = ["fit_known"]
expect = { fit_gm_us = [15.0, 0.01], fit_a3 = [0.6, 0.001] }

[[case]]
script = "model_fit_case.py"
args = ["fit_inverted"]
expect = { inv_gm_us = [-12.0, 0.01], inv_a3 = [-0.4, 0.001] }

[[case]]
script = "model_fit_case.py"
args = ["fit_few"]
fails = true
figures = ["few_a3"]

[[case]]
script = "model_fit_case.py"
args = ["bias_known"]
expect = { bias_tau_us = [0.124267, 0.0001] }

[[case]]
script = "model_fit_case.py"
args = ["bias_fraction"]
fails = true
figures = ["bad_tau_us"]

[[case]]
script = "model_fit_case.py"
args = ["cm_known"]
expect = { cm_tau_us = [0.15, 0.0005] }

[[case]]
script = "model_fit_case.py"
args = ["step_order"]
expect = { step_low_first_mv = [-9.0, 0.001], step_high_first_mv = [9.0, 0.001] }

[[case]]
script = "model_fit_case.py"
args = ["f3db_known"]
expect = { f3db_mhz = [0.99941, 0.001], f3db_reversed_mhz = [0.99941, 0.001] }

[[case]]
script = "model_fit_case.py"
args = ["f3db_flat"]
fails = true
figures = ["flat_mhz"]

[[case]]
script = "model_fit_case.py"
args = ["error_order"]
expect = { err_high_pct = [10.0, 0.001], err_low_pct = [9.0909, 0.001] }

[[case]]
script = "model_fit_case.py"
args = ["swing_known"]
expect = { swing_v = [0.4217, 0.0005], swing_reversed_v = [0.4217, 0.0005] }

[[case]]
script = "model_fit_case.py"
args = ["swing_never"]
fails = true
figures = ["never_v"]

[[case]]
script = "model_fit_case.py"
args = ["wire_known"]
expect = { wire_mid_ff = [15.0, 0.001], wire_mid_n_ff = [15.0, 0.001], wire_out_ff = [20.0, 0.001] }

[[case]]
script = "model_fit_case.py"
args = ["wire_missing"]
fails = true
figures = ["wire_none_ff"]

[[case]]
script = "model_fit_case.py"
args = ["wire_garbled"]
fails = true
figures = ["wire_bad_ff"]

# 0.2828 Vpp is 100 mV rms, 80 dB above 10 uV
[[case]]
script = "model_fit_case.py"
args = ["dr_known"]
expect = { dr_db = [80.0, 0.001] }

[[case]]
script = "model_fit_case.py"
args = ["dr_no_noise"]
fails = true
figures = ["dr_zero_db"]

[[case]]
script = "model_fit_case.py"
args = ["figures_missing"]
fails = true
figures = ["missing_gm"]

[[case]]
script = "model_fit_case.py"
args = ["figures_garbled"]
fails = true
figures = ["garbled_gm"]

[[case]]
script = "model_fit_case.py"
args = ["columns_garbled"]
fails = true
figures = ["columns_rows"]

[[case]]
script = "model_fit_case.py"
args = ["tb_ideal"]
expect = { tb_dc_gain = [1.0, 0.001], tb_gain_1m5 = [0.19377, 0.0005], tb_f3db_mhz = [0.99941, 0.001] }

[[case]]
script = "model_fit_case.py"
args = ["tb_hd3_linear"]
expect = { tb_fund_gain = [1.0, 0.001], tb_hd3_below_120 = [1, 0] }

[[case]]
script = "model_fit_case.py"
args = ["tb_garbled"]
fails = true
figures = ["tb_garbled_gain"]

[[case]]
script = "model_fit_case.py"
args = ["tb_unknown"]
fails = true
figures = ["tb_unknown_gain"]

[[case]]
script = "model_fit_case.py"
args = ["tb_missing"]
fails = true
figures = ["tb_missing_gain"]

# Gate-netlist converter of the synthesized sequencer, on a small netlist
# written in the form that Yosys writes
[[case]]
script = "gates_case.py"
args = ["known"]
expect = { gates_lines_differ = [0, 0], gates_instances = [4, 0], gates_q_hi_port = [3, 0] }

[[case]]
script = "gates_case.py"
args = ["dummy_load"]
expect = { gates_lines_differ = [2, 0], gates_instances = [5, 0] }

[[case]]
script = "gates_case.py"
args = ["fill"]
expect = { gates_lines_differ = [0, 0], gates_instances = [4, 0] }

[[case]]
script = "gates_case.py"
args = ["ports"]
expect = { gates_lines_differ = [1, 0], gates_instances = [4, 0], gates_q_hi_port = [0, 0] }

[[case]]
script = "gates_case.py"
args = ["ports_short"]
fails = true
figures = ["gates_lines_differ"]

[[case]]
script = "gates_case.py"
args = ["missing"]
fails = true
figures = ["gates_lines_differ"]

[[case]]
script = "gates_case.py"
args = ["garbled"]
fails = true
figures = ["gates_lines_differ"]

[[case]]
script = "gates_case.py"
args = ["missing_pin"]
fails = true
figures = ["gates_lines_differ"]

[[case]]
script = "gates_case.py"
args = ["unlisted"]
fails = true
figures = ["gates_lines_differ"]

# Wire loads of the routed sequencer from its extraction: six nets of known total,
# the same file in fF, and a missing net, a garbled value, a total that disagrees
# with its pieces and a net that the netlist lacks, which must fail.
[[case]]
script = "spef_case.py"
args = ["known"]
expect = { spef_caps = [6, 0], spef_total_ff = [13.6, 0.001], spef_c_clk_ff = [4.2, 0.001], spef_c_q_ff = [1.5, 0.001], spef_c_state_0_ff = [2.7, 0.001], spef_c_n0_ff = [1.9, 0.001] }

[[case]]
script = "spef_case.py"
args = ["femto"]
expect = { spef_caps = [6, 0], spef_total_ff = [13.6, 0.001], spef_c_clk_ff = [4.2, 0.001], spef_c_state_0_ff = [2.7, 0.001] }

[[case]]
script = "spef_case.py"
args = ["missing"]
fails = true
figures = ["spef_caps", "spef_total_ff"]

[[case]]
script = "spef_case.py"
args = ["garbled"]
fails = true
figures = ["spef_caps", "spef_total_ff"]

[[case]]
script = "spef_case.py"
args = ["total"]
fails = true
figures = ["spef_caps", "spef_total_ff"]

[[case]]
script = "spef_case.py"
args = ["extra"]
fails = true
figures = ["spef_caps", "spef_total_ff"]

# The sequencer's power from OpenSTA's report: a known report, and a report with
# pins not annotated from the VCD, no Total line, a garbled value, a run that
# stopped early and parts that do not add up, which must fail.
[[case]]
script = "sta_power_case.py"
args = ["known"]
expect = { sta_total_uw = [32.3141, 0.0001], sta_internal_uw = [27.4857, 0.0001], sta_switching_uw = [4.77668, 0.00001] }

[[case]]
script = "sta_power_case.py"
args = ["unannotated"]
fails = true
figures = ["sta_total_uw"]

[[case]]
script = "sta_power_case.py"
args = ["missing"]
fails = true
figures = ["sta_total_uw"]

[[case]]
script = "sta_power_case.py"
args = ["garbled"]
fails = true
figures = ["sta_total_uw"]

[[case]]
script = "sta_power_case.py"
args = ["stopped"]
fails = true
figures = ["sta_total_uw"]

[[case]]
script = "sta_power_case.py"
args = ["parts"]
fails = true
figures = ["sta_total_uw"]

# Shorted dummies dropped from an extracted netlist: the two with every terminal
# on one net go, the dummy with its own gate net, the continued card and the
# capacitor stay.
[[case]]
script = "drop_shorted_case.py"
args = ["known"]
expect = { mos = [4, 0], dropped = [2, 0], kept_x2 = [1, 0], kept_x3_width = [1, 0], kept_c0 = [1, 0] }

[[case]]
script = "drop_shorted_case.py"
args = ["missing"]
fails = true
figures = ["dropped"]

[[case]]
script = "drop_shorted_case.py"
args = ["garbled"]
fails = true
figures = ["dropped"]

[[case]]
script = "drop_shorted_case.py"
args = ["no_subckt"]
fails = true
figures = ["dropped"]
