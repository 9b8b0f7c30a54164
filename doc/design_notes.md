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

## A refresh restored half of a node's error

One refresh was one clock, and all eight nodes (5.2 pF) dumped their error onto vqb (1 pF) through minimum switches. With every node started 100 mV off, one clock left them 38 to 48 mV off at fast_hot (refresh bench, refresh_clocks = 1, schematic). The refresh is now N_TIE clocks wide in the sequencer. Eight clocks were not enough at slow_cold, where a 200 mV start left 2.63 mV. With 16 clocks (1 us in 64 us) every node is within 0.11 mV of vqb after the refresh from 100 and 200 mV at every corner, and the kick on vqb is 64 to 140 mV (refresh bench, schematic).

## Supply ripple and steps on the running filter

The supply bench runs the whole filter with the sequencer and puts 5 mV of ripple (10 mVpp) on the supply at 100 kHz, 1 MHz and 10 MHz, then a 30 mV step up and back down, each in 100 ns. bias_ok and ready stayed high at every corner, and the worst QFG node was 5.9 mV off vqb at tt, 7.2 mV at slow_cold and 5.8 mV at fast_hot, which includes the nodes' and vqb's different responses during the disturbance (supply bench, schematic). The earlier estimate that 12 mV at 1 MHz would trip the detector ignored the diode's own resistance at low current. A slower, larger supply change (one that the detector sees) resets the sequencer and repeats the wake.

## Long records

Both are make targets and are not run by CI. Figures are schematic.

`make hold` runs the hold bench (integ_a2 with the bias and six more QFG nodes on vqb, released at 2 us, 2 ms long) at fast_hot and slow_cold with the refresh off and on, and it was also run once at tt with the refresh on. The node's error against vqb:

| corner | refresh | worst over 2 ms | at 2 ms |
|---|---|---|---|
| fast_hot | off | 76.3 mV | 76.3 mV |
| fast_hot | on | 2.75 mV | 0.66 mV |
| slow_cold | off | 6.99 mV | 6.99 mV |
| slow_cold | on | 0.48 mV | 0.06 mV |
| tt | on | 0.78 mV | 0.19 mV |

Without the refresh the gate tunnelling moves a node by 0.038 mV/us at fast_hot, so it leaves the 10 mV bound about 0.26 ms after the release. With the refresh every node stays within 2.75 mV.

`make refresh-periods` runs the whole filter with the sequencer for 200 us at fast_hot, which holds three refreshes (at 65.3, 129.3 and 193.3 us). 0.1 us before each refresh every node was 2.67 to 2.82 mV off vqb, and 1 us after its release 0.066 mV, so the error no longer builds up from one period to the next. The same deck at tt gave 0.46 to 0.64 mV before and 0.025 mV after, and at slow_cold 0.14 to 0.38 mV and 0.012 mV (run by `signoff sim records/essgmf_records.toml refresh_periods --corner CORNER`).

## Power-down current from the vqb cascode

The pd bench gives 0.654 uA at fast_hot, against 0.40 uA before the replica's sink was cascoded (schematic). About 225 nA of it runs through xrq and the cascode xnqc, which sits at 0 V gate with 1.29 V across it and leaks by drain-induced barrier lowering at 0.5 um, while xnq below it holds only 25 mV. The row still holds (1 uA). A longer cascode (1 um at the same W/L) is the likely fix and has not been tried yet.
