# Crossings

The project's corners pair slow MOS with slow passives, the low supply and cold, and fast MOS with fast passives, the high supply and hot. The specification's ranges also allow the crossings below, which we run outside CI, once for each block's shortest bench, at trim 100 with the input at vcm, through

    make crossings

which runs `signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0` for the benches gm_cell, cmfb, qfg (t_edge 1 ns, no skew), ac (the crossing's own temperature), wake and pd. crossings/crossings.toml holds the project's configuration and adds the crossings as corners. The gm_cell bench is all schematic. The ac, cmfb, wake and pd benches simulate the drawn integ_a2 from its extracted layout and the other blocks from their schematics.

| crossing | MOS | supply | temperature | rppd, MIM |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot_low | ff | 1.14 V | 85 C | bcs |
| slow_fastrc_cold | ss | 1.14 V | -40 C | bcs |
| slow_fastrc_hot | ss | 1.14 V | 85 C | bcs |
| fast_slowrc_cold | ff | 1.32 V | -40 C | wcs |
| fast_slowrc_hot | ff | 1.32 V | 85 C | wcs |

## Results

These figures were taken after the vcm and vqb replicas changed (design notes, "Tail and load headroom: replicas that follow temperature, not the trim code"). The qfg bench probes the QFG nodes by name, and the extracted integ_a2 loses those names, so in `make crossings` it gave no value at any crossing. Its row below comes from the same runs on the schematic:

    signoff sim crossings/crossings.toml qfg --corner CROSSING --samples 0 --schematic --at t_edge=1n --at t_skew=0

| figure | limit | slow_cold | fast_hot_low | slow_fastrc_cold | slow_fastrc_hot | fast_slowrc_cold | fast_slowrc_hot |
|---|---|---|---|---|---|---|---|
| f3db (MHz) | 0.7 to 1.4 | 0.924 | 1.041 | 1.224 | 0.994 | 0.966 | 0.797 |
| dc_gain (dB) | -1 to 1 | -0.20 | -0.41 | -0.20 | -0.48 | -0.22 | -0.37 |
| integrator gain (dB) | at least 30 | 38.5 | 33.2 | 38.1 | 33.5 | 37.6 | 33.6 |
| pair upper device margin (mV) | at least 0 | 188.6 | 3.8 | 187.9 | 86.1 | 106.3 | 5.1 |
| tail margin (mV) | at least 0 | 52.8 | 58.1 | 46.0 | 55.3 | 57.7 | 66.8 |
| M1 margin (mV) | at least 0 | 46.9 | 47.1 | 23.7 | 24.2 | 74.4 | 83.5 |
| M2 margin (mV) | at least 0 | 135.9 | 68.8 | 170.9 | 17.7 | 355.7 | 197.4 |
| CMFB phase margin, worst loop (deg) | at least 45 | 59.2 | 58.8 | 58.3 | 60.5 | 56.8 | 59.8 |
| QFG node error (mV), schematic | at most 10 | 0.70 | 0.59 | 0.53 | 0.76 | 0.52 | 0.53 |
| qfg_rst release / ready (us) | at most 5 | 1.44 / 1.69 | 1.38 / 1.63 | 1.44 / 1.69 | 1.44 / 1.69 | 1.38 / 1.63 | 1.38 / 1.63 |
| wake common-mode error (mV) | at most 10 | 0.28 | 0.17 | 0.20 | 0.17 | 0.36 | 0.23 |
| power-down current (uA) | at most 1 | 0.00016 | 0.396 | 0.00016 | 0.041 | 0.0043 | 0.416 |

The project's gm_cell bench covers the trim codes and the input common-mode range at tt, slow_cold and fast_hot, and fast_hot_low is its fast_hot corner at 1.14 V (load_m1_saturation_low_supply, 43.3 mV at trim 111).

The integrator gain and the four margins were run again after the loads changed (design notes, "Load headroom at slow MOS, fast passives, 85 C and 1.14 V"), through `signoff sim crossings/crossings.toml gm_cell --corner CROSSING --schematic` at trim 100 with the input at vcm. The other rows are from before that change, which gave M1 3.2 mV and M2 -46.1 mV at slow_fastrc_hot.

The earlier run, on the cells before the replicas changed, gave M1 -3.5 mV and M2 32.6 mV at slow_fastrc_hot, the pair upper device -3.5 mV at fast_hot_low, and no wake figure at slow_fastrc_cold.

## Misses

- **M2 at slow_fastrc_hot.** It is met since the loads changed. M1 is now 16 um wide and M2 11u/0.18u at the same gate area, the CMFB diodes and the vqb replica follow them, and xrq is shorter. At trim 100 M2 keeps 17.7 mV and M1 24.2 mV, and over the trim codes and the input common mode 14.1 and 20.0 mV (gm_cell bench, schematic), against -46.1 and 3.2 mV before. The loads needed 412 mV of saturation voltage where the supply leaves them 369 mV, and the shift could only divide the 43 mV shortfall between M1 and M2. The case has no CI row, because no project corner pairs slow MOS with fast passives. The load_m1_saturation and load_m2_saturation rows judge it at trim 100 whenever `make crossings` runs, and over their whole sweep of trim and input common mode when the gm_cell bench runs alone in the crossings configuration (`signoff sim crossings/crossings.toml gm_cell --corner slow_fastrc_hot --schematic`).
- **Pair upper device at fast_hot_low.** It is met at trim 100 (3.8 mV). The pair_saturation row, which is pending, is the same device at trim 000 with the input 30 mV high.
- **wake bench at slow_fastrc_cold.** It now runs. Its starting operating point had failed because the co-simulated sequencer's outputs are 0 there, before the model has run, which left the QFG switches open with the bias powered down (design notes, "Wake bench without an operating point: the co-simulated sequencer at the start").
