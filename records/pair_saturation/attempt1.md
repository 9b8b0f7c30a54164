# pair_saturation, attempt 1: a wider upper device

Row: pair_saturation, VDS - VDSsat of the input pair's upper device at full swing, at least 0 mV.

Change: the upper device of each input self-cascode at 12u/1u (W/L 12) in place of the first cut's device, so that its own VGS, which is all the drain headroom that it has at the signal peak, falls.

Result (gm_cell bench, schematic, at the input common mode itself): the integrator gain rose to 39 dB, but the upper device stayed 30 mV into triode at fast_hot at the signal peak, so the row was still missed. W/L 8 (8u/1u) was kept as the compromise between the margin and the integrator gain.

Where: design notes, "Input upper device in triode at fast_hot" and "Input pair upper device: the trade with integrator gain".
