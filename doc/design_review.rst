Design review
=============

Faults found by reading the plan and the specification, each with its failing case, the fix and the run that now covers it. Rows marked pending are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - Power-on with en high. en is the sequencer's only reset, so its flip-flops can start with qfg_rst low and ready high, or release while vqb is still far from its final value.
     - Serious
     - The bias raises bias_ok once the tails carry 75 to 80% of their current and the supply has stopped rising (a supply-ramp detector, added when the startup bench showed the tails at 80% on a 0.6 V supply and the nodes released 160 mV off). The sequencer's asynchronous reset is !(en & bias_ok) and it counts from bias_ok.
     - startup bench at every corner: startup, startup_qfg (every QFG node within 10 mV of vqb at 20 us) and startup_ready rows. The Icarus reset test is not built yet (pending).
   * - 2
     - Gate tunnelling, not vqb, sets a released QFG node's DC, so the QFG shift drifts and an .op with the switches open starts from a leaked point.
     - Serious
     - M2 is 4u/0.5u (2 um2), C_T is 0.62 pF, the sequencer refreshes every node for one clock in 1024, and every .op-based bench runs with qfg_rst high. The CMFB loop's released state comes from a transient.
     - gm_cell bench prints M2's gate current and the drift (0.04 mV/us at fast_hot); cmfb bench, whose released state comes from a transient with tone injection (cmfb_pm row); qfg bench (qfg_hold row). The 2 ms hold transient is not built yet (pending).
   * - 3
     - Input pairs in triode at fast_hot, because the input device's VDS equals its VGS and the signal takes about 0.1 V of it.
     - Serious
     - Input devices in moderate inversion with vcm from a replica of one pair side and its tail, and the input common-mode range narrowed to vcm +/- 30 mV.
     - gm_cell bench margins with the drains in anti-phase at full swing (pair_saturation row at vicm 0 and +30 mV: -3 and -28 mV at fast_hot, pending after two attempts); hd3 rows; dc_gain_input_cm row.
   * - 4
     - The noise sizing rule (tail and load gm at most 2 Gm) needed 0.3 to 0.38 V of saturation voltage, which the headroom cannot give.
     - Serious
     - Rule dropped. Tails 16u/2u (VDSsat 0.125 V at tt), M1 8u/2u (0.19 V), M2 4u/0.5u (0.16 V), with vqb set so that M1 and M2 keep 33 mV or more at every corner at full swing.
     - gm_cell bench prints the noise factor and every margin; noise row at tt.
   * - 5
     - A running clock in power-down draws about 0.5 uA per flip-flop, which a pd bench with the sequencer only in Icarus cannot see.
     - Serious
     - Kit clock gate (sg13g2_lgcp_1) on en & bias_ok inside the sequencer.
     - pd bench. It does not yet hold the synthesized sequencer, so the pd rows stay pending for that reason.
   * - 6
     - Gm without the body effect put the cutoff 5 to 8% low.
     - Minor
     - Degeneration centred on the Gm that the gm_cell bench measures (15.6 uS at tt).
     - gm_cell bench Gm at every corner; f3db row.
   * - 7
     - The integrator gain line did not add up (13 MOhm per node is 52 dB, not 40 dB).
     - Minor
     - Targets are 40 dB at tt and 30 dB at every corner. The first cut reaches 36.0 dB at tt and 33.8 dB at fast_hot.
     - integrator_gain row from the gm_cell bench.
   * - 8
     - The trim moves only the 2/gm part of 1/Gm, so it is a fine trim.
     - Minor
     - The datasheet will call it a +/-3% trim.
     - Trim sweep make target, not built yet (pending).
   * - 9
     - clk and ready were missing from the IP's ports.
     - Minor
     - The IP is essgmf with essgmf_seq beside it. Both pins are in the README's pin table.
     - None needed.
   * - 10
     - Every row can pass while the sequencer never releases the QFG gates or asserts ready, or asserts ready before the output has settled, because the wake rows only look from 5 us on.
     - Serious
     - The wake and function benches measure the fall of qfg_rst and the rise of ready, and the run fails if either never comes. Project rows hold both within 5 us and the output inside its wake limits from the moment ready rises.
     - wake_release, wake_ready, wake_amplitude_at_ready, wake_cm_at_ready and function_ready rows at every corner.
   * - 11
     - If the clock stops after ready, the QFG nodes drift (the plan estimated 0.1 mV/us at fast_hot; the gm_cell bench gives 0.04 mV/us) while ready stays high.
     - Serious
     - The pin table states that clk must run whenever en is high. The no-clock mode is limited to a clock that has been absent since enable.
     - README pin table. The hold transient with the refresh off (pending) will show the drift.
