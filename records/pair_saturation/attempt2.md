# pair_saturation, attempt 2: a narrower upper device

Row: pair_saturation, VDS - VDSsat of the input pair's upper device at full swing, at least 0 mV.

Change: the upper device at 4u/1u (W/L 4 in place of 8), with the vcm replica scaled alike, so that a larger VGS leaves the upper device more drain headroom.

Result (gm_cell bench, schematic, fast_hot, input common mode 30 mV high): the row was met at +9 mV, but the pair's output resistance halved and the integrator gain fell to 29.0 dB at fast_hot, under its own 30 dB row (integrator_gain). The 8u/1u device was kept.

Where: design notes, "Input pair upper device: the trade with integrator gain".
