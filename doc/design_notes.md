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
