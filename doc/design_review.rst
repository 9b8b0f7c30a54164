Design review
=============

Faults found by reading the plan, the specification and the first benches (rows 1 to 11), by a review of the first transistor cut that read its netlists and ran its own decks (rows 12 to 16), by the corner, crossing and layout runs since (rows 17 to 21), by the model, the sequencer's benches, the synthesized sequencer and the crossing fix (rows 22 to 29), by a review of the drawn, modelled and sequenced filter that read the netlists, the layout script and the extraction and ran its own decks (rows 30 to 34), and by the drawing of every integrator (rows 35 to 38), each with its failing case, the fix and the run that now covers it. Rows marked pending are listed in ``signoff/pending``.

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
     - startup bench at every corner: startup, startup_qfg (every QFG node within 10 mV of vqb at 20 us) and startup_ready rows; seq_reset (Icarus, from power-on with en high and from en toggling, unknown = 0) and seq_tb rows.
   * - 2
     - Gate tunnelling, not vqb, sets a released QFG node's DC, so the QFG shift drifts and an .op with the switches open starts from a leaked point.
     - Serious
     - M2 is 11u/0.18u (2 um2 of gate) and C_T is 0.62 pF at tt (gm_cell bench). After the release the sequencer ties every node to vqb for 16 clocks in each refresh period, which starts at 24 clocks, doubles after every 32 refreshes and stays at 1024 from 3.02 ms on. Every .op-based bench runs with qfg_rst high, and the CMFB loop's released state comes from a transient.
     - gm_cell bench prints M2's gate current and the drift (0.013 mV/us at tt, 0.034 mV/us at fast_hot and 0.052 mV/us at fast_hot with 1.14 V, schematic); cmfb bench, whose released state comes from a transient with tone injection (cmfb_pm row); qfg bench (qfg_hold row). ``make hold`` runs the 2 ms hold at fast_hot and slow_cold with the refresh off and on (recorded in the design notes).
   * - 3
     - Input pairs in triode at fast_hot, because the input device's VDS equals its VGS and the signal takes about 0.1 V of it.
     - Serious
     - Input devices in moderate inversion with vcm from a replica of one pair side and its tail, and the input common-mode range narrowed to vcm +/- 30 mV.
     - gm_cell bench margins with the drains in anti-phase at full swing (pair_saturation row over vicm -30, 0, +30 mV and trim 000, 100, 111: -25.4 mV at fast_hot, trim 000, vicm +30 mV, out of reach after three recorded attempts and still listed); hd3_pair_worst and dc_gain_pair_worst rows at that point (-44.0 dBc and -0.39 dB); hd3 rows; dc_gain_input_cm row.
   * - 4
     - The noise sizing rule (tail and load gm at most 2 Gm) needed 0.3 to 0.38 V of saturation voltage, which the headroom cannot give.
     - Serious
     - Rule dropped. Tails 16u/2u with two fingers, M1 16u/2.5u with two fingers and M2 11u/0.18u, with vqb set so that M1 and M2 keep their margins at every corner at full swing. M1's noise dominated (248 uV against the 200 uV stretch with a noise factor of 8.8), so the degeneration was halved (Gm 19.8 uS) with every node's capacitance 1.27 times larger, the third of three recorded attempts: 188.2 uV at tt, extracted.
     - gm_cell bench prints the noise factor and every margin; noise and noise_200uv rows at tt.
   * - 5
     - A running clock in power-down draws about 0.5 uA per flip-flop, which a pd bench with the sequencer only in Icarus cannot see.
     - Serious
     - Kit clock gate (sg13g2_lgcp_1) on en & bias_ok inside the sequencer.
     - pd bench, which holds the synthesized sequencer in the kit's transistor cells with its clock running (pd_current row at every corner, 0.64 uA at fast_hot).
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
     - The pin table first stated that clk must run whenever en is high, which does not protect a user whose system gates the clock. A clock-activity detector now ties the gates and lowers ready while the clock is absent (row 31).
     - clock_stop rows at every corner (row 31). ``make hold`` with the refresh off shows the drift (recorded in the design notes).
   * - 12
     - A slow or RC-shaped power-on with en tied to vdd. A 50 us ramp released the QFG nodes at 0.63 V and left them 146 to 152 mV off vqb with ready high, and an RC rise (tau 5 us) left them 37 mV off. The ramp detector cannot see the tail of an RC rise or a slow ramp.
     - Serious
     - The vqb replica's sink is cascoded, so vqb follows the supply as the nodes do (a 50 mV supply step had left the nodes 8 mV off). The ramp detector is three times as sensitive (bias_ok low above about 25 mV/us). After each release the sequencer ties the nodes for 16 clocks in every 24 and doubles the period after every 32 refreshes up to 1024, so a ramp too slow for the detector moves the nodes only briefly between refreshes.
     - startup_slow_qfg and startup_slow_cm rows (50 us ramp and RC rise) and startup_slow_long_qfg (100 us ramp) at every corner; startup rows; ``make ramps`` (300 us and 1 ms ramps, recorded).
   * - 13
     - A refresh restored only about half of a node's error, because all eight nodes were tied to 1 pF of vqb for one clock. The error ratcheted towards 5 mV at fast_hot.
     - Serious
     - Each refresh ties the nodes for N_TIE = 16 clocks.
     - refresh_restore row (integ_a2 with six more nodes on vqb, started 100 and 200 mV off, every corner); ``make hold`` and ``make refresh-periods`` at fast_hot (recorded).
   * - 14
     - The margin rows ran at one input common mode and one trim code. Over vicm +/- 30 mV and trim 000 to 111 the tail was 35 mV short at fast_hot, M2 3 mV short at slow_cold and M1 3 mV short at fast_hot with 1.14 V.
     - Serious
     - The vcm replica runs at a quarter of the pair's W/L over 10 kOhm, so the tails' headroom grows with temperature. The vqb replica's sink follows the trim code only in part, so the QFG shift no longer grows with the code. The input pair's upper device stays short at fast_hot after three recorded attempts.
     - Every margin row over vicm -30, 0, +30 mV and trim 000, 100, 111; load_m1_saturation_low_supply (fast_hot at 1.14 V); cmfb_pm_trim (trim 000 and 111). pair_saturation is pending.
   * - 15
     - The CMFB holds every output common mode about 11 mV above vcm at fast_hot, and 4.5 to 16.4 mV with mismatch.
     - Minor
     - None. The error stays inside the +/- 30 mV input range over which the next integrator's margins are run.
     - integrator_cm_mismatch row (10 seeds, every corner); ``make mismatch100`` (recorded in doc/mismatch.md).
   * - 16
     - The power row leaves out the sequencer's 16 MHz clock power.
     - Minor
     - The sequencer is synthesized onto the kit's cells (make gates) and its transistor netlist is in the pd bench with the clock running. The power row now holds the routed sequencer's power from OpenSTA (row 34), because ngspice stops with "timestep too small" in the kit flip-flops once they toggle.
     - pd_current row at every corner; power row at tt (row 34).
   * - 17
     - A power-on ramp slower than the detector (100 us) raises bias_ok and ready with the supply near 0.7 V. The QFG nodes stay within 4 mV of vqb, but the output common mode is up to 74 mV off vcm at fast_hot until the supply is up, with ready high.
     - Serious
     - bias_ok is held low until 3/7 of vdd, from a divider of matched rhigh segments, exceeds the VGS of an nMOS near its zero-temperature-coefficient current: 0.90 V at fast_hot, 0.96 V at tt, 1.03 V at slow_cold. The release on a 100 us ramp now comes at 0.92 to 1.05 V.
     - startup_slow_long_qfg and startup_slow_long_cm rows at every corner (10.9 mV worst, fast_hot); bias_ok_supply_level row; ``make ramps`` at 300 us and 1 ms at every corner (10.7 mV worst, fast_hot), recorded in the design notes.
   * - 18
     - At slow MOS, fast passives, 85 C and 1.14 V the tail, M1 and M2 have 12 mV of margin between them, and M2 is 46 mV short.
     - Serious
     - The loads' saturation voltages were lowered at the same M2 gate area: M1 from 8u/2u to 16u/2u and M2 from 4u/0.5u to 11u/0.18u, with the CMFB diodes and the vqb replica to match (the third of three recorded attempts). M2 kept 14.1 mV and M1 20.0 mV there over every trim code and input common mode, and with the noise change's longer M1 and re-centred shift 9.1 and 13.3 mV. The cost is 11 uV more output noise and 0.18 uA more power-down current at fast_hot. The drawn integ_a2 was redrawn with the new devices, and M2's short gate runs on Metal1 past the channel to keep the Metal2 and via rules.
     - load_m1_saturation and load_m2_saturation rows in the crossings configuration (``make crossings``, outside CI); load_m1_saturation_low_supply row (fast MOS, hot, 1.14 V) in CI; integ_a2 sign-off (DRC, LVS).
   * - 19
     - Drawing integ_a2: the kit's Magic MIM generator draws no side over 30 um, Magic writes rppd without its EXTBlock layer, outp and outn on neighbouring tracks coupled 42.9 fF, and the extraction named the QFG nodes after Magic's coordinates, so the benches could not probe them.
     - Minor
     - Each 39.3 um capacitor is two units of the same capacitance, the layout build adds EXTBlock, other nets run between outp and outn (9.1 fF), and the QFG nets are labelled in the layout.
     - integ_a2 sign-off (DRC, LVS, extraction, integ_a2_unity_gain row); the f3db row and every bench that probes a QFG node run on the extracted integ_a2.
   * - 20
     - The co-simulated sequencer holds its outputs at 0 in the starting operating point, so the benches started with the QFG switches open and the bias off, which never occurs in silicon. The wake bench found no operating point at slow MOS, fast passives and -40 C.
     - Minor
     - qfg_rst crosses the co-simulation inverted and is inverted back in the bridge, so the operating point starts from the reset state.
     - Wake bench in the crossings run; every bench that includes the sequencer.
   * - 21
     - The cascode on the vqb replica's sink raised the power-down current at fast_hot from 0.40 to 0.654 uA.
     - Minor
     - A switch at the foot of the sink opens in power-down.
     - pd_current row (0.416 uA at fast_hot).
   * - 22
     - A sequencer powered up in Icarus with en high and bias_ok already low, with no event on either at time zero, never cleared its synchroniser, so qfg_rst and ready stayed unknown (1341 unknown samples in the reset test).
     - Minor
     - The gate enable is computed in an always_comb block, which runs once at time zero. The synthesized flip-flops clear on the level, so the netlist was never affected.
     - seq_reset row (unknown = 0, three outputs read).
   * - 23
     - A falling supply did not take bias_ok away. With the filter running, bias_ok stayed high down to 0.49 V at tt (0.39 V at fast_hot), while the output common mode was 160 mV low at 0.65 V, so ready survived a brown-out.
     - Serious
     - The supply level of row 17 also drops bias_ok on a falling supply, which resets the sequencer, ties the QFG gates and lowers ready.
     - bias_ok_supply_level row at every corner (the model bench's wake deck, 0.893 to 1.024 V).
   * - 24
     - With the synthesized sequencer counted, the power-down current at fast_hot is 1.576 uA against 1 uA: 0.83 uA is leakage of the sequencer's 106 kit cells and 0.32 uA its clock gate toggling.
     - Serious
     - The sequencer runs from its own supply behind a header pMOS (8u/0.13u) with a soft start and 2 pF of decoupling (seq_supply), opened whenever en is low: 0.460 uA at fast_hot in the pd bench, 0.034 uA of it through the switch, the sequencer and the ready gate.
     - pd_current row at every corner, with the synthesized sequencer and its clock running.
   * - 25
     - The model bench first carried its own copies of the wire loads, so an edit of a wire load would have moved the transistors and not the model.
     - Minor
     - The bench reads the wire loads from the biquad and core cells.
     - model_f3db row at every corner; the model bench's own tests.
   * - 26
     - The trim moves the -3 dB frequency by -6.8 to +4.4% of code 100 at tt, wider than the +/- 3% of the plan's budget.
     - Minor
     - None needed. The specification sets no limit on the trim's reach, and the datasheet gives the measured reach at every corner.
     - ``make trim-sweep`` (model and extracted, every code and corner), recorded in doc/model.md.
   * - 27
     - The plan's table of modes has bias_ok at 0.6 us and ready 48 counts after the synchroniser. The circuit raises bias_ok about 0.2 us after enable at tt (model bench) and the RTL raises ready 22 counts after it.
     - Minor
     - The project's own documents (doc/sequencer.md and the datasheet) give the RTL's counts and the measured times.
     - wake_release and wake_ready rows; seq_tb.
   * - 28
     - An unpowered or powering-up sequencer drives the IP's pins. With the switch alone qfg_rst fell to 0 V in power-down and opened the QFG switches, and while the switched supply came up the sequencer's own ready rose to 0.55 V at tt before its reset took hold.
     - Serious
     - essgmf ties rst and rstb whenever en and bias_ok are not both high (kit nand2, or2 and nor2 on the always-on supply), and ready is the AND of the sequencer's ready, en and bias_ok on the always-on supply.
     - pd_gates_tied and pd_ready_low rows at every corner (power-down). The power-up was seen only in trial runs at tt and fast_hot (design notes), since ngspice stops in the kit flip-flops once they toggle.
   * - 29
     - M2 at 0.18 um drawn with its gate contact beside the channel broke the Metal2 and via rules of the drawn integ_a2.
     - Minor
     - M2's gate runs on Metal1 past the channel before its via.
     - integ_a2 sign-off (DRC, LVS).
   * - 30
     - With the input quiet, the drawn integ_a2 put a line on the differential output at the refresh frequency: 32.9 uV at 666.7 kHz and 19.4 uV at 1.333 MHz at tt (34.6 and 26.0 uV at fast_hot), in the passband of a low-IF receiver. The extraction coupled outn to rst (0.438 fF) and to rstb (0.120 fF), and outp to neither, and the outputs' wiring was unbalanced (81.7 against 74.5 fF, and 3.28 fF from outp to xgb_sn with no mirror).
     - Serious
     - The output tracks and spines of integ_a2 are mirror images about a supply, a vss track shields rst and rstb from both outputs, and each output spine has vss on both sides. outn to rst is now 0.0015 fF, outn to rstb and outp to xgb_sn under 0.01 fF, and the outputs carry 84.5 and 83.8 fF.
     - refresh_line row (at most 5 uV for each of the first four harmonics, whole filter with the four integrators extracted, every corner: 0.31 uV worst); refresh_line_mismatch (10 seeds at tt, reported); each integrator's sign-off.
   * - 31
     - The settled sequencer releases the QFG gates 1008 clocks in 1024, so a clock gated off by the system almost always stops with them released. The nodes then drift, and where tunnelling leaves them the filter has -23.8 dB of DC gain and a 0.586 MHz cutoff at tt, with ready high.
     - Serious
     - A clock-activity detector (clock_detect) on the always-on supply. Two 0.4 pF timers, each charged by about 0.29 uA and emptied by one phase of the clock, flag a clock stopped low or high within about 0.9 us. The flag ties every QFG gate through the IP's qfg_rst, holds the sequencer in reset through its bias_ok input, which lowers ready, and the sequencer wakes again by its normal sequence when the clock returns. The detector is off in power-down.
     - clock_stop rows at every corner, clock stopped low and high with the gates released: gates tied and ready low within 2 us, QFG nodes within 10 mV and the output within the wake limits from 2 to 40 us after the stop, ready again within 5 us of the clock's return, no flag while the clock runs; pd_current and power rows with the detector; seq_tb and seq_reset cases of a stop after ready.
   * - 32
     - The design record was stale in places: rows 2, 4, 5 and 12 of this table gave earlier sizes, refresh widths and bench contents, and the pair_saturation reason gave the headroom as 0.41 V needed against 0.32 V where the design notes gave 0.54 V against 0.45 V.
     - Minor
     - Rows 2 to 5 and 12 give the present circuit. Both forms of the headroom describe the same shortfall (one counts the stack, the other the lower device's VGS with the 0.13 V of swing and offset added). On the present circuit the stack needs 0.40 V and has 0.31 V at fast_hot, trim 000, input 30 mV high.
     - None needed. The figures come from the gm_cell bench at fast_hot (schematic).
   * - 33
     - The extraction of integ_a2 held two floating nets of 7.8 fF near the degeneration resistors, and a QFG switch dummy with 1.94 pm2 of source area and 20 um of perimeter.
     - Minor
     - Neither is in the drawing. The floating nets are the rppd bodies, which Magic extracts as nodes of their own and leaves unconnected (7.8 fF spread along 26 kOhm, about 0.2 ns). The dummy's area is the QFG net's Metal1, which the extractor gives to a device whose source and drain share one net. Each drawn dummy end is a 0.3 um contact head, 0.1005 pm2 and 1.34 um, which the schematic now carries.
     - integ_a2 sign-off (LVS); refresh_line and qfg rows with the extracted integ_a2.
   * - 34
     - The power row still left out the running sequencer. With the kit cells' routed wire loads on every net ngspice still stopped with "timestep too small" in three recorded attempts (at 0.40 to 0.88 us).
     - Minor
     - The power bench adds the routed sequencer's power from OpenSTA's report_power, with the extracted wire loads, the typical Liberty and the activity of an Icarus run of the routed netlist over the same two refresh periods after ready, to the whole filter's transient power with the sequencer co-simulated. OpenSTA's figure is about twice what a transistor run of the synthesized sequencer gave, and the row takes the larger.
     - power row at tt (245.6 uW); power_filter and power_sequencer rows report the two parts.
   * - 35
     - The drawn capacitor arrays put 0.11 to 0.31 pF of wiring on each integrator output and 8.6 to 17.8 fF between the outputs, three times the 0.1 pF that the schematic allowed. With units sized on the schematic the filter's -3 dB frequency fell 4.1% at tt (0.980 to 0.940 MHz).
     - Minor
     - The units are sized on the extraction (21.98 and 21.77 um), which puts the extracted filter at 0.976 MHz at tt. The schematic now reads 1.019 MHz.
     - f3db row at every corner with the four integrators extracted; each integrator's unity-gain row in its own sign-off.
   * - 36
     - With the four integrators extracted the wake, pd and supply benches found no starting operating point at slow_cold (and the wake bench none at slow MOS, fast passives and -40 C), so those rows gave no figure. In power-down the sequencer's switched supply had no path to either rail but the open switch, and many other nodes are held by fA of leakage.
     - Minor
     - seq_supply holds the switched supply at vss while the switch is open. Every bench has 1 TOhm from each node to ground (rshunt), which moved the pd figure by -0.04 nA at tt and +0.3 nA at fast_hot.
     - wake, pd and supply rows at slow_cold; ``make crossings`` (wake and pd at slow_cold and slow_fastrc_cold).
   * - 37
     - Once every integrator is drawn, the planted fault gm_cell_degeneration_wide changed only the schematic gm_cell, which no filter bench simulates, so it could no longer fail the -3 dB row.
     - Minor
     - The patch widens the resistor in the layout script as well, and the fault rebuilds the layouts and their extractions (``make layout extract``).
     - faults group of signoff/essgmf.toml (f3db at fast_hot and -40 C: 1.52 MHz with the fault).
   * - 38
     - The extracted integrators' 104 end dummies, each with its four terminals on one net, were evaluated at every time point: a transient of the filter took 48% more CPU time on the extraction than on the schematic, with the same time points.
     - Minor
     - The filter's benches simulate each extraction without its shorted MOS (``make extract``, layout/drop_shorted.py, tested); the integrators' own sign-off keeps the whole extraction. The same transient then took 16% more than on the schematic.
     - CI's CPU time, given in each closing note.
   * - 39
     - The pin tables listed clk and ready, which essgmf lacks, and not its qfg_rst; the datasheet said a slow ramp releases the gates near full supply, not at 0.917 V.
     - Minor
     - Documents corrected.
     - startup_slow_long rows.
