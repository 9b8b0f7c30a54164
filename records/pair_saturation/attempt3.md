# pair_saturation, attempt 3: an upper device gated from vcm

Row: pair_saturation, VDS - VDSsat of the input pair's upper device at full swing, at least 0 mV, over vicm -30, 0, +30 mV and trim 000, 100 and 111; -33.8 mV at fast_hot, trim 000, input 30 mV high before the attempt.

Change: the upper device's gate moved from the input to vcm (a cascode), so that it loses only the output swing; the gm_cell gained a vcm port. Upper device 12u/1u, degeneration re-centred from 50.8 to 40.4 um.

Result: the row was met (+10.4 mV at fast_hot, trim 000, gm_cell bench, schematic), but the lower device fell about 100 mV into triode instead. Gm fell 8.5% at tt and moved from 16.2 to 14.4 uS over the input common-mode range. The filter's DC gain spread from -0.80 to +0.35 dB over vicm +/- 30 mV at fast_hot (ac bench, against -0.37 dB flat), HD3 at fast_hot rose from -51 to -40.5 dBc (hd3 bench) and noise from 237 to 245 uV at tt. With an 8u/1u upper device the row gave +33 mV but the integrator gain fell to 28 dB at vicm + 30 mV. The self-cascode was restored.

Why the row is out of reach: with equal input and output common modes, the two devices of a pair side share the lower device's VGS less 0.13 V of input swing, output swing and common-mode offset. On the present circuit (gm_cell bench at fast_hot, trim 000, vicm +30 mV, schematic) the stack needs 0.40 V (VDSsat 0.246 V below and 0.153 V above) and has 0.31 V, and the threshold of 0.19 V leaves no weaker inversion to gain from, so one device of the stack is always about 90 mV short. At that point the filter still meets HD3 (-49.3 dBc) and DC gain (-0.33 dB), rows hd3_pair_worst and dc_gain_pair_worst.

Where: design notes, "Input pair upper device: a cascode gated from vcm" and "Input pair upper device: what the miss costs".
