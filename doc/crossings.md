# Crossings

The project's corners pair slow MOS with slow passives, the low supply and cold, and fast MOS with fast passives, the high supply and hot. The specification's ranges also allow the crossings below, which we run outside CI, once for each block's shortest bench, at trim 100 with the input at vcm, through

    make crossings

which runs `signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0` for the benches gm_cell, cmfb, qfg (t_edge 1 ns, no skew), ac (the crossing's own temperature), wake and pd. crossings/crossings.toml holds the project's configuration and adds the crossings as corners. The gm_cell bench is all schematic. The other benches simulate the four drawn integrators from their extracted layouts and the other blocks from their schematics.

| crossing | MOS | supply | temperature | rppd, MIM |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot_low | ff | 1.14 V | 85 C | bcs |
| slow_fastrc_cold | ss | 1.14 V | -40 C | bcs |
| slow_fastrc_hot | ss | 1.14 V | 85 C | bcs |
| fast_slowrc_cold | ff | 1.32 V | -40 C | wcs |
| fast_slowrc_hot | ff | 1.32 V | 85 C | wcs |

## Results

These figures are from the circuit with the degeneration halved and the capacitor arrays drawn (design notes, "Output noise against the 200 uV stretch" and "Every integrator drawn from one script"), through the commands of `make crossings` with the six crossings run side by side. The pd rows at slow_cold and slow_fastrc_cold come from a rerun once the benches had their 1 TOhm rshunt, since their operating point had not converged before.

| figure | limit | slow_cold | fast_hot_low | slow_fastrc_cold | slow_fastrc_hot | fast_slowrc_cold | fast_slowrc_hot |
|---|---|---|---|---|---|---|---|
| f3db (MHz) | 0.7 to 1.4 | 0.954 | 1.011 | 1.219 | 0.961 | 1.011 | 0.800 |
| dc_gain (dB) | -1 to 1 | -0.27 | -0.46 | -0.28 | -0.45 | -0.30 | -0.45 |
| integrator gain (dB) | at least 30 | 39.0 | 33.3 | 38.5 | 33.8 | 38.0 | 33.7 |
| pair upper device margin (mV) | at least 0 | 190.1 | 5.3 | 189.3 | 87.6 | 107.9 | 6.7 |
| tail margin (mV) | at least 0 | 61.4 | 65.3 | 54.3 | 62.4 | 66.4 | 74.4 |
| M1 margin (mV) | at least 0 | 37.7 | 40.7 | 17.0 | 18.5 | 63.9 | 74.0 |
| M2 margin (mV) | at least 0 | 136.6 | 64.5 | 169.1 | 12.5 | 357.4 | 196.1 |
| CMFB phase margin, worst loop (deg) | at least 45 | 59.0 | 55.5 | 57.8 | 58.0 | 54.5 | 57.3 |
| QFG node error (mV) | at most 10 | 3.85 | 0.37 | 1.70 | 1.87 | 0.34 | 1.13 |
| qfg_rst release / ready (us) | at most 5 | 1.57 / 1.82 | 1.38 / 1.63 | 1.44 / 1.69 | 1.44 / 1.69 | 1.38 / 1.63 | 1.38 / 1.63 |
| wake common-mode error from ready (mV) | at most 10 | 0.23 | 0.18 | 0.15 | 0.15 | 0.33 | 0.24 |
| power-down current (uA) | at most 1 | 0.0029 | 0.635 | 0.0029 | 0.054 | 0.0090 | 0.672 |

The project's gm_cell bench covers the trim codes and the input common-mode range at tt, slow_cold and fast_hot, and fast_hot_low is its fast_hot corner at 1.14 V (load_m1_saturation_low_supply). Over the sweep of trim and input common mode at slow_fastrc_hot, M1 keeps 13.3 mV and M2 9.1 mV (gm_cell bench run alone in the crossings configuration, schematic).

The QFG node error now probes the extracted nodes. It is largest at slow_cold, 3.85 mV, against 0.70 mV on the schematic before the change, and within the 10 mV row.

## Misses

None of the rows above misses. Earlier runs of this record found:

- **M2 at slow_fastrc_hot**, -46.1 mV before the loads were widened (design notes, "Load headroom at slow MOS, fast passives, 85 C and 1.14 V"). The noise change kept it met by re-centring the vqb shift (xrq 56 um). The case has no CI row, because no project corner pairs slow MOS with fast passives. The load_m1_saturation and load_m2_saturation rows judge it at trim 100 whenever `make crossings` runs.
- **Pair upper device at fast_hot_low.** It is met at trim 100 (5.3 mV). The pair_saturation row, which is pending, is the same device at trim 000 with the input 30 mV high.
- **wake and pd benches at slow_cold and slow_fastrc_cold** gave no figure with the four integrators first extracted, because their powered-down operating point did not converge (design notes, "Power-down operating point at slow MOS and -40 C"). Both run since the sequencer's switched supply is held at vss in power-down and every bench has 1 TOhm from each node to ground.
