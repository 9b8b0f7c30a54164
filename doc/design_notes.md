# Design notes

Failures met while bringing up the first transistor-level filter, with their cause and fix. Figures are from the schematic, through `signoff sim` on the bench named.

## Bias mirror copies 30% high

The first bias tree gave the tails 8.2 uA instead of 6 uA at tt (full-filter operating point). The reference diode sat at 0.30 V and its nMOS copy at 0.68 V, and in weak inversion that drain difference alone moved the copy by 30%. We stacked a cascode diode on the reference and cascoded every nMOS copy from it.

## Mirror ratio set by finger width

With the drains matched, pMOS copies of 9.6 um and 12 um against a 20 um master still came out 15% high. The kit's sg13_lv devices change their current density with width. Every pMOS copy is now built from 0.6 um fingers of 0.3 uA, every nMOS copy of the reference from 0.8 um fingers, the load M1 from two 4 um fingers to match the 4 um CMFB diode, and the tails and the vbn diode from two 8 um fingers.

## CMFB balance 55 mV low

The output common mode settled 42 to 55 mV below vcm. The CMFB's output-side devices had their drains at vdd and the vcm-side devices at the diode, about 0.55 V lower, and the weak-inversion drain effect unbalanced the pairs. A dummy pMOS diode now holds the output-side drains at the same voltage. The error fell to 4 mV at tt.

## Reference switch starved the bias at slow_cold

At slow_cold the tails carried 1.5 uA. The nMOS power-down switch in series with iref had only 0.45 V of gate drive above the stacked diodes, dropped 0.4 V, and pushed the system's reference mirror into triode. The switch is now a pMOS with its gate on enb.

## Integrator DC gain of 24 dB

With plain 3u/2u input devices the filter's DC gain was -1.13 dB at tt. The gm_cell bench gave an output resistance of only 0.97 MOhm per cell, and the input device's gds was 2.1 uS at 5.7 uA (an Early voltage near 2.7 V, barely better at L = 6 um). The self-cascode loads gave 64 MOhm, so the pair set the gain. Each side of the pair is now a self-cascode (1.5u/1.5u below 8u/1u). The integrator gain is 36.3 dB at tt, 38.8 dB at slow_cold and 34.0 dB at fast_hot, and the filter's DC gain -0.28 dB at tt.

## Input upper device in triode at fast_hot

A 12u/1u upper device gave 39 dB but left the pair's upper device 30 mV into triode at fast_hot at the signal peak, because its own VGS is all the drain headroom it has when the input and output common modes are equal. W/L = 8 was taken as the compromise. The margin is still -3 mV at fast_hot with full swing (pair_saturation row, pending).

## bias_ok stuck at its threshold

The first bias-good comparator compared 0.9 of half the tail bias with a half-width tail, and width effects put the two currents within 1%, so cmp sat at mid-rail. The comparator now uses finger-matched copies and trips at 75 to 80% of the final tail current.

## QFG nodes released 20 mV from their bias

The qfg bench (release edges of 50 ps to 5 ns, skew of -1 to +1 ns) gave up to 19.8 mV at tt against the 10 mV row. Two causes: vqb came from one load replica at one tail current behind 45 kOhm, so with the eight tied QFG nodes (5 pF) on it it was still 6 mV from its final value 1.4 us after enable; and the bare node (about 0.15 pF) took the release edges' charge as a 17 mV kick when the edges were skewed. The replica now runs four loads at four tail currents behind a quarter of the resistance (21 uW more), and 1 pF of MIM holds vqb. The worst node error is 1.4 mV at tt.

## QFG nodes released 160 mV from their bias at power-on

The startup bench (supply ramped from 0 to 1.2 V in 10 us, en tied to it) left every QFG node 144 to 175 mV above vqb at 20 us. The tails reached 80% of their current at a 0.6 V supply, so bias_ok rose and the sequencer released the nodes at 6.2 us with 0.5 V of ramp still to come; vqb followed the supply and the floating nodes did not. Gating on the tail current cannot see the supply, and a level detector built from threshold voltages cannot tell 1.0 V from 1.2 V over corners. A supply-ramp detector now holds bias_ok low while vdd rises faster than about 0.075 V/us: 4 pF from vdd into a diode, mirrored against a 0.3 uA copy. At tt release comes at 11.6 us and the nodes sit within 0.13 mV of vqb at 20 us. The detector would also drop bias_ok on a fast supply step or ripple (by estimate, 12 mV at 1 MHz reaches the threshold), which resets the sequencer and ties the gates again; that case has no bench yet and is listed.

## CMFB loop of integ_a2 at 43.7 degrees

The cmfb bench gave the integ_a2 loop, the fastest of the four (3.4 MHz, the smallest capacitors), 46.5 deg at tt and 43.7 deg at fast_hot with the QFG gates tied, where the row asks for 45. Its second pole sits at cmo, which carries the four load gates and, while the gates are tied, both C_2 capacitors in full. 0.3 pF from each output to cmo now adds a zero near that pole, and every integrator's capacitors are 0.3 pF smaller per side to keep the cutoff. The worst loop is 57.4 deg at fast_hot (integ_b1, tied).

## QFG device M2 in triode at slow_cold

With vqb 0.27 V below the loads' gate, M2 on the output that swings high had -11 mV of margin at slow_cold while M1 kept 90 mV at every corner. The vqb replica's resistor now drops about 0.21 V, which gives M2 33 mV at slow_cold and leaves M1 39 mV at fast_hot (gm_cell bench, --schematic).

## Input pair upper device: the trade with integrator gain

pair_saturation stays 28 mV short at fast_hot with the input common mode 30 mV high. A 4u/1u upper device (W/L 4 in place of 8, vcm replica alike) gave +9 mV there, but the pair's output resistance halved and the integrator gain fell to 29.0 dB at fast_hot, under its 30 dB row, so the 8u/1u device stays. The earlier 12u/1u device was the first attempt (-30 mV at the common mode itself).

## Power-down current from the bigger vqb replica

The four-fold vqb sink leaked 0.8 uA at fast_hot through the power-down pull-up on the replica's top, and the pd bench gave 1.26 uA against the 1 uA row. A switch in the sink's drain now opens in power-down (0.40 uA at fast_hot). The same change holds the ramp detector's rampn at vdd in power-down: with both its devices off it floated, and the wake bench's operating point at slow_cold stopped converging.

## Drawn integ_a2

integ_a2 was drawn first, by a Magic script that `make layout` runs to write `build/gds/integ_a2.gds` from the kit's generated devices. It draws the netlists of cells/integ_a2.sp, gm_cell.sp, cmfb.sp and qfg_switch.sp with the sizes listed at the top of the script, one proc per block. The script has since become `layout/integrator.tcl`, which draws all four integrators ("Every integrator drawn from one script" below). This section describes the first drawing.

- Four device rows, bottom to top: tails, input pairs with the CMFB pairs, the QFG devices M2 with the cut-off devices, CMFB diodes and switches, then the loads M1. Every MOS is drawn as single fingers. Tails, upper input devices and loads are ABBA between dummies, the lower input devices and M2 side by side between dummies.
- Each row has a band of Metal3 tracks above and below, one track a net. Terminals drop to their track on Metal2, and Metal4 spines join a net's tracks across bands.
- The capacitors are in two rows above the devices. The C_2 pair and the CMFB feed-forward pair come first, each pair of equal units side by side. The integrating capacitors follow as four 27.72 um units in the order cp, cn, cn, cp. The kit's Magic generator draws no MIM side over 30 um, so each 39.3 um capacitor became two units of the same total capacitance.
- Each QFG switch sits beside its own M2 devices, its nMOS half in a gap cut through the well. Each QFG node's spine runs straight up to its C_2. No QFG track shares a band with outp or outn.
- Substrate tie strips run below the tail row and between the nMOS rows and the well, and the resistors' guard rings are joined to the lower one. Well ties run along both edges of the well.

`signoff run signoff/integ_a2.toml` passes: zero DRC errors in the kit's main and maximal decks, LVS match, capacitance extraction. The integ_a2 bench reads the unity-gain frequency as the -3 dB frequency of the integrator damped by its own outputs, loaded by the next stages. It gives 1.756 MHz at tt on the extracted layout against 1.820 MHz on the schematic, and 1.675 and 1.867 MHz extracted at slow_cold and fast_hot. The extracted wiring puts 77 fF on outp and 68 fF on outn. With the extracted integ_a2 the ac bench at tt gives a filter f3db of 0.9729 MHz at 27 C against 0.9759 MHz on the schematic, 0.31% lower.

The biquads' wire loads stay. They model the wires between integ_a1, integ_a2 and biquad B, which the drawn cell does not contain.

### Kit rules measured

`benches/measure/kit_rules.py` measures two kit rules on the GDS, which the kit's decks also judge. It reports the largest distance from an N+ area outside the well to a substrate tie (LU.b, 20 um) and the smallest space beside each class of wide line: Metal1 over 0.3 um, Metal2 to Metal5 over 0.39 um, the 10 um class and TopMetal2. The figures are stretch rows of signoff/integ_a2.toml. On this layout the largest latch-up distance is 10.35 um. The smallest space beside a wide Metal2 to Metal5 line is 2.6 um, between two MIM bottom plates, which also holds for the 10 um class. Eight Metal1 via pads are wider than 0.3 um, none with a neighbour over a run above 1 um, and there is no TopMetal2.

### Area

`benches/measure/area.py` gives the area row: the drawn integ_a2 measured from its GDS (15,261 um2) and the rest estimated. Each other integrator is taken as integ_a2 with its own integrating capacitors' footprints in place of integ_a2's. The bias is counted as its capacitors' footprints plus 234 um2 for every MOS or resistor, the density of the drawn integ_a2 with its capacitors taken out. Kit cells count at their LEF size. Wiring between blocks gets no allowance. The total is 95,834 um2, of which 80,573 um2 is estimated, against the 35,000 um2 of the architecture's budget. Most of the difference is the drawn cell's loose packing, in which MIM takes 28% of the area.

### Failures met while drawing

- The first cut extracted one rppd instead of two. The first resistor's Metal2 stubs to its spines ran through the via pads of the second resistor's ends, at the same height, which shorted the two transconductors' source nodes. The second resistor now sits 1.5 um higher.
- Contact bars (CntB.a, CntB.b) came out where the bottom tie strip overlapped the resistors' guard rings. The strip's diffusion now stops short of the rings and Metal1 jumpers join them.
- The gate contacts of the 0.5 um and 0.13 um devices were under Metal1's minimum area (M1.d), and so were the source and drain of the 0.3 um wide cut-off device, whose via pads also came within 0.18 um of its gate pad (M1.b). The gate pads now grow away from the channel, and the small devices' source and drain vias sit on Metal1 stubs 0.6 um above the diffusion.
- Via pads 0.21 um wide on 0.2 um tracks left 5 nm notches between neighbouring vias (M3.b). Tracks, drops and spines are now 0.21 um wide.
- A TopMetal1 tab of the top capacitor row came within 1.46 um of the plate below (TM1.b). The capacitor rows are now 6 um apart.
- outp and outn ran on neighbouring tracks and spines and coupled 42.9 fF. With vss, vcm and cmd between them the coupling is 9.1 fF.
- With both switches beyond the CMFB each QFG track ran about 60 um and carried 34 fF, with 9.3 fF between the two QFG nodes. With the switches beside their M2 devices each node carries about 18 fF.

## Input pair upper device: a cascode gated from vcm

The margin rows now run over the input common-mode range (vcm - 30 mV to vcm + 30 mV) and trim codes 000, 100 and 111. pair_saturation is worst at fast_hot with trim 000 and the input 30 mV high: -33.8 mV (gm_cell bench, schematic). For the third attempt the upper device's gate went from the input to vcm, so that the upper device loses only the output swing, and the gm_cell gained a vcm port. With the upper device at 12u/1u the row was met (+10.4 mV at fast_hot, trim 000), but the lower device fell about 100 mV into triode instead. Gm fell 8.5% at tt, and with the degeneration re-centred (50.8 um to 40.4 um) it still moved from 16.2 to 14.4 uS over the input common-mode range. The filter's DC gain then spread from -0.80 to +0.35 dB over vicm +/- 30 mV at fast_hot (ac bench, against -0.37 dB flat), HD3 at fast_hot rose from -51 to -40.5 dBc (hd3 bench) and noise from 237 to 245 uV at tt. An 8u/1u upper device gave +33 mV but took the integrator gain to 28 dB at vicm + 30 mV. We reverted to the self-cascode.

The reason is the stack's headroom. With equal input and output common modes, the two devices of a pair side share VGS of the lower device less the input swing, the output swing and the common-mode offset, 0.13 V in all. At fast_hot the gm_cell bench gives the lower device VGS = 0.45 V and VDSsat = 0.26 V, and the upper device VDSsat = 0.15 V, so both saturate only with a VGS of 0.54 V against the 0.45 V that the device has. The threshold is 0.18 V at this corner, so a lower device in weaker inversion gains nothing, and one device of the stack is always about 90 mV short. The self-cascode places that shortfall where it costs least, in HD3 (-51 dBc) and DC gain. pair_saturation stays pending with its best figure, -33.8 mV.

## Input pair upper device: what the miss costs

After the load change of the crossing fix the row reads -26.8 mV at fast_hot, trim 000, input common mode 30 mV high (gm_cell bench, schematic). A run of the same deck with each device's operating point printed (fast_hot, --schematic, trim 000, vicm +30 mV) gives the headroom. The lower device of a pair side has VGS = 0.436 V, VDSsat = 0.246 V and VDS = 0.180 V, and the upper one VDSsat = 0.153 V and VDS = 0.126 V. The stack needs 0.40 V and has 0.31 V, which is the lower device's VGS less 0.13 V of input swing, output swing and common-mode offset. In terms of VGS, both devices saturate only with 0.53 V against the 0.44 V that the lower device has. This is the same shortfall as the 0.54 V against 0.45 V of the earlier circuit, now about 90 mV.

The miss costs little at that point. With the drawn integ_a2 extracted, fast_hot, trim 000 and the input 30 mV high, HD3 is -49.3 dBc (hd3 bench, against -35) and the DC gain -0.33 dB (ac bench, against +/- 1 dB). Both are rows of their own now (hd3_pair_worst, dc_gain_pair_worst), and pair_saturation carries its three attempts as out of reach. It stays listed in signoff/pending with its best figure.

## Tail headroom over trim and corners

tail_saturation is worst at fast_hot with trim 111 and the input 30 mV low: -34.9 mV (gm_cell bench). The vcm replica runs at 6 uA whatever the trim code, so at trim 111 the pair's VGS rises 14 mV over vcm's, and the replica's 36 kOhm of rppd drops 18% less at fast_hot (bcs, where the tail's VDSsat is 0.15 V against 0.10 V at slow_cold). Two fixes were tried and taken back:

- The replica's current followed the trim code through copies of the tail's trim bits. The nMOS switches of the tail's trim did not turn on at vcm, so these copies needed pMOS switches and three inverters. The drop on the resistor then grew with the code as well, and vcm rose 120 mV from trim 000 to 111 at slow_cold, which took M2 to -74 mV.
- A copy of the tail, with its gate on vbn, in series with the replica's resistor. At the tail's own width the copy sat at the edge of saturation and its VDS followed 5% current differences, which moved vcm by up to 70 mV from one code to the next. At 1.5 times the width its VDS was only about 35 mV at slow_cold, and it tracked the tail's VDSsat only in part.

Every fix met the tail at fast_hot only by raising vcm at slow_cold, where M2 keeps 6.4 mV at trim 111, because the vqb replica's shift also grows with the tail current. The tail needs a headroom that grows with temperature by the tail's VDSsat (about 50 mV from slow_cold to fast_hot) and stays flat over the code, and M2 needs a QFG shift that does not grow with the code. tail_saturation stays pending with -34.9 mV.

## Load M1 short at the low supply with fast MOS

The crossings run (doc/crossings.md) gave M1 -1.26 mV with fast MOS at 85 C and 1.14 V at trim 000, and -3.5 mV with slow MOS, fast passives and 85 C at trim 100 (gm_cell bench, schematic). M1's drain is set by the QFG shift, the drop on the vqb replica's resistor, which is smallest at the lowest trim current and with bcs rppd. The first case is a CI row (load_m1_saturation_low_supply, fast_hot at 1.14 V) and the second is listed. Neither is fixed yet, because both belong to the vqb replica.

## Wake bench without an operating point at slow MOS, fast passives and cold

The wake bench stopped with "timestep too small" in its starting operating point with slow MOS, bcs passives, -40 C and 1.14 V, and gave no figure. It runs at slow_cold, which differs only in the passives. The case is listed until we can tell a convergence failure from a bias that does not start.

## vqb did not follow the supply

A wake-bench run at tt with a 50 mV supply step added after ready (a trial deck, not kept; the supply bench now makes such steps) left every QFG node 8 mV off vqb. The nodes follow the supply through C_2 and cmi (0.99 of the step), but vqb followed it by only 0.83. The replica's uncascoded 64 um sink raised its current with its drain voltage, and the larger drop on xrq held vqb back. The sink is now cascoded from its own long diode bias, and the cascode is also the power-down switch. vqb sat about 40 mV higher with the cascode, because the old sink's drain had raised its current, so xrq went from 65 to 81 um. The load margins at full swing are now 31.5 mV for M2 at slow_cold and 28.2 mV for M1 at fast_hot (33 and 38 mV before), gm_cell bench, schematic.

## QFG nodes released on a slow or RC-shaped power-on

With enable tied to the supply, a 50 us linear ramp released the nodes at 0.63 V and left them 140 to 144 mV off vqb with ready high, and an RC rise with tau = 5 us released them at 0.99 V, 8.7 to 9.0 mV off (startup_slow bench, tt, schematic, both with the cascoded replica; the RC rise gave 37 mV before it). The 50 us ramp (24 mV/us) was under the ramp detector's 75 mV/us, and the RC rise fell under it with 0.2 V still to come. We weighed three ways out:

- A level or headroom condition on bias_ok. A current comparator on a copy of the replica's stack tripped at 0.57 V at tt (a trial dc sweep of the bias block, not kept), because every current in the bias falls together at low supply, and no level condition helps once the supply is past it and still rising.
- Refreshing fast until the supply settles. Out of regulation the nodes moved by about 0.29 of the supply (146 to 152 mV for the 0.52 V left on the 50 us ramp, tt, before the cascode), so the ties would have had to be closed nearly all the time.
- A more sensitive ramp detector, chosen. The mirror after the detector's diode now has a gain of 3, so bias_ok stays low above about 25 mV/us.

The limit on the gain is the recovery after the ramp ends, since the diode's current has to decay below a third of the threshold. A gain of 5 gave ready at 15.07 us after the 10 us ramp at fast_hot, against 15 us (startup bench). With a gain of 3 ready comes at 13.19 us at tt and 13.44 us at fast_hot, with ready now 4 clocks after the release (N_RDY = 22), because the wake bench shows the output settled at release.

| startup_slow, schematic | release at vdd | nodes from ready | output cm from ready |
|---|---|---|---|
| 50 us ramp, tt | 1.20 V (51.7 us) | 0.18 mV | 7.8 mV |
| 50 us ramp, slow_cold | 1.14 V | 0.06 mV | 5.1 mV |
| 50 us ramp, fast_hot | 1.32 V | 0.59 mV | 10.7 mV |
| RC rise, tt | 1.146 V | 1.29 mV | 7.9 mV |
| RC rise, slow_cold | 1.087 V | 3.86 mV | 5.1 mV |
| RC rise, fast_hot | 1.268 V | 1.25 mV | 10.8 mV |

A ramp slower than about 25 mV/us is still released before it ends, and the nodes then take about 0.02 to 0.07 of the rest of the rise until the next refresh (RC rise above, 52 to 54 mV left at release). The datasheet must ask for a power-on ramp faster than that, or one that settles within a refresh period.

## QFG nodes released on a power-on ramp slower than the detector

A 100 us linear ramp to the corner's supply (12 mV/us at tt) is slow enough for the ramp detector, so bias_ok rose part-way up. The release came at 0.71 V at tt, 0.87 V at slow_cold and 0.68 V at fast_hot. With the refresh every 1024 clocks the nodes were 111 mV off vqb at tt and 90 mV at slow_cold before the first refresh, and the output common mode was 39 and 27 mV off vcm with ready high (startup_slow bench with t_ramp = 100u, schematic, sequencer before this change).

The earlier estimate of 0.02 to 0.07 of the remaining rise holds only near the top of the supply. vqb is far below its regulated value at 0.7 V and rises slowly, while the nodes follow the supply through C_2. In a trace of the same case at tt (the deck with its waveforms written out, a trial not kept), a node moved against vqb by 0.54 of the supply change in the first microsecond after the release, by about 0.3 at 0.85 V, 0.05 at 1.0 V and 0.015 above 1.1 V. The first 0.9 us after the release at slow_cold gave 0.63 (trial with N_FAST = 32, below).

We kept the detector and changed the refresh timing in the sequencer. After every release the refresh period starts at N_FAST = 24 clocks (1.5 us, with the nodes open for 0.5 us of it) and doubles after every N_STEP = 32 refreshes, through 48, 96, 192, 384 and 768 clocks, to N_REF = 1024. The fast part lasts 3.02 ms. Each period is then between a sixteenth and a thirty-second of the time since the release, so between two refreshes a node can drift only by the fraction above times that share of the rise since the release, whatever the ramp's length. At the start the node is open for 0.5 us only. By the fractions above, a 24 mV/us ramp released at 0.9 V at slow_cold would leave about 8 mV, which is an estimate and the steepest case that the detector lets through. The change costs the sequencer 8 flip-flops (23 in all, by a Yosys generic synthesis).

The first tries were too slow, first at the start and then later in the ramp. N_FAST = 64 with 8 refreshes a step left 17.9 mV at tt on the 100 us ramp, and N_FAST = 32 with 16 refreshes a step left 6.5 mV at tt and 7.6 mV at slow_cold (trial runs of the same deck, schematic). With N_FAST = 24 a 70 us ramp at tt, released at 0.84 V, gave 3.8 mV (trial run, schematic). N_FAST = 24 with 16 refreshes a step passed the CI rows below, but `make ramps` then gave 10.48 mV on the 1 ms ramp at slow_cold, with the release at 0.61 V. The longer ramps release lower, where vqb trails the supply most, and the drift there came in the 96- to 384-clock periods. Doubling N_STEP halves those periods at a given time since the release.

| startup_slow, schematic with integ_a2 extracted | release at vdd | nodes from ready | output cm from ready |
|---|---|---|---|
| 50 us ramp, tt | 1.20 V | 0.53 mV | 7.8 mV |
| 50 us ramp, slow_cold | 1.14 V | 0.45 mV | 5.2 mV |
| 50 us ramp, fast_hot | 1.32 V | 0.54 mV | 10.7 mV |
| RC rise, tau 5 us, tt | 1.146 V | 0.53 mV | 7.9 mV |
| RC rise, tau 5 us, slow_cold | 1.087 V | 0.48 mV | 5.2 mV |
| RC rise, tau 5 us, fast_hot | 1.268 V | 0.55 mV | 10.8 mV |
| 100 us ramp, tt | 0.707 V | 3.60 mV | 8.4 mV |
| 100 us ramp, slow_cold | 0.867 V | 4.26 mV | 5.4 mV |
| 100 us ramp, fast_hot | 0.676 V | 3.62 mV | 23.7 mV |

These runs were made with N_STEP = 16 and repeated with N_STEP = 32, which gave the same figures. The 100 us ramp is a CI row at every corner (startup_slow_long_qfg and startup_slow_long_cm), and each of its runs takes about 5 minutes. The nodes' figures on the 50 us ramp and the RC rise went up from 0.06 to 0.6 mV, because every measurement window now holds refreshes, which leave the nodes about 0.5 mV off vqb while they are tied.

The output common mode on the 100 us ramp at fast_hot is 23.7 mV off vcm against the 25 mV of the startup_slow_cm row. That error is set by the CMFB at low supply and not by the QFG nodes, since the nodes are within 3.6 mV in the same run. ready rises with bias_ok, which on a slow ramp comes before the supply is up, and the sequencer cannot tell. A level condition on bias_ok would be the fix, and it belongs to the bias block.

`make ramps` runs the same deck on linear ramps of 300 us and 1 ms, each ending 20 us after the ramp. Each run takes about 17 minutes for 300 us and 35 to 47 minutes for 1 ms. The tt and fast_hot runs were made with N_STEP = 16, and only the slow_cold runs were repeated with N_STEP = 32.

| make ramps, schematic with integ_a2 extracted | N_STEP | release at vdd | nodes from ready | output cm from ready |
|---|---|---|---|---|
| 300 us ramp, tt | 16 | 0.605 V | 5.91 mV | 9.1 mV |
| 300 us ramp, slow_cold | 16 | 0.703 V | 7.31 mV | 6.1 mV |
| 300 us ramp, slow_cold | 32 | 0.703 V | 4.81 mV | 5.6 mV |
| 300 us ramp, fast_hot | 16 | 0.665 V | 3.78 mV | 23.3 mV |
| 1 ms ramp, tt | 16 | 0.601 V | 6.19 mV | 8.9 mV |
| 1 ms ramp, slow_cold | 16 | 0.606 V | **10.48 mV** | **30.1 mV** |
| 1 ms ramp, slow_cold | 32 | 0.606 V | 8.00 mV | **30.1 mV** |
| 1 ms ramp, fast_hot | 16 | 0.662 V | 3.18 mV | 23.0 mV |

The nodes stay within 10 mV on every ramp with N_STEP = 32, but the 1 ms ramp at slow_cold keeps only 2 mV of margin. The output common mode on that ramp is 30.1 mV off vcm with ready high, against the 25 mV of the startup_slow_cm row, and N_STEP does not change it. This miss is listed in signoff/pending.

The tables above were made with the bias replicas before the change in "Tail and load headroom" below, which moved the output common mode on slow ramps at fast_hot. On the present circuit the whole CI run (e44c40c, schematic with integ_a2 extracted) gives on the 100 us ramp nodes within 3.2 to 4.0 mV of vqb at every corner, and an output common mode 24.1 mV off vcm at tt, 5.6 mV at slow_cold and 74.1 mV at fast_hot. `make ramps`, rerun on the present circuit with N_STEP = 32:

| make ramps, present circuit, schematic with integ_a2 extracted | release at vdd | nodes from ready | output cm from ready |
|---|---|---|---|
| 300 us ramp, tt | 0.605 V | 3.81 mV | **33.0 mV** |
| 300 us ramp, slow_cold | 0.703 V | 4.49 mV | 5.5 mV |
| 300 us ramp, fast_hot | 0.665 V | 2.00 mV | **74.3 mV** |

The nodes meet their 10 mV on every ramp run. The output common mode misses the 25 mV of startup_slow_cm at tt and fast_hot on the slow ramps, because ready still follows bias_ok, which rises at 0.6 to 0.7 V of supply on these ramps, where the CMFB cannot hold the outputs. The present replicas give the CMFB less room at low supply and high temperature than the ones before. Both misses (startup_slow_long_cm, a CI row, and slow_ramp_cm, the make ramps record) are listed in signoff/pending. The 1 ms runs of this rerun did not finish within the session that started them; they are rerun below when they end.

More frequent refreshes reach the output. The function bench (two tones, windowed from 11 to 21 us, which now holds the 24-clock refreshes) gave 34.23 uV of the 6 MHz tone and 62.99 dB of rejection at tt, against 33.75 uV and 63.11 dB with the 1024-clock refresh (function bench, schematic with integ_a2 extracted). The 24-clock train is at 667 kHz, and its ninth harmonic falls on 6 MHz. The rejection was 64.67 dB at slow_cold and 60.78 dB at fast_hot. The wake bench gave an amplitude error from ready of 0.005 dB at tt, 0.013 dB at slow_cold and 0.003 dB at fast_hot. Both benches end within 20 us of the release, before N_STEP has any effect. The supply bench, rerun with N_STEP = 32, kept bias_ok and ready high and every node within 5.38 mV at tt, 6.64 mV at slow_cold and 4.48 mV at fast_hot.

For the QFG nodes the datasheet no longer needs to limit the power-on ramp to the detector's speed, as the note on the slow or RC-shaped power-on asked; for the output common mode it still does, until ready waits for the supply. `make refresh-periods` (see Long records) measures the ladder's first refreshes; the settled period is covered at the integrator level by `make hold`.

## A refresh restored half of a node's error

One refresh was one clock, and all eight nodes (5.2 pF) dumped their error onto vqb (1 pF) through minimum switches. With every node started 100 mV off, one clock left them 38 to 48 mV off at fast_hot (refresh bench, refresh_clocks = 1, schematic). The refresh is now N_TIE clocks wide in the sequencer. Eight clocks were not enough at slow_cold, where a 200 mV start left 2.63 mV. With 16 clocks (1 us in 64 us) every node is within 0.11 mV of vqb after the refresh from 100 and 200 mV at every corner, and the kick on vqb is 64 to 140 mV (refresh bench, schematic).

## Supply ripple and steps on the running filter

The supply bench runs the whole filter with the sequencer and puts 5 mV of ripple (10 mVpp) on the supply at 100 kHz, 1 MHz and 10 MHz, then a 30 mV step up and back down, each in 100 ns. bias_ok and ready stayed high at every corner, and the worst QFG node was 5.9 mV off vqb at tt, 7.2 mV at slow_cold and 5.8 mV at fast_hot, which includes the nodes' and vqb's different responses during the disturbance (supply bench, schematic). The earlier estimate that 12 mV at 1 MHz would trip the detector ignored the diode's own resistance at low current. A slower, larger supply change (one that the detector sees) resets the sequencer and repeats the wake.

## Long records

Both are make targets and are not run by CI. Figures are schematic, from the circuit with the bias replicas as they are now (after "Tail and load headroom" below).

`make hold` runs the hold bench (integ_a2 with the bias and six more QFG nodes on vqb, released at 2 us, 2 ms long) at fast_hot and slow_cold with the refresh off and on. With the refresh on, the bench ties the nodes for 16 clocks every 64 us from the release, which is the sequencer's settled period, so the 2 ms hold 31 refreshes. The node's error against vqb:

| corner | refresh | worst over 2 ms | at 2 ms |
|---|---|---|---|
| fast_hot | off | 67.5 mV | 67.5 mV |
| fast_hot | on | 2.37 mV | 0.58 mV |
| slow_cold | off | 5.87 mV | 5.87 mV |
| slow_cold | on | 0.44 mV | 0.06 mV |

Without the refresh the gate tunnelling moves a node by about 0.034 mV/us at fast_hot, so it leaves the 10 mV bound about 0.3 ms after the release. With the refresh the error before each refresh stays at the drift of one period, so it does not build up. An earlier run of the same target, before the bias replicas changed, gave 76.3 and 2.75 mV at fast_hot and 6.99 and 0.48 mV at slow_cold.

`make refresh-periods` runs the whole filter with the sequencer for 200 us at fast_hot and measures the nodes just before and just after three refreshes. Before the refresh timing changed (one tie of 16 clocks every 1024 clocks from the release), the three refreshes fell at 65.3, 129.3 and 193.3 us. 0.1 us before each refresh every node was 2.67 to 2.82 mV off vqb, and 1 us after its release 0.066 mV, with the bias replicas as they were then. With the present sequencer the deck measures the first refreshes of the fast part (at 4.3, 5.8 and 7.3 us), where the nodes are 0.041 to 0.045 mV off before a refresh and under 0.001 mV after it. The settled 1024-clock period starts 3.02 ms after the release, and a whole-filter run that long has not been made. The integrator-level hold above covers the settled period.

## Power-down current from the vqb cascode

The pd bench gives 0.654 uA at fast_hot, against 0.40 uA before the replica's sink was cascoded (schematic). About 225 nA of it runs through xrq and the cascode xnqc, which sits at 0 V gate with 1.29 V across it and leaks by drain-induced barrier lowering at 0.5 um, while xnq below it holds only 25 mV. The row still holds (1 uA). A longer cascode (1 um at the same W/L) is the likely fix and has not been tried yet.

## Tail and load headroom: replicas that follow temperature, not the trim code

This is the third recorded attempt on tail_saturation, and it also brings back load_m2_saturation at slow_cold and both M1 rows at fast_hot. Figures are from the gm_cell bench on the schematic.

We worked out the budget first. M1's margin and M2's margin add up to vdd less the output level and both saturation voltages, and the QFG shift (the drop on xrq) only moves margin from one device to the other. The tail's margin and M2's margin share vcm, since a higher vcm raises the tail's VDS and the output level alike. Before the change the rows stood as follows:

| point | tail | M1 | M2 |
|---|---|---|---|
| slow_cold, trim 000 / 100 / 111 | 71.6 / 52.4 / 39.6 mV | 27.3 / 55.1 / 75.5 mV | 79.1 / 31.5 / -3.4 mV |
| tt, trim 111 | 1.6 mV | 63.8 mV | 71.4 mV |
| fast_hot, trim 000 / 100 / 111 | 6.4 / -18.8 / -34.9 mV | 0.9 / 28.2 / 49.1 mV | 309 / 259 / 223 mV |
| fast_hot at 1.14 V, trim 000 / 111 | | -3.1 / 42.8 mV | 135.8 / 51.2 mV |

Tail figures are at the input common mode 30 mV low, where they are worst. From these figures:

- The tail needs about 50 mV more vcm at fast_hot and about 15 mV more at tt, and slow_cold has about 40 mV to spare. vcm came from a replica of one pair side over 36 kOhm of rppd, which drops least at fast_hot (bcs), while the tail's VDSsat grows from 97 mV at slow_cold to 151 mV at fast_hot.
- The shift grew by about 75 mV from trim 000 to 111, because the replica's sink was a copy of vbn. The split that balances M1 and M2 moves by less than 10 mV over the codes, so the sink should follow the code only a little.
- At 1.14 V, trim 100, the balanced split needs about 30 mV more shift at fast_hot than at slow_cold, so the shift should grow with temperature.

Changes in the bias (cells/bias.sp), none in the gm_cell:

- The vcm replica is one pair side at a quarter of the pair's W/L (2u/1u over 1.5u/6u) at 6 uA, over 10 kOhm of rppd (20 um). Its extra overdrive grows with temperature and fast process. vcm is now 0.68, 0.66 and 0.64 V at slow_cold, tt and fast_hot (0.71, 0.64 and 0.58 V before, gm_cell bench operating point at trim 100).
- The vqb replica's sink is 42 fingers copied from the untrimmed reference plus one tail's copy on vbn (about 21 uA at tt), and the replica has three loads' devices instead of four, so each carries more current than a gm_cell load. xrq is 80 um (81 um before).

Steps on the way, each judged on the same bench at the three corners:

- An untrimmed sink alone flattened M2 over the code at slow_cold (29.6 to 36.7 mV) but left M1 at fast_hot, trim 111, at 0.4 mV, because the shift then fell with temperature.
- Replica loads at twice a gm_cell load's density (two loads' devices) turned the shift's temperature trend by 27 mV between slow_cold and fast_hot, about 15 mV too much once xrq was set. Three loads' devices were kept.
- The pair replica at twice the density, by doubling its current to 12 uA (7 uW more), turned vcm's trend by only 30 mV. At three times the density (W/L over 3) the tail reached 3.2 mV at fast_hot, trim 111, with vcm held at slow_cold. The quarter W/L was kept.

| row, worst point | slow_cold | tt | fast_hot |
|---|---|---|---|
| tail_saturation | 15.2 mV (trim 111) | 16.4 mV (trim 111) | 17.0 mV (trim 111) |
| load_m1_saturation | 51.8 mV (trim 111) | 33.7 mV (trim 111) | 15.9 mV (trim 111) |
| load_m2_saturation | 54.0 mV (trim 111) | 83.0 mV (trim 111) | 186.7 mV (trim 111) |
| load_m1_saturation_low_supply | | | 9.1 mV (trim 111) |
| pair_saturation | 158.4 mV | 61.9 mV | -26.8 mV (trim 000, input 30 mV high) |
| integrator_gain | 39.1 dB | 35.9 dB | 33.5 dB |

The worst M1 point moved from trim 000 to trim 111, since the shift now grows less with the code than M1's own VSDsat. At fast_hot with 1.14 V and trim 111, which is not a row for M2, M2 keeps 14.9 mV beside M1's 9.1 mV, and the tail 40.4 mV at the input common mode. pair_saturation improved by 7 mV at its worst point and stays pending. The higher tail VDS raised the tail current at fast_hot, trim 100, from 6.0 to 6.2 uA, while Gm moved by under 1% because the degeneration sets it.

At the crossing of slow MOS, fast passives, 85 C and 1.14 V the change costs M2 its margin: -46.1 mV against 32.6 mV before, with M1 at 3.2 mV against -3.5 mV (crossings run, trim 100). The tail, M1 and M2 there have 12.4 mV between them, against 31.5 mV before, since the higher tail VDS also raised the currents. No project corner holds this case, and it is listed with its cause in the crossings document.

### Benches after the change

Run at tt, slow_cold and fast_hot through `signoff sim`. The ac, hd3, wake, function, cmfb, pd, power, offset and noise benches simulate the drawn integ_a2 from its extraction. The qfg, refresh, startup, startup_slow and supply benches were run with --schematic (see "QFG nodes of the extracted integ_a2 cannot be probed").

| row, worst point | tt | slow_cold | fast_hot |
|---|---|---|---|
| f3db (over temperature) | 0.888 MHz | 0.753 MHz | 1.285 MHz |
| dc_gain | -0.29 dB | -0.20 dB | -0.38 dB |
| dc_gain_input_cm | -0.34 dB | -0.26 dB | -0.42 dB |
| hd3 | -51.1 dBc | -48.5 dBc | -52.6 dBc |
| cmfb_pm / cmfb_pm_trim | 58.7 / 58.3 deg | 59.2 / 58.7 deg | 58.2 / 57.8 deg |
| cmfb_pm_a2 mismatch, tied / released | 60.8 / 71.1 deg | 61.0 / 70.9 deg | 60.4 / 70.9 deg |
| wake_cm_at_ready | 0.23 mV | 0.29 mV | 0.20 mV |
| wake_ready | 1.63 us | 1.69 us | 1.63 us |
| function (two tones) | 63.0 dB | 65.0 dB | 60.4 dB |
| startup_qfg / startup_ready | 0.10 mV / 13.19 us | 0.04 mV / 12.94 us | 0.34 mV / 13.44 us |
| startup_slow_qfg / startup_slow_cm | 1.34 / 7.71 mV | 3.97 / 5.39 mV | 1.27 / 9.77 mV |
| supply_qfg (bias_ok and ready held) | 5.79 mV | 7.39 mV | 5.68 mV |
| refresh_restore | 0.047 mV | 0.051 mV | 0.113 mV |
| qfg_hold / qfg_hold_mismatch | 0.67 / 0.52 mV | 0.71 / 1.01 mV | 0.58 / 0.58 mV |
| integrator_cm_mismatch | 12.2 mV | 10.1 mV | 14.1 mV |
| pd_current | 0.013 uA | 0.00016 uA | 0.416 uA |
| power | 210.9 uW | 182.3 uW | 249.2 uW |
| noise | 237.0 uV | | |

## Power-down current from the vqb cascode: switch at the foot of the sink

A longer cascode (64u/1u, the same W/L) raised the pd bench's figure at fast_hot from 0.586 to 0.618 uA (with the new replica, schematic). The leak is set by the sink below the cascode, about 50 um of L = 2u devices at VGS = 0 that held 49 mV, and a wider cascode lets them hold less. A 16u/0.13u switch at the foot of the sink, on en, now opens in power-down, and the three stacked devices leak 10 nA. The pd bench gives 0.416 uA at fast_hot, 0.013 uA at tt and 0.00016 uA at slow_cold. The cascode still holds the sink's drain, so vqb follows the supply as before (supply and startup_slow rows in the table of benches after the change).

## Wake bench without an operating point: the co-simulated sequencer at the start

The wake bench stopped at slow MOS, fast passives and -40 C because its starting operating point had the QFG switches open with the bias powered down. d_cosim holds every output of the Verilog model at 0 in the operating point, before the model has run, so qfg_rst was low there. The RTL drives qfg_rst high whenever en is low, through its asynchronous reset, so the state never occurs in silicon. With the switches open and the bias off, the eight QFG nodes are held only by gate tunnelling and junction leakage, of the order of 1e-18 A at ss and -40 C, and gmin stepping, source stepping and the transient operating point all failed. With qfg_rst tied high by hand the same netlist converged at once. At slow_cold the transient operating point happened to succeed, and it also succeeded at slow_fastrc_cold with the replicas changed above, after gmin and source stepping had failed, so the fault was in the bench and not in the bias.

The cosimulation wrapper now passes qfg_rst out inverted, and benches/sequencer.sp inverts it back in its bridge, so that 0 in the operating point reads as the reset state. The operating point then converges by gmin stepping, with the present cells and also with the cells of the crossings run (commit 0fc78a3), which gave release at 1.44 us, ready at 3.32 us and 0.20 mV of common-mode error at slow_fastrc_cold (crossings configuration, wake bench, schematic). Every bench that includes the sequencer (wake, function, startup, startup_slow, supply, refresh_periods) starts from this state.

## QFG nodes of the extracted integ_a2 without their names

The qfg, refresh, startup, startup_slow and supply benches probe each integrator's QFG nodes by name (xba.xi2.qfga, xba.xi2.qfgb). The first extraction of integ_a2 named them after Magic's coordinates (net_28_65_40_02 and net_45_3_42_05), because the sign-off's renaming left some symmetric nets with Magic's names, so these benches gave no value on the configuration that simulates the drawn cell. The layout script now puts a plain label (not a port) on each QFG net, and the benches probe the extracted nodes. The figures of those five benches in the table of benches after the change above were run with --schematic, before the labels.

## bias_ok stays high on a falling supply

The model's wake deck lets the supply fall from its corner value to 0.2 V over 20 us with the filter running, to find the level at which bias_ok falls. The transistors' bias_ok follows the supply down to 0.49 V at tt, 0.61 V at slow_cold and 0.39 V at fast_hot (model bench, wake deck, integ_a2 extracted). At tt the output common mode is already 40 mV low at 0.82 V and 160 mV low at 0.65 V with bias_ok still high (the same deck run by hand at tt with its waveforms written out), so a sag of the supply does not take ready away. The comparator weighs one mirrored copy of the reference against half a tail, and both keep their ratio as the supply falls. The first bench version stopped at 0.5 V and its measure failed at tt and fast_hot, which is how this was found. No change was made to the bias block. A supply-level condition on bias_ok, the fix already named for the slow power-on ramps, would cover this case too. The model takes the measured level as its vdd_min, so it behaves as the transistors do.

## Model bench: the bias timed by bias_ok

The first wake deck timed the bias start-up by the moment the supply current reached half of its final value. The supply current overshoots to about 230 uA at tt while the integrator and QFG nodes charge (final value 176 uA), and it crossed half-way 0.7 ns after enable, which gave a time constant of 1 ns (model bench, tt). The deck now times the bias by bias_ok alone, taken as the moment the tails reach 80% of their current. Note that bias_ok rises 0.18 us after enable at tt (model bench), not near 0.6 us as in the architecture's table of modes, and that the wake bench's release at 1.38 us after enable fits the earlier flag.

## Sequencer unknown after a power-on with en high

The reset test (seq_reset) powers up sequencers with en high and bias_ok low from time zero. Where neither input had an event at time zero, qfg_rst and ready stayed unknown for the whole 20 us run in Icarus (unknown = 1341, all from that case, run by hand on the previous RTL). The enable was a continuous assignment, which settled at 0 before the synchroniser's process waited on its falling edge, so the synchroniser was never cleared and the counter never left its unknown state. The enable is now computed in an always_comb block, which the language runs once at time zero after every process has started, and seq_reset prints unknown = 0 (`signoff sim`, tt, RTL). The synthesized flip-flops clear on the level, so the netlist and the silicon were never affected, and the wake bench, which cosimulates the RTL, gave the same release at 1.378 us and ready at 1.628 us after the change (tt, schematic).

## Output common mode on slow power-on ramps: a supply level on bias_ok

On power-on ramps slower than the ramp detector sees, bias_ok rose once the tails carried their current, near 0.6 to 0.9 V, and ready followed it. The QFG nodes met their row, but the CMFB could not hold the output common mode at that supply. The startup_slow bench on the 100 us ramp gave 74.1 mV at fast_hot and 24.1 mV at tt, and `make ramps` gave 74.3 and 33.0 mV on the 300 us ramp, against 25 mV.

We first measured how much supply the CMFB needs. The 100 us ramp was rerun with the waveforms written out (a trial copy of the startup_slow deck, not kept, schematic with integ_a2 extracted, before the change). The worst output common-mode error from the moment the supply passed a given level to the end of the run was:

| supply passed | tt | fast_hot |
|---|---|---|
| 0.70 V | 25.7 mV | 67.6 mV |
| 0.75 V | 16.1 mV | 48.2 mV |
| 0.80 V | 8.4 mV | 26.4 mV |
| 0.85 V | 8.4 mV | 10.0 mV |

From 0.85 V on the error is the settled one at both corners. The level must therefore lie above about 0.85 V at fast_hot and below 1.14 V, less a margin for mismatch and ripple, at slow process and any temperature.

The bias block now holds bias_ok low until 3/7 of vdd, from a divider of seven equal rhigh segments (about 1 uA), exceeds the VGS of a 2u/20u nMOS that a 0.9 uA copy of the reference feeds. That nMOS runs near its zero-temperature-coefficient current, so the level moves with the process and hardly with temperature. The divider's ratio is set by matched segments and does not follow the resistor corner. A pMOS switch on enb at the top of the divider opens in power-down, and an open switch reads as a low supply. The ramp detector stays, since the supply can keep rising well past any level. Levels from a dc sweep of the bias block alone (trial deck, schematic, trim 100):

| process, temperature | level |
|---|---|
| ss, -40 C (slow_cold) | 1.031 V |
| ss, 85 C | 1.039 V |
| tt, -40 / 27 / 85 C | 0.963 / 0.965 / 0.967 V |
| ff, -40 C | 0.895 V |
| ff, 85 C (fast_hot) | 0.897 V |

With 10 mismatch seeds (the same dc sweep through `signoff sim --samples 10`) the level spans 1.018 to 1.042 V at slow_cold (sigma 6.7 mV), 0.954 to 0.974 V at tt (sigma 5.9 mV) and 0.887 to 0.907 V at fast_hot (sigma 5.6 mV). The highest sample lies 93 mV below the lowest supply of the supply bench at slow_cold (1.14 V less 5 mV of ripple).

Attempts, each judged by the same dc sweep:

- Divider of 3/7 with its switch at the bottom, on en: 0.955 V at tt, 1.023 V at slow_cold and 0.881 V at fast_hot. Dropped, because an open bottom switch leaves the tap at vdd and reads as a supply that is up.
- Divider of 5/12 with the switch at the top: 0.995 V at tt, 1.065 V at slow_cold, 0.925 V at fast_hot and 1.071 V with ss at 85 C. Dropped, because ss at 85 C would keep only 69 mV from the lowest supply before mismatch, while fast_hot had more room than it needs.
- Divider of 3/7 with the switch at the top, kept.

| startup_slow, schematic with integ_a2 extracted | release at vdd | nodes from ready | output cm from ready |
|---|---|---|---|
| 100 us ramp, tt | 0.983 V | 0.63 mV | 7.9 mV |
| 100 us ramp, slow_cold | 1.049 V | 0.96 mV | 5.7 mV |
| 100 us ramp, fast_hot | 0.917 V | 0.86 mV | 10.0 mV |
| 300 us ramp, tt (make ramps target, run once) | 0.971 V | 0.54 mV | 7.7 mV |
| 300 us ramp, fast_hot (make ramps target, run once) | 0.903 V | 0.57 mV | 9.8 mV |

Both rows that were listed for the output common mode on slow ramps (startup_slow_long_cm and slow_ramp_cm) are met and have left signoff/pending. The 300 us ramp at slow_cold and the 1 ms ramps were not rerun. The release on a ramp comes 6 to 20 mV above the dc level, because the release follows bias_ok by 20 clocks and the tap lags the supply.

The supply bench at slow_cold with 10 mismatch seeds (`signoff sim --samples 10`), where the supply comes closest to the level, kept bias_ok and ready high in every sample, with ready 1.82 to 1.88 us after enable and every QFG node within 6.95 mV of vqb.

Benches that the bias feeds at start-up, rerun at tt, slow_cold and fast_hot with `signoff sim`, schematic with integ_a2 extracted:

| row, worst point | tt | slow_cold | fast_hot |
|---|---|---|---|
| wake_release / wake_ready | 1.44 / 1.69 us | 1.57 / 1.82 us | 1.38 / 1.63 us |
| wake_cm_at_ready / wake_amplitude_at_ready | 0.24 mV / 0.007 dB | 0.31 mV / 0.015 dB | 0.19 mV / 0.003 dB |
| startup / startup_qfg / startup_ready | 7.63 mV / 0.0001 mV / 13.19 us | 5.38 mV / 0.00003 mV / 12.94 us | 9.66 mV / 0.0002 mV / 13.44 us |
| startup_slow_qfg / startup_slow_cm (50 us ramp, RC rise) | 0.54 / 7.73 mV | 0.50 / 5.49 mV | 0.55 / 9.77 mV |
| startup_slow_long_qfg / startup_slow_long_cm (100 us ramp) | 0.63 / 7.91 mV | 0.96 / 5.70 mV | 0.86 / 10.00 mV |
| supply_bias_ok / supply_ready / supply_qfg | 0 / 0 / 5.28 mV | 0 / 0 / 6.89 mV | 0 / 0 / 4.33 mV |
| function / function_ready | 62.84 dB / 1.69 us | 65.05 dB / 1.82 us | 60.36 dB / 1.63 us |
| qfg_hold / qfg_hold_mismatch | 0.65 / 0.49 mV | 0.67 / 0.78 mV | 0.57 / 0.55 mV |
| power | 212.96 uW | 183.91 uW | 252.30 uW |
| gm_cell margins and integrator_gain | as before | as before | as before |

The level costs the wake 60 ns at tt and 130 ns at slow_cold (1.38 and 1.44 us to the release before), while the divider's tap settles after enable. The divider and the comparator draw about 2 uA, which shows as 2.1 uW at tt in the power row. The gm_cell bench gave the same margins and gain as in the table of benches after the replica change, since the bias's replicas did not change.

## Power-down current with the synthesized sequencer

`make gates` synthesizes rtl/essgmf_seq.sv with Yosys onto the kit's standard cells at the typical Liberty (106 cells, 23 of them flip-flops, 1985 um2 by the Liberty's areas) and writes build/seq/essgmf_seq.sp, a subcircuit of the kit's transistor cells, with tools/gates_to_spice.py. The netlist is not placed or routed, so it carries no wire loads. The cells it uses are listed in signoff/essgmf.toml as kit cells, and the converter stops if the synthesis picks a cell that is not listed. The pd bench now holds this subcircuit with its clock running and en low, so qfg_rst comes from the sequencer's own reset state through the IP's drivers, and a 0 V source in its supply gives its share of the vdd pin.

| pd bench, schematic with integ_a2 extracted | before (qfg_rst from a source, bias without the supply level) | with the synthesized sequencer | of which the sequencer |
|---|---|---|---|
| tt | 0.013 uA | 0.230 uA | 0.216 uA |
| slow_cold | 0.00016 uA | 0.181 uA | 0.181 uA |
| fast_hot | 0.416 uA | **1.576 uA** | 1.150 uA |

The row (1 uA) is missed at fast_hot. With the clock stopped the sequencer still drew 0.832 uA there (a trial copy of the pd deck with the clock source at 0 V, not kept), so 0.83 uA is the leakage of its 106 cells at ff, 85 C and 1.32 V, and 0.32 uA is the clock gate's own clock buffers toggling at 16 MHz. The architecture's budget of 0.2 uA for the logic does not hold for the kit's cells at fast_hot, and stopping the clock ahead of the clock gate would not be enough on its own.

A power switch on the sequencer's supply would meet the row. In a trial (a 4u/0.13u pMOS from vdd, gated by a kit inverter on en, with 1 pF of MIM on the switched supply, pd deck copy not kept) the pd bench gave 0.441 uA at fast_hot, 0.015 uA of it through the switch. In that trial qfg_rst collapsed to 0 V in power-down, so the QFG switches opened, which the IP must not allow. A second trial also replaced the IP's qfg_rst drivers with a kit or2 and nor2 that take enb (a trial copy of cells/essgmf.sp, pd deck from 2 to 4 us). It gave 0.442 uA at fast_hot, with rst at 1.32 V and rstb at 0 V throughout power-down, and ready at 6 mV. These trials were not kept. The switch that was then built is described below ("Power switch on the sequencer's supply").

The pd bench now averages from 2 to 4 us (32 clock periods), because the kit's cells take about 15 minutes for the former 10 us at slow_cold. The average over 5 to 10 us at fast_hot was 1.578 uA, against 1.576 uA over 2 to 4 us.

## Supply power with the sequencer running

The power bench was meant to hold the same subcircuit with en high and average the supply over four refresh periods of 24 clocks after ready. ngspice stops with "timestep too small" at a node of the flip-flops soon after the sequencer leaves reset. On the synthesized sequencer alone at tt (a trial deck with en and bias_ok from sources, not kept):

- trapezoidal integration stopped at 2.13 us, 0.13 us after the release,
- gear stopped at 1.03 us, and gear with maxord=2 at the same point,
- trapezoidal with reltol=1e-4 passed ready at 2.25 us and stopped at 3.19 us,
- gear with reltol=1e-4 passed ready at 2.25 us and stopped before 4 us, after about 4 minutes of run time,
- KLU had not reached 12 us after 10 minutes and was stopped.

The power bench therefore still runs without the sequencer, and the clock power is not in the power row. In the trapezoidal run with reltol=1e-4 the sequencer drew 10.1 uA on average over the 12 clock periods from 2.31 to 3.06 us, after ready, which is 12.1 uW at 1.2 V. That window is shorter than a refresh period, so the figure is only a guide. Added to the power bench's 212.96 uW at tt (schematic with integ_a2 extracted) it gives about 225 uW against 270 uW. This part stays listed in signoff/pending.

## Load headroom at slow MOS, fast passives, 85 C and 1.14 V

The crossings run gave M2 -46.1 mV at this crossing with trim 100 and the input at vcm (gm_cell bench, schematic). Over the bench's sweep of trim and input common mode the worst was M2 -51.8 mV and M1 -6.8 mV, both at trim 111. We made three attempts, recorded below, and kept the third.

### Budget

The gm_cell bench's operating point at the crossing (trim 100, input at vcm, schematic) gives:

| quantity | value |
|---|---|
| vcm | 0.721 V |
| output at the swing peak (outp) | 0.771 V |
| left above it for M1 and M2 | 0.369 V |
| M1 VSDsat (VSG 0.565 V, threshold 0.360 V) | 0.220 V |
| M2 VSDsat (threshold 0.413 V with body effect) | 0.192 V |
| shift cmi - vqb | 0.220 V |

M1's margin plus M2's margin is vdd less the output and both saturation voltages, -42.9 mV here, and the shift only moves margin between the two. vcm is higher here than at any project corner (0.68 V at slow_cold, 0.64 V at fast_hot), because slow nMOS need more VGS and the replica's extra overdrive grows with temperature. It cannot come down, since the tail keeps only 13.2 mV at trim 111 with the input 30 mV low. The fix therefore has to lower the loads' saturation voltages, which a wider M1 and a shorter M2 at the same gate area both do. The tail and the pair were left alone.

Each attempt below was judged on the gm_cell bench (schematic) at the crossing, through the crossings configuration, and at tt, slow_cold and fast_hot over the sweep of trim and input common mode. "Sum" is M1 plus M2 at the crossing with trim 111, where the load devices are worst.

### Attempt 1: M2 shorter at the same gate area

M2 went from 4u/0.5u to 8u/0.25u, and we then tried 11u/0.18u and 15u/0.13u. Every size keeps 2 um2 of gate, so the tunnelling drift stays where it was. A lower VSG on M2 lifts M1's drain, and M2's own saturation voltage falls with it.

| M2 | sum at the crossing, trim 111 | M1 / M2 at the crossing, trim 100 | noise factor at tt |
|---|---|---|---|
| 4u/0.5u (before) | -58.6 mV | 3.2 / -46.1 mV | 8.62 |
| 8u/0.25u | -18.8 mV | 63.9 / -70.1 mV | 8.84 |
| 11u/0.18u | -9.9 mV | 78.6 / -77.1 mV | 8.88 |
| 15u/0.13u | -5.4 mV | 81.9 / -77.0 mV | 8.90 |

The margins with 8u/0.25u, worst over the sweep at each corner:

| corner | tail | pair | M1 | M2 | integrator gain | noise factor |
|---|---|---|---|---|---|---|
| crossing, trim 100, input at vcm | 55.3 mV | 86.1 mV | 63.9 mV | -70.1 mV | 33.1 dB | 8.29 |
| crossing, worst | 13.2 mV | 54.5 mV | 56.6 mV | -75.4 mV | | |
| tt | 16.4 mV | 61.9 mV | 92.4 mV | 59.9 mV | 36.2 dB | 8.84 |
| slow_cold | 15.2 mV | 158.4 mV | 94.0 mV | 43.7 mV | 39.4 dB | 9.84 |
| fast_hot | 17.0 mV | -26.8 mV | 87.8 mV | 152.0 mV | 33.8 dB | 8.24 |

The integrator gain rose a little, because M1 left the edge of saturation. The sum stays negative at trim 111 with every size, and under 0.18 um M2 gained little while its gate current at tt rose from 7.6 to 11.6 pA. M2 alone cannot clear the crossing, so the attempt was dropped on its own and its 11u/0.18u size was carried into the next two.

### Attempt 2: M1 at L = 1.5 um

M1 went from 8u/2u to 8u/1.5u, with the CMFB diodes (xd, xdd) and the vqb replica's M1 (xm1r) shortened alike so that the load current keeps its ratio, and with M2 at 11u/0.18u. The shift was not changed.

| corner | tail | pair | M1 | M2 | integrator gain | noise factor |
|---|---|---|---|---|---|---|
| crossing, trim 100, input at vcm | 55.3 mV | 86.1 mV | 74.1 mV | -53.4 mV | 33.5 dB | 10.18 |
| crossing, worst | 13.2 mV | 54.5 mV | 69.3 mV | -58.2 mV | | |
| tt | 16.4 mV | 61.9 mV | 103.6 mV | 72.2 mV | 36.0 dB | 10.90 |
| slow_cold | 15.2 mV | 158.4 mV | 95.1 mV | 64.1 mV | 38.9 dB | 12.14 |
| fast_hot | 17.0 mV | -26.8 mV | 107.0 mV | 157.2 mV | 33.6 dB | 10.15 |

The sum at trim 111 came to 11.1 mV, enough for a smaller shift to share out. But the input-referred noise at 100 kHz rose from 95.7 to 107.6 nV/rtHz at tt, because M1 dominates the noise factor, and a shorter gate at the same width raises both its transconductance and its flicker noise. The attempt was dropped for the noise.

### Attempt 3: M1 twice as wide (kept)

M1 is now 16u/2u, drawn as two 8 um fingers, with M2 at 11u/0.18u. The CMFB diodes went to 8u/2u and the vqb replica's devices to three of the new loads (xm1r 48u/2u in six 8 um fingers, xm2r 33u/0.18u in three), so that every copy keeps the loads' finger width and current density. Four 4 um fingers for M1 gave the same margins within about 2 mV, and the 8 um fingers were kept because the drawn rows then keep their order. The sum at trim 111 came to 33 mV, and the shift was then cut by shortening xrq from 80 to 62 um, which balances M1 and M2 at the crossing.

| corner | tail | pair | M1 | M2 | integrator gain | noise factor |
|---|---|---|---|---|---|---|
| crossing, trim 100, input at vcm | 55.3 mV | 86.1 mV | 24.2 mV | 17.7 mV | 33.5 dB | 8.22 |
| crossing, worst | 13.2 mV | 54.5 mV | 20.0 mV | 14.1 mV | | |
| tt | 16.4 mV | 61.9 mV | 49.6 mV | 146.3 mV | 35.7 dB | 8.83 |
| slow_cold | 15.2 mV | 158.4 mV | 45.1 mV | 131.3 mV | 38.5 dB | 9.81 |
| fast_hot | 17.0 mV | -26.8 mV | 50.2 mV | 235.8 mV | 33.5 dB | 8.22 |
| fast_hot at 1.14 V (load_m1_saturation_low_supply) | | | 43.3 mV | 65.2 mV | | |

Before the change the same points gave M1 33.7, 51.8 and 15.9 mV and M2 83.0, 54.0 and 186.7 mV at tt, slow_cold and fast_hot, and M1 9.1 mV at fast_hot with 1.14 V. The noise factor at tt rose from 8.62 to 8.83 (95.7 to 96.8 nV/rtHz at 100 kHz). M2's drift at fast_hot fell from 0.042 to 0.034 mV/us, because the smaller shift lowers its gate drive. The tail and pair figures are unchanged, since neither the nMOS devices nor vcm moved.

### Layout and benches after the change

integ_a2 was redrawn with the new M1, M2 and CMFB diode sizes. At L = 0.18 um a device's gate contact lies only 0.28 um from its source and drain contacts, and the gate's drop beside the source's broke Metal2 and Via2 spacing (M2.b, V2.b). The layout script now carries the gate of each M2 and its dummies on Metal1 past the end of the channel to above the drain (or the source, for the dummies) and takes the via there. `signoff run signoff/integ_a2.toml` passes (DRC in both decks, LVS, extraction). The cell grew from 15,261 to 16,508 um2, since the QFG row is now 11 um high and the load row 8 um, and the area row went from 97,705 to 104,906 um2.

The benches below ran through `signoff sim` with integ_a2 extracted and the other blocks from their schematics.

| row, worst point | tt | slow_cold | fast_hot |
|---|---|---|---|
| f3db (over temperature) | 0.887 MHz | 0.762 MHz | 1.281 MHz |
| dc_gain | -0.29 dB | -0.21 dB | -0.38 dB |
| dc_gain_input_cm | -0.34 dB | -0.27 dB | -0.42 dB |
| hd3 | -51.1 dBc | -48.4 dBc | -52.6 dBc |
| cmfb_pm / cmfb_pm_trim | 61.1 / 60.7 deg | 63.6 / 63.0 deg | 58.6 / 58.3 deg |
| cmfb_pm_a2 mismatch, tied / released | 63.2 / 69.7 deg | 65.2 / 69.8 deg | 60.7 / 69.1 deg |
| wake_cm_at_ready | 0.24 mV | 0.24 mV | 0.23 mV |
| wake_release / wake_ready | 1.38 / 1.63 us | 1.44 / 1.69 us | 1.38 / 1.63 us |
| noise | 248.3 uV | | |
| power | 211.0 uW | | |
| pd_current | | | 0.599 uA |
| qfg_hold / qfg_hold_mismatch | 0.57 / 0.53 mV | 0.48 / 0.47 mV | 0.68 / 0.57 mV |
| supply_qfg | | | 2.94 mV |
| startup_slow_qfg / startup_slow_cm | 0.42 / 7.86 mV | 0.38 / 4.85 mV | 0.36 / 10.67 mV |
| startup_slow_long_qfg / startup_slow_long_cm | 2.82 / 8.04 mV | 3.14 / 5.03 mV | 2.45 / 12.59 mV |
| startup / startup_ready | | | 10.56 mV / 13.44 us |
| function (two tones) | | | 60.4 dB |
| integrator_cm_mismatch | | 9.5 mV | 14.6 mV |

Against the table of benches after the replica change, noise rose from 237.0 to 248.3 uV at tt, which the wider M1 costs, and the 300 uV row holds. The power-down current at fast_hot rose from 0.416 to 0.599 uA, from the leakage of the wider loads and replica, and the 1 uA row holds. The CMFB phase margins rose by up to 4.4 deg (slow_cold), and the other figures moved by 0.1 dB or 0.01 MHz at most. The gm_cell bench at the other crossings, at trim 100 with the input at vcm, is in the crossings document. The refresh bench was not run after this change, the function, startup and supply benches only at fast_hot, and the offset bench only at slow_cold and fast_hot.

The case stays outside CI, because a project row cannot change the process or the passives, and a corner added to signoff/essgmf.toml would run every row there. The load_m1_saturation and load_m2_saturation rows apply at every corner of the crossings configuration, so they judge the case at trim 100 whenever `make crossings` runs, and over their whole sweep when the gm_cell bench runs alone there (`signoff sim crossings/crossings.toml gm_cell --corner slow_fastrc_hot --schematic`).

### Slow power-on ramps

The change also brought startup_slow_long_cm within its row. On the 100 us ramp at fast_hot the startup_slow bench gave 74.1 mV with the previous cells and 12.6 mV with the new ones, both run here on the same point (shape 0, t_ramp 100 us, integ_a2 extracted). The release still comes with the supply at 0.68 V. What changed is the load stack, which now needs less headroom, so the CMFB holds the output common mode while the supply rises after ready. We did not probe the transient further. The row leaves the pending list.

The 300 us ramp of `make ramps` (startup_ramps, run alone at tt and fast_hot) gave an output common mode 7.8 mV off vcm at tt and 12.8 mV at fast_hot from ready, against 33.0 and 74.3 mV before, with the nodes within 2.8 and 0.9 mV of vqb. The release came at 0.605 and 0.665 V of supply, as before. The 300 us ramp at slow_cold and the 1 ms ramps were not rerun, so slow_ramp_cm stays listed with these figures.

## Power switch on the sequencer's supply

The sequencer now runs from its own supply, vddseq, which a header pMOS (8u/0.13u, two fingers) opens whenever en is low. The switch, its gate drive, 2 pF of cap_cmim on vddseq and the ready gate form cells/seq_supply.sp, which is placed beside the sequencer at the top level. The benches hold it in benches/sequencer_gates.sp (pd) and in benches/sequencer.sp (the co-simulated benches, where the switch has no load and ready passes the same gate).

An unpowered sequencer can leave anything on qfg_rst and ready, so neither is trusted while the sequencer is held in reset:

- essgmf's drivers take seq_hold, the NAND of en and bias_ok, on the always-on supply. rst is qfg_rst OR seq_hold (sg13g2_or2_1) and rstb is their NOR (sg13g2_nor2_1), so the QFG gates are tied in power-down and until bias_ok rises. The ports of essgmf did not change.
- ready is the AND of the sequencer's ready, bias_ok and en (sg13g2_and3_1 in seq_supply). bias_ok rather than en alone is used because the sequencer's flip-flop outputs follow vddseq as it rises, before their reset takes hold. In a trial of the sequencer alone on the switch (deck not kept) its own ready reached 0.55 V at tt and 0.49 V at slow_cold as vddseq came up, while the gated ready stayed below 1 mV (0.83 mV at tt with en alone on the gate, 0.17 mV at slow_cold with bias_ok added).
- The switch's gate is pulled down through a 0.3u/8u nMOS, so vddseq rises over several ns instead of in one step. In a short copy of the trial at tt, 5.3 ns after en rose, vddseq was at 0.66 V and the switch carried 0.78 mA. The pull-up is a plain 0.5u/0.13u pMOS, so the switch opens at once when en falls.

| pd bench, schematic with integ_a2 extracted | before (sequencer on vdd) | with the switch | of which the switch, sequencer and ready gate |
|---|---|---|---|
| tt | 0.230 uA | 0.0140 uA | 0.0005 uA |
| slow_cold | 0.181 uA | 0.0004 uA | 0.00002 uA |
| fast_hot | **1.576 uA** | 0.460 uA | 0.034 uA |

pd_current is met at every corner and has left signoff/pending. vddseq sits at 10 to 80 mV in power-down. The pd bench now prints rst, rstb and ready over the power-down window as two project rows, pd_gates_tied and pd_ready_low, and both read 0 at the three corners.

### Supply droop at 16 MHz

The sequencer alone on the switch, with en and bias_ok from sources and the clock running (trial deck, kept out of the project), ran counting at slow_cold until ngspice stopped at 1.28 us. From 0.5 us to the stop, vddseq dropped by 67 mV at most on the clock edges, 2.5 mV on average, and the switch carried 8.4 uA on average. With 1 pF instead of 2 pF the droop was 124 mV at tt (the same deck, stopped at 2.06 us), so the capacitor was doubled. The switch itself barely matters for the droop, because each edge's charge is drawn in well under its RC time. The 16 MHz logic has a wide timing margin, and the drop is common to clock and data.

### Power-up of the switched supply

The pd bench first ran on into a power-up, with en rising at 4 us. ngspice stopped with "timestep too small" at node en 1.6 ns after en rose with a kit inverter on the switch's gate, and 4 ns after it with the soft start. With method=gear and reltol=1e-4 (a copy of the deck, not kept) it passed the power-up and stopped later at a clock edge of the counter, at 4.19 us at tt and 4.25 us at fast_hot. Up to the stop rst stayed above 1.1999 V at tt and 1.3198 V at fast_hot, rstb below 5.2 mV and 2.7 mV, and ready below 0.14 mV and 0.05 mV, with vddseq back at 1.318 V at fast_hot. At slow_cold the copy with gear found no operating point, so the power-up there was seen only on the sequencer alone (the droop trial above), where the gated ready stayed at 0.17 mV. The pd bench in CI keeps en low, so that it runs through at every corner.

### Benches after the change

Every bench that holds essgmf or the sequencer was rerun at tt, slow_cold and fast_hot with `signoff sim` (power at tt only), schematic with integ_a2 extracted. The qfg bench drives essgmf_core directly and ran without its mismatch samples. The refresh bench's copy of the drivers now uses the same or2 and nor2.

| row, worst point | tt | slow_cold | fast_hot |
|---|---|---|---|
| pd_current | 0.0140 uA | 0.0004 uA | 0.460 uA |
| pd_gates_tied / pd_ready_low | 0 / 0 | 0 / 0 | 0 / 0 |
| wake_release / wake_ready | 1.440 / 1.691 us | 1.565 / 1.816 us | 1.378 / 1.628 us |
| wake_cm_at_ready / wake_amplitude_at_ready | 0.24 mV / 0.007 dB | 0.31 mV / 0.015 dB | 0.19 mV / 0.003 dB |
| function / function_ready | 62.89 dB / 1.69 us | 64.95 dB / 1.82 us | 60.34 dB / 1.63 us |
| startup / startup_qfg / startup_ready | 7.63 mV / 0.0001 mV / 13.19 us | 5.38 mV / 0.00003 mV / 12.94 us | 9.66 mV / 0.0002 mV / 13.44 us |
| startup_slow_qfg / startup_slow_cm (50 us ramp, RC rise) | 0.50 / 7.73 mV | 0.50 / 5.49 mV | 0.53 / 9.77 mV |
| startup_slow_long_qfg / startup_slow_long_cm (100 us ramp) | 0.63 / 7.92 mV | 0.96 / 5.70 mV | 0.86 / 10.00 mV |
| supply_bias_ok / supply_ready / supply_qfg | 0 / 0 / 5.30 mV | 0 / 0 / 6.87 mV | 0 / 0 / 4.33 mV |
| refresh_restore | 0.049 mV | 0.058 mV | 0.103 mV |
| qfg_hold | 0.65 mV | 0.67 mV | 0.57 mV |
| power | 212.96 uW | | |

The release and ready times are those before the change to within 10 ns. The largest change among the other rows is refresh_restore at slow_cold, from 0.051 to 0.058 mV. The model bench at tt gave model_f3db = 0.19% with the new drivers. The hold bench (`make hold`) keeps its own copy of the former buffer and inverter and was not rerun.

### The running sequencer on its switch: solver attempts

The power bench still runs without the synthesized sequencer. A deck of the sequencer alone on seq_supply, with en high from the start, bias_ok rising at 0.2 us, the 16 MHz clock and `tran 1n 10u`, was tried at tt (trial decks, not kept). Every run stopped with "timestep too small":

| attempt | stopped at |
|---|---|
| default options (trapezoidal) | 0.20 us, as bias_ok rose |
| method=gear, reltol=1e-4 | 1.34 us |
| rshunt=1e11 | 0.50 us |
| reltol=5e-3, vntol=5e-5, abstol=1e-11, rshunt=1e11 | 0.81 us |
| en from an ideal source instead of 1 kOhm | 0.47 us |
| clock from a sine through two kit inverters, so no breakpoints | 0.31 us |
| 2 fF on every net of the sequencer, with gear and reltol=1e-4 | not finished after 10 minutes, stopped |

The node that ngspice names moved from en to bias_ok when en was made a source, so it names the first node of the deck that fails to converge and not the cause. The steps collapse to about 1e-21 s on clock edges and on bias_ok's edge, with no warning from the models, which points at a switching event of the kit's MOS models in the cells rather than at the bench's sources or step limits. The sequencer alone already takes longer than the 5 minutes that the power bench may take with the whole filter, so power_synthesized_sequencer stays in signoff/pending.

## seq_tb after the supply level

The first whole run after the supply level was merged failed seq_bench at tt with 3 failures (CI run of commit 1681be5). seq_tb lowers vdd to 0.95 V and expects the model's bias_ok to fall, and the model's default vdd_min was still 0.49 V, the level that the model bench measured on the transistors before the supply level was added. The model's defaults are now the tt figures of the model bench on the present circuit (vdd_min 0.958 V), and seq_tb lowers vdd to 0.90 V, so the check no longer rests on a margin of a few mV. seq_tb then printed 521 checks and 0 failures (`signoff sim`, tt, RTL with the model).

## make ramps on the present circuit

`make ramps` was run whole once on commit 8f27ae5 (the supply level on bias_ok, the loads of the crossing fix and the sequencer's power switch together; its circuit is that of f75508d), each corner's two ramps in parallel. Every ramp meets the startup_slow rows' 10 mV for the QFG nodes and 25 mV for the output common mode from ready, so slow_ramp_cm has left signoff/pending.

| make ramps, schematic with integ_a2 extracted | release at vdd | nodes from ready | output cm from ready |
|---|---|---|---|
| 300 us ramp, tt | 0.971 V | 0.42 mV | 7.9 mV |
| 300 us ramp, slow_cold | 1.037 V | 0.38 mV | 4.9 mV |
| 300 us ramp, fast_hot | 0.903 V | 0.40 mV | 10.7 mV |
| 1 ms ramp, tt | 0.967 V | 0.42 mV | 7.8 mV |
| 1 ms ramp, slow_cold | 1.032 V | 0.38 mV | 4.8 mV |
| 1 ms ramp, fast_hot | 0.899 V | 0.40 mV | 10.6 mV |

The release now comes at the supply level whatever the ramp's length, so the figures hardly move from the 100 us ramp of the CI rows. Before the supply level, on the same cells as the bias replicas of "Tail and load headroom", the 1 ms ramp gave 30.3 mV at tt, 26.3 mV at slow_cold and 74.3 mV at fast_hot with the release at 0.60 to 0.66 V (the rerun whose 1 ms runs ended after its session, repeated once).

## Output noise against the 200 uV stretch

The output noise was 248 uV at tt against the 200 uV stretch (CI's run of f75508d, extracted), with a noise factor of 8.8 and 96.7 nV/sqrt(Hz) at the input of one cell (gm_cell bench, tt, schematic). A .noise run of the whole filter at tt with every device's contribution printed (a scratch copy of the noise bench, schematic) put the loads M1 at 74% of the output noise power (60% their channel noise, 14% their gate noise), the degeneration resistors at 9%, the lower input devices at 11% and the tails at 10%. Flicker noise was under 6% of the total, since most of the integrated noise lies near the cutoff. M1's noise current reaches the output undivided, so its share falls with its own gm and with a larger Gm. Scaling the capacitors and the currents together would need about 1.54 times the filter's current for 200 uV, which the 270 uW row does not allow.

We made three recorded attempts, each judged at tt on the noise bench and over every margin row (gm_cell bench) at tt, slow_cold and fast_hot and at the five crossings of crossings/crossings.toml, all on the schematic. The third is kept.

### Attempt 1: M1 at 16u/4u

M1 from 16u/2u to 16u/4u in the gm_cell and in the vqb replica (48u/4u): noise factor 5.25 and 74.7 nV/sqrt(Hz), and 219.6 uV at the filter's output (noise bench, tt). Integrator gain 36.8 / 40.4 / 34.1 dB and every margin row met at tt, slow_cold and fast_hot except pair_saturation, which stays at -26.8 mV. At slow MOS, fast passives, 85 C and 1.14 V M2 falls to -65.1 mV at trim 100 while M1 has 103.7 mV. At trim 111 the two together have -9.6 mV there (M1 35.8, M2 -45.4 mV, with the CMFB diodes at 8u/4u as well), so no shift of vqb can save both. Not kept.

### Attempt 2: M1 at 16u/3u with the shift re-centred

M1, the CMFB diodes (xd, xdd) and the replica's M1 (xm1r) at L = 3 um, and the replica's resistor xrq shortened from 62 to 52 um, which shares the 11 mV that M1 and M2 have together at the crossing. Each half micron of M1's length costs about 22 mV of that sum.

| corner | tail | M1 | M2 | integrator gain | noise |
|---|---|---|---|---|---|
| tt | 16.4 mV | 35.2 mV | 140.0 mV | 35.7 dB | 231.9 uV |
| slow_cold | 15.2 mV | 28.9 mV | 129.8 mV | 38.5 dB | |
| fast_hot | 17.0 mV | 38.6 mV | 224.7 mV | 33.5 dB | |
| slow MOS, fast passives, 85 C, 1.14 V | 13.2 mV | 9.7 mV | 1.7 mV | 33.3 dB | |
| slow MOS, fast passives, -40 C, 1.14 V | 8.4 mV | 9.1 mV | 161.5 mV | 37.8 dB | |

Noise factor 7.31 and 88.1 nV/sqrt(Hz). The headroom at the crossing leaves no room for a longer M1, and 231.9 uV is 16% over the stretch. Not kept.

### Attempt 3: less degeneration with larger capacitors (kept)

The degeneration resistor went from 50.8 to 25 um, which raises Gm from 15.6 to 19.8 uS at the same current, so every load's noise current is referred to the input through a larger Gm. Each integrator's node capacitance grew by the same 1.27 for the same cutoff, and the capacitors became arrays of equal units (below). M1 went to 16u/2.5u (CMFB diodes and xm1r alike), and xrq to 56 um, which balances M1 and M2 at the crossing. Power does not change.

| corner | tail | M1 | M2 | integrator gain |
|---|---|---|---|---|
| tt | 24.3 mV | 40.4 mV | 144.7 mV | 36.0 dB |
| slow_cold | 23.7 mV | 34.9 mV | 132.3 mV | 39.0 dB |
| fast_hot | 24.2 mV | 42.5 mV | 231.7 mV | 33.6 dB |
| slow MOS, fast passives, 85 C, 1.14 V | 20.3 mV | 13.3 mV | 9.1 mV | |
| fast MOS, 85 C, 1.14 V | 23.3 mV | 35.8 mV | 61.0 mV | |
| slow MOS, fast passives, -40 C, 1.14 V | 16.7 mV | 13.4 mV | 165.7 mV | |
| fast MOS, slow passives, 85 C | 32.2 mV | 70.2 mV | 191.5 mV | |
| fast MOS, slow passives, -40 C | 28.5 mV | 61.4 mV | 352.7 mV | |

Every margin is the worst over trim 000, 100 and 111 and the input common mode vcm +/- 30 mV. `make crossings` on the kept circuit, with the four integrators extracted, met every row at the six crossings (doc/crossings.md), once the power-down operating point converged there (below). pair_saturation stays at -25.4 mV at fast_hot (trim 000, input 30 mV high), near its -26.8 mV before. The noise is 190.9 uV at tt on the schematic and 188.2 uV with the four integrators extracted (noise bench). The costs:

- HD3 rises with the smaller degeneration, from -51.1 to -44.9 dBc at tt (hd3 bench, extracted) and to -41.4 dBc at slow_cold (schematic), against the -35 dBc row.
- The 2/gm part of 1/Gm grows, so the cutoff spreads more with process and temperature: 0.759 to 1.306 MHz over the corners and their temperatures, against 0.758 to 1.290 MHz before (ac bench, schematic).
- The CMFB loops lose up to 3.5 degrees: 55.1 degrees worst at fast_hot (cmfb bench, schematic).
- The MIM area grows by the same 1.27.

noise_200uv leaves the pending list.

## Supply power with the routed sequencer

The power bench is now a command bench with two parts, both at tt:

- The whole filter with the sequencer co-simulated, as the co-simulated benches place it (the Icarus model, its power switch and ready gate, and the 16 MHz clock). en rises at 0.5 us. The supply is averaged over two refresh periods of 24 clocks (3 us) from 0.25 us after ready, and each of the two periods is also averaged alone to show that the current has settled. The VDD pin and the reference pin are counted as before, so the switch and the ready gate are in this part.
- The routed sequencer, from OpenSTA's report_power (below), because ngspice stops on its kit cells even with each net's wire capacitance.

`make routed` runs the stock OpenROAD flow of the seq_flow bench into build/seq_flow, and tools/gates_to_spice.py writes the routed netlist in the kit's transistor cells with one grounded capacitor per net, set to that net's total in the SPEF (build/seq/essgmf_seq_routed.sp). `make check` builds it. The routed block has 204 cells, of which 61 are hold buffers (sg13g2_dlygate4sd3_1), 5 are clock-tree buffers and 9 are buffers added in placement, and its 206 nets carry 0.653 pF of wire in total (23.3 fF at most). The flow's netlist holds no fill or tap cells. The seven kit cells that the routed block adds are listed in signoff/essgmf.toml.

### The routed sequencer at transistor level: solver attempts

A trial deck (not kept) ran the routed subcircuit with its net capacitances on seq_supply at tt, with the 16 MHz clock through 50 Ohm, en high from the start through 1 kOhm, bias_ok rising at 0.4 us through 1 kOhm and `tran 1n 6u`. The release would come at about 1.6 us. Every attempt stopped with "timestep too small" at node en:

| attempt | options | stopped at | run time |
|---|---|---|---|
| 1 | default (trapezoidal) | 0.4003 us, as bias_ok opened the clock gate | 1.4 min |
| 2 | method=gear, reltol=1e-4 | 0.719 us | 6.3 min |
| 3 | reltol=1e-4 (trapezoidal) | 0.875 us | 6.9 min |

The wire capacitance alone does not cure the step control. The stops move later with a tighter reltol, but both such runs took over 6 minutes for under 1 us, so a run to two refresh periods after ready would take over half an hour at tt.

The first trial decks wired the routed subcircuit wrongly. The flow writes the module's ports in alphabetical order (bias_ok, clk, en, qfg_rst, ready), and the trial's instance line followed the synthesized order (clk, en, bias_ok, ...), so the clock drove bias_ok. qfg_rst never fell, which showed the fault. The converter now takes the port order (`--ports`) and writes the routed subcircuit with the ports of the synthesized one, and the attempts above were run on that.

### Sequencer power from OpenSTA

Icarus runs the routed netlist with the kit's cell models: en at 0.5 us, bias_ok after the delay that the whole-filter part measured, and a VCD of the 3 us from 0.25 us after ready. OpenSTA reads the typical Liberty (1.20 V, 25 C), the routed netlist, its SDC and SPEF, and the VCD, which annotates all 611 pins. The bench fails if a pin is left without activity from the VCD.

| report_power (uW), power bench at tt | internal | switching | leakage | total |
|---|---|---|---|---|
| sequential | 21.88 | 0.06 | 0.01 | 21.94 |
| combinational | 2.03 | 1.34 | 0.04 | 3.41 |
| clock | 3.58 | 3.38 | 0.002 | 6.96 |
| total | 27.49 | 4.78 | 0.05 | 32.31 |

| power bench at tt, `signoff sim signoff/essgmf.toml power --corner tt` | figure |
|---|---|
| p_filter_uw (schematic with integ_a2 extracted) | 213.26 uW |
| p_seq_uw (routed sequencer, OpenSTA) | 32.31 uW |
| p_uw | **245.57 uW** (at most 270 uW) |
| drift between the two refresh periods | -0.04% |
| ready after enable, whole filter / Icarus run of the routed netlist | 1.691 / 1.656 us |

The filter's part is 0.3 uW above the 212.96 uW of the former bench, which held qfg_rst from a source and had no switch or ready gate. The Liberty gives more than the transistor runs did. The same testbench and OpenSTA script on the synthesized netlist, with no wire loads (a trial, not kept), gave 25.4 uW, of which 22.1 uW is the sequential cells' internal power, where the synthesized sequencer at transistor level drew 11.8 uW after ready (Review of the drawn, modelled and sequenced filter, finding 19). The kit's transistor netlists carry no layout parasitics inside the cells, which may account for part of the difference. This was not examined further, and the larger figure is the one in the row. The routed block draws 6.9 uW more than the synthesized one under OpenSTA, mostly in its clock tree and hold buffers.

signoff gathers a bench's runs from the corners of the rows that read it, so the power bench runs once, at tt, since the power row and the two reported rows for its parts (power_filter and power_sequencer) list tt alone. The bench took 33 s under `signoff sim`. `make routed` adds about 2 minutes of flow on 2 cores ahead of the sign-off. The locked row's about still reads "from a transient average", which now holds for the filter's part only; the reported row power_sequencer says where the sequencer's part comes from. power_synthesized_sequencer has left signoff/pending.

## Refresh line on the quiet output

With the input quiet, the drawn integ_a2 put a line at the refresh frequency on the differential output. For its first 32 refreshes after the release the sequencer ties the QFG nodes for 16 clocks in every 24, so rst and rstb switch every 1.5 us, and each of their edges stepped outn through two capacitors of the extraction, outn to rst (0.438 fF) and outn to rstb (0.120 fF), with nothing alike on outp. In the band below the QFG devices (C_lo) the outn track ran under the whole switch block, 1.0 um from the rst track with an empty track between them, while outp lay 2.0 um away behind outn. The schematic gives no line.

The refresh_line bench runs the whole filter with the sequencer in Icarus and the input held at vcm through the input source, and takes the phasors of the differential output at k x 666.667 kHz (k = 1 to 4) over six refresh periods, from 11 to 20 us, well after the release at 1.4 to 1.6 us, and fails unless qfg_rst rises every 1.5 us inside that window (a copy that assumed 1.4 us failed at tt, as it must). Every harmonic must stay under 5 uV at every corner (refresh_line). The old layout gave 32.91, 19.43, 0.005 and 2.53 uV at tt.

The layout script now places the tracks and spines of the outputs as mirror images about a supply:

- C_lo holds cmd, outp, vdd, outn, cmo, vss, rst and rstb from the bottom up. The vss track runs from its spine to the end of the switch block, between rst and both outputs, and the outputs lie on either side of vdd.
- The band above the input pairs (B_hi) holds vcm, an, bp, cmd, outp, vss, outn, cmo, bn and ap, so that an sees outp as ap sees outn. The old order had bn next to outp (3.15 fF against 0.76 fF from bp to outn).
- The spine zone holds ga_sp, ga_sn, gb_sp, gb_sn, cmi and vdd, then outp and outn with a vss line on each side of each: the vss spine between them and a shield on either side, joined to every vss track. outp's spine used to run beside gb_sn's for 25 um (3.28 fF).

| extracted wiring capacitance (`signoff extract`) | before | after |
|---|---|---|
| outn to rst / rstb | 0.438 / 0.120 fF | 0.0015 fF / none |
| outp to rst / rstb | none | none |
| qfga to rst / rstb | 0.018 / 0.019 fF | 0.018 / 0.019 fF |
| outp to xgb_sn / outn to xgb_sp | 3.276 fF / none | 0.002 fF / none |
| outp / outn, all wiring | 81.68 / 74.45 fF | 84.46 / 83.84 fF |
| half the sum over the other nets of the difference between a net's coupling to outp and its mirror's to outn | 6.58 fF | 2.58 fF |

"None" means that the extraction holds no such capacitor. Most of what remains of the mirror error is between the inputs and the outputs (an to outp 1.19 fF against ap to outn 1.61 fF), because the gate and drain drops of each input device run side by side up to the nearer of their two tracks, and no track order gives the two sides the same run. These nets do not switch, so they add nothing to the line. The outputs' wiring grew to 84.46 and 83.84 fF, which is under 0.4% of the 2.35 pF on each side. The cell grew by 0.5 um in height, to 16,570 um2. `signoff run signoff/integ_a2.toml` gives SIGNOFF PASS on the repaired cell (DRC, LVS, extraction and the planted fault caught), a unity-gain frequency of 1.752, 1.654 and 1.879 MHz at tt, slow_cold and fast_hot (extracted, against 1.755, 1.657 and 1.883 MHz before) and 12.7 um from N+ to the farthest substrate tie (12.2 um before).

| refresh_line (uV, k = 1 / 2 / 3 / 4) | tt | slow_cold | fast_hot |
|---|---|---|---|
| old layout, extracted | 32.91 / 19.43 / 0.005 / 2.53 | not run | not run |
| repaired layout, extracted | 0.148 / 0.089 / 0.001 / 0.011 | 0.145 / 0.071 / 0.001 / 0.009 | 0.156 / 0.117 / 0.001 / 0.015 |
| schematic | under 5e-6 | not run | not run |

These come from `signoff sim signoff/essgmf.toml refresh_line --corner CORNER --samples 0`, with --schematic for the last row. With the repaired layout the 10 mismatch seeds of refresh_line_mismatch give at most 0.199 uV at tt (`--samples 10`). The old layout's run at tt also ran those seeds and gave 34.13 uV at worst, so the line was the wiring's. Mismatch moved the worst harmonic by 1.2 uV on the old layout and by 0.05 uV on the repaired one. The ac bench at tt and 27 C gives f3db = 0.9743 MHz with the repaired integ_a2 extracted and 0.9773 MHz with --schematic, a shift of -0.30% (-0.31% at -40 C and -0.30% at 85 C).

### Floating nets beside the degeneration resistors

The two nets that the extraction leaves floating (net_1_82_2_45 and net_4_92_3_95, 7.8 fF to vss each) are the bodies of the two rppd degeneration resistors. Their names give the lower left corners of the resistors' PolyRes bodies (1.82, 2.45 um and 4.92, 3.95 um), and Magic's .ext file lists them as nodes of the resistor type with the body's area. Magic gives a resistor's body a node of its own, with the body's capacitance to the substrate, and ext2spice writes the resistor with its two ends and the substrate only, so that node keeps only its capacitors. No stray shape is there to tie or remove. The body's capacitance to the substrate is left out of the degeneration nodes in the extracted netlist. Spread along the 26 kOhm resistor, its 7.8 fF gives a time constant of about 0.2 ns, far beyond the filter's band, so we left it as it is.

### Junction of the QFG switch's dummies

The dummies are 0.15 um fingers. The kit's generator draws each end of a finger under 0.3 um as a 0.3 um wide head that holds the contact, so each end has 0.1005 um2 and 1.34 um of perimeter, gate edge included (measured on the GDS, and Magic gives the same for the one terminal it keeps). The kit fills 0.051 um2 and 0.98 um from w. The extraction gave one dummy on each QFG node a source of 1.94 um2 and 20.04 um. That junction is not drawn. Magic merges the source and drain of a device into one terminal when they are the same net, and ext2spice fills the empty terminal with the net's Metal1 area and perimeter, which are 1.94 um2 and 20.04 um on qfga and on qfgb. The dummy that takes it depends on the order in which ext2spice visits the devices (the nMOS on both nodes before the repair, the pMOS on qfga after it).

The schematic now gives both dummies the drawn junction (as = ad = 0.1005 um2, ps = pd = 1.34 um), because that is what leaks from the QFG node in silicon, and a 0.15 um finger with contacts cannot be drawn smaller. At fast_hot with the node at 0.6 V the nMOS dummy's bulk current is 21.9 fA with the kit's figures, 26.6 fA with the drawn ones and 149 fA with the extracted ones (an operating point of one device, ff, 85 C, scratch deck not kept), against about 26 pA that the gate tunnelling draws from a node (0.04 mV/us on about 0.65 pF). The artefact thus adds about 0.1 pA to each extracted QFG node, some 0.5% of the drift. It stays, since it comes from the shorted dummy itself and no drawing of it avoids it.

## Stopped clock: clock-activity detector

The sequencer holds its state without a clock, and in the settled state it releases the QFG gates 1008 of every 1024 clocks, so a clock that the system gates off almost always stops with the gates released and ready high. The nodes then drift by gate tunnelling (0.04 mV/us at fast_hot) until the filter fails. We added a clock-activity detector, cells/clock_detect.sp, placed beside the sequencer on the always-on supply in both sequencer includes (benches/sequencer.sp and benches/sequencer_gates.sp), so every bench that holds a sequencer holds the detector too.

### Design

- Two timers of 0.4 pF each (cap_cmim, 16.3 um square) are charged by two 0.15u/10u pMOS in series, about 0.29 uA. The low timer is discharged by an nMOS on the clock pin in every high phase, the high timer by an nMOS on NAND(clk, en) in every low phase. A clock stopped low lets the low timer charge, a clock stopped high the high timer.
- A NOR of the two timers gives clk_ok. Its threshold is about 0.6 V, which the charging current reaches in about 0.8 us.
- clk_ok gates the sequencer's bias_ok input (AND), which holds the sequencer in reset and lowers ready through seq_supply's ready gate. The QFG gates are tied by an OR of the sequencer's qfg_rst with the inverted flag, on the always-on supply.
- While en is low the current sources are off (gates on enb) and both timers are held empty, so clk_ok is high from enable on and a running clock adds no delay to the wake. The NAND stops toggling in power-down, so a clock that runs then costs nothing.

The long pMOS current hardly moves over the corners (a single 0.15u/20u pMOS at 0.3 V from the supply gave 0.29 uA at tt, 0.27 uA at slow_cold and 0.35 uA at fast_hot in a DC trial, not kept), because mobility and threshold cancel at the cold corner. A running clock leaves each timer charging for at most one half period, about 32 ns, so it peaks at 19 to 30 mV against a trip level of 570 to 660 mV.

When the clock returns, its first phase of each level empties the charged timer, clk_ok rises and the sequencer starts from its first count. The 16 MHz clock source moved from benches/sequencer.sp and benches/sequencer_gates.sp to benches/clock.sp, which every bench that used them now includes, so the clock_stop bench can bring its own clock.

### Figures

The clock_stop bench enables the whole filter at 1 us with the 200 kHz tone of the wake bench, stops the clock at 4.08 us (high, clk_stop 1) or 4.11 us (low, clk_stop 0), in the released part of a refresh period, and restarts it 40 us later at the same phase. The run fails if ready is not high and the gates are not released at the stop. Runs: `signoff sim -j 2 signoff/essgmf.toml clock_stop --corner CORNER --at clk_stop=0,1`, integ_a2 extracted and the rest schematic.

| clock_stop bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| clk_ok falls after the stop, low / high | 0.841 / 0.828 us | 0.933 / 0.932 us | 0.680 / 0.653 us |
| every QFG gate tied, low / high | 0.841 / 0.828 us | 0.935 / 0.934 us | 0.680 / 0.653 us |
| ready low, low / high | 0.842 / 0.829 us | 0.936 / 0.935 us | 0.681 / 0.654 us |
| QFG nodes against vqb, 2 to 40 us after the stop | 0.0025 mV | 0.0041 mV | 0.0010 mV |
| output amplitude error over the same window | 0.00005 dB | 0.00004 dB | 0.00005 dB |
| output common-mode error over the same window | 0.245 mV | 0.235 mV | 0.224 mV |
| ready again after the clock's return, low / high | 1.519 / 1.487 us | 1.519 / 1.488 us | 1.519 / 1.487 us |
| timer peak with the clock running / timer at the trip | 22.5 / 604 mV | 19.5 / 574 mV | 30.4 / 657 mV |
| detector current with the clock running | 0.80 uA (0.96 uW) | 0.63 uA (0.72 uW) | 1.09 uA (1.44 uW) |

Every row of the section "STOPPED CLOCK" in signoff/essgmf.toml is met at the three corners for both stop levels, and clk_ok never fell from enable to the stop. Each corner's pair of runs took 3.6 to 4.5 minutes of wall time on two cores.

The wake bench at tt with the detector in place gave the release at 1.440 us and ready at 1.691 us after enable, 0.0049 dB of amplitude error and 0.248 mV of common-mode error (`signoff sim signoff/essgmf.toml wake --corner tt`, integ_a2 extracted), the figures of the last CI run. The pd bench gave 0.671 uA at fast_hot and 0.020 uA at tt, with the detector taking 0.026 and 0.003 uA of them, where CI's run of the same bench without the detector gave 0.64 and 0.017 uA (`signoff sim signoff/essgmf.toml pd --corner fast_hot`, and `--corner tt`, integ_a2 extracted). The QFG gates stayed tied and ready low in both runs. The startup bench at tt gave ready at 13.19 us, 7.75 mV of output common mode and 0.0002 mV on the QFG nodes, as before. The supply bench at tt gave no drop of bias_ok or ready and 3.756 mV on the worst QFG node, against 3.728 mV from the same bench on the parent commit without the detector (both `signoff sim ... --corner tt`, integ_a2 extracted). The function and startup_slow benches were not rerun. The power bench does not hold the sequencer or the detector, and gave 213.09 uW at tt as before. With the detector's 0.96 uW at tt the supply power comes to about 214 uW before the sequencer's own clock power.

### Sequencer testbenches

The RTL did not change. seq_tb feeds both sequencers and their monitors bias_ok AND clk_ok, and stops the clock low and then high after ready with the gates released. clk_ok falls 0.9 us later, and 1 ps after it both sequencers must show qfg_rst high and ready low with no gated clock edge in between. After 3 us the clock returns, clk_ok rises one clock later, and the monitors check the release and ready at their counts. seq_reset has a fifth case in which the clock stops low after ready and clk_ok lowers bias_ok. seq_tb prints 584 checks and 0 failures, and seq_reset unknown = 0 with outputs_checked = 3 (`signoff sim signoff/essgmf.toml seq_tb seq_reset --corner tt`, RTL with the model). In a scratch copy with the counter's asynchronous reset removed, seq_tb failed the new checks, and with the planted refresh fault applied it gave 199 failures in 573 checks.

### Failures met

- The first clock_stop run stopped with "indexing a scalar (wake_starts)". The wake measure indexes wake_starts and its own results, and ngspice makes a vector of length 1 a scalar, so the measure needs at least two starts. The bench now passes two, 2 us after the stop and the moment the gates are tied, and prints both.

## Every integrator drawn from one script

`layout/integrator.tcl` draws each of the four integrators, named by the INTEGRATOR variable, and `make layout` writes build/gds/integ_a1.gds to integ_b2.gds. The transconductors, the CMFB, the QFG switches, the C_2 and feed-forward capacitors and all routing below the integrating capacitors are the same in every integrator, as first drawn for integ_a2. Only the capacitor array differs. `doc/integrators_layout.png` shows the four side by side (`make layout-picture`).

### Capacitor arrays

Each integrating capacitor is split into equal units under the 30 um side of the kit's Magic generator. A biquad's two integrators share one unit, so the ratio of their arrays is a count ratio, and only the fixed parts of each node (the CMFB's feed-forward capacitors, the gm cells' gates and drains and the wiring) are not.

| integrator | units a side | unit side | array, rows of four |
|---|---|---|---|
| integ_a1 | 15, and 2 dummies | 21.98 um | 8 rows |
| integ_a2 | 4 | 21.98 um | 2 rows |
| integ_b1 | 6 | 21.77 um | 3 rows |
| integ_b2 | 10 | 21.77 um | 5 rows |

The rows alternate between pnnp and nppn (p on outp, n on outn), so every row is symmetric about its centre and the two outputs' centroids coincide. integ_a1 has 15 units a side in 32 places, and its two dummies (both plates on vss) sit at the centre, one in place of a p and one in place of an n, which leaves the centroids 1/15 of a pitch apart, the least that 15 units allow. Below each row a band carries outp, vss and outn, mirrored about vss as in the rest of the cell, and every unit tabs down to it. The outp and outn spines run up through every band, each with vss on both sides. The tuning bank of the planned calibration can take units of the same pitch in the same rows.

The first cut used 22.44 and 22.23 um units, sized on the schematic with 0.1 pF of wiring a node. With the four integrators extracted the ac bench gave a -3 dB frequency of 0.940 MHz at tt and 27 C, 4.1% under the schematic's 0.980 MHz. The drawn arrays put 0.11 pF (integ_a2) to 0.31 pF (integ_a1) of wiring on each output, and 8.6 to 17.8 fF between outp and outn, most of it from the rows' bands and the spines that join them. The units were shrunk to 21.98 and 21.77 um, which gives 0.976 MHz at tt extracted, where the schematic now reads 1.019 MHz.

### Sign-off and the filter with four extractions

Each integrator has its own configuration (signoff/integ_a1.toml to integ_b2.toml) with one row on its unity-gain frequency, read as the -3 dB frequency with its own outputs damping it and the filter's next stages as its load. integ_a2's window of 1.3 to 2.6 MHz is scaled to the others by the ratio of their capacitances. In CI's run of commit 41a2ca1 all four were SIGNOFF PASS:

| integrator | unity-gain frequency, tt / slow_cold / fast_hot | row | area | wiring |
|---|---|---|---|---|
| integ_a1 | 0.548 / 0.530 / 0.576 MHz | 0.38 to 0.76 MHz | 39,291 um2 | 868 fF |
| integ_a2 | 1.824 / 1.772 / 1.904 MHz | 1.3 to 2.6 MHz | 18,267 um2 | 500 fF |
| integ_b1 | 1.314 / 1.273 / 1.377 MHz | 0.92 to 1.84 MHz | 21,698 um2 | 562 fF |
| integ_b2 | 0.771 / 0.750 / 0.804 MHz | 0.54 to 1.07 MHz | 28,657 um2 | 687 fF |

The kit-rule measurement gives 12.7 um as the largest distance to a substrate tie and 3.0 um as the smallest space beside a wide Metal2 to Metal5 line in each GDS. The area row now measures the four GDS (107,912 um2) and estimates the bias and the drivers from their netlists at the drawn cells' density (33,246 um2), 141,158 um2 in all. The sequencer, its switch and the clock detector are not in essgmf's netlist and are not counted.

In the same CI run every binding row and every project row that was met before is met at every corner, with the four integrators extracted. Against CI's run of 74a28b0 (integ_a2 alone drawn, the degeneration at 50.8 um) the -3 dB frequency at tt moved from 0.974 to 0.976 MHz, HD3 from -51.1 to -44.9 dBc at tt and from -48.4 to -41.7 dBc at slow_cold, noise from 248 to 188.2 uV and the refresh line from 0.16 to 0.31 uV at its worst corner (fast_hot, 10 seeds at tt 0.29 uV). The QFG node error through the release edges grew at slow_cold, from 0.73 mV at its worst corner before to 2.38 mV, and in the mismatch row from 0.58 to 6.37 mV (slow_cold, 10 seeds), against the 10 mV row. Its cause has not been traced yet. The biquads' wire loads between the integrators stay, since no drawing holds those wires yet.

### Power-down operating point at slow MOS and -40 C

With the four integrators extracted the wake bench found no starting operating point at slow_cold and at slow MOS, fast passives and -40 C: gmin stepping, source stepping and the transient operating point all failed, so the run gave no figure. The wake bench starts with en low. In that state the sequencer's switched supply (vddseq) had no path to either rail but the open header switch, since the co-simulated sequencer has no supply pin, and at -40 C with slow MOS that switch leaks about 1e-16 A. An operating-point deck of the netlist at slow MOS, fast passives and -40 C (run with the tighter abstol below) converged once vddseq was given a starting value or a 1 GOhm load, and seq_supply then gained an nMOS that holds vddseq at vss while the switch is open. With it the operating point converges at both points, and the wake rows are met there (0.232 and 0.152 mV of common-mode error from ready, release at 1.57 and 1.44 us, crossings configuration, extracted). In silicon the sequencer now also powers up from a discharged supply.

A tighter abstol (1e-15) also made that operating point converge, but it stopped the cmfb bench's operating point (filter enabled) at slow MOS, fast passives and 85 C, which converges at once with the default. It was not kept.

The first whole CI run with the four integrators extracted (commit 732637c) still found no operating point for the pd and supply benches at slow_cold, which start in power-down as well. In pd the synthesized sequencer's kit cells sit on the discharged vddseq, and most of the analog nodes are again held by fA. Trial decks of the failing pd netlist converged by gmin stepping with 1 TOhm (or 100 GOhm) from every node to ground, and not with 10 TOhm. The configuration now sets rshunt to 1 TOhm for every bench. On the QFG nodes it leaks under 0.5 pA, against 8 pA of tunnelling at tt, so it moves no row. It moved the pd bench's figure by -0.04 nA at tt and +0.3 nA at fast_hot (0.0199 and 0.6726 uA, against CI's run without it). At slow_cold the pd bench now converges by gmin stepping and gives 0.0029 uA, where the earlier transient fallback had left a state drawing 0.058 uA.

### CPU time of the extracted integrators

That CI run took 359 CPU-minutes (user and sys), against 128 before the drawing, with other runs sharing the cores for part of it. startup_slow alone took 130 minutes. The startup_slow bench at tt with the RC rise took 656 CPU-seconds with the four integrators extracted and 442 on their schematics, with the same 30,755 time points, so the cost was in evaluating the devices (ngspice's rusage: 160 against 103 s of matrix load). Each extracted integrator holds 26 end dummies whose four terminals are one net: 104 PSP devices that carry no current and are evaluated at every time point. layout/drop_shorted.py removes every MOS whose terminals are all one net from the sign-off's extraction (`make extract`), and signoff/essgmf.toml simulates that netlist through its `extracted` key, which the sign-off matches against the schematic. The same deck then took 144 s of analysis against 191 s, and gave the same QFG and common-mode errors to the fourth digit. The integrators' own configurations still simulate the whole extraction.

CI's whole run of commit 41a2ca1 on a clean clone, with nothing else on the machine, took 281 CPU-minutes (user 16,762 s, sys 121 s) and 39.5 minutes of wall time on 8 cores. Summed over their runs, startup_slow took 89 minutes (the three 100 us ramps 14 to 17 minutes each, the longest at fast_hot), refresh_line 45 (10 of its 13 runs are the mismatch seeds), clock_stop 25, cmfb 21, supply 21, qfg 18, wake 12, function 11 and startup 9. Run side by side on this machine, the startup_slow bench at tt with the RC rise took 580 CPU-seconds at commit 6174bba (integ_a2 alone extracted) and 628 now, 8% more, and 609 without the rshunt. So most of the cost was there before the drawing, and the 128 CPU-minutes given for the earlier landing were not reproduced here, where a whole CI run of 6174bba was not finished. Both the 150 CPU-minute and the 30-minute aims are missed, and the item is listed in signoff/pending.
