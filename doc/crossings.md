# Crossings

The project's corners pair slow MOS with slow passives, the low supply and cold, and fast MOS with fast passives, the high supply and hot. The specification's ranges also allow the crossings below, which we run outside CI, once for each block's shortest bench. Every figure is from the schematic, at trim 100 with the input at vcm, through

    make crossings

which runs `signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0` for the benches gm_cell, cmfb, qfg (t_edge 1 ns, no skew), ac (the crossing's own temperature), wake and pd. crossings/crossings.toml holds the project's configuration and adds the crossings as corners. The slow_cold row comes from an earlier pass of the same benches that also swept the input common mode, the trim code and the release edges, and it gives the worst of those points.

| crossing | MOS | supply | temperature | rppd, MIM |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot_low | ff | 1.14 V | 85 C | bcs |
| slow_fastrc_cold | ss | 1.14 V | -40 C | bcs |
| slow_fastrc_hot | ss | 1.14 V | 85 C | bcs |
| fast_slowrc_cold | ff | 1.32 V | -40 C | wcs |
| fast_slowrc_hot | ff | 1.32 V | 85 C | wcs |

## Results

| figure | limit | slow_cold | fast_hot_low | slow_fastrc_cold | slow_fastrc_hot | fast_slowrc_cold | fast_slowrc_hot |
|---|---|---|---|---|---|---|---|
| f3db (MHz) | 0.7 to 1.4 | 0.758 (at 85 C) | 1.033 | 1.229 | 0.990 | 0.975 | 0.794 |
| dc_gain (dB) | -1 to 1 | -0.21 | -0.39 | -0.20 | -0.38 | -0.22 | -0.37 |
| integrator gain (dB) | at least 30 | 38.7 | 33.2 | 38.9 | 33.3 | 38.3 | 33.8 |
| pair upper device margin (mV) | at least 0 | 161.4 | **-3.5** | 188.1 | 78.8 | 109.4 | 1.2 |
| tail margin (mV) | at least 0 | 39.6 | 3.6 | 48.0 | 2.4 | 83.3 | 36.6 |
| M1 margin (mV) | at least 0 | 34.2 | 16.4 | 30.9 | **-3.5** | 105.4 | 70.9 |
| M2 margin (mV) | at least 0 | 6.4 | 93.8 | 97.9 | 32.6 | 231.0 | 171.2 |
| CMFB phase margin, worst loop (deg) | at least 45 | 58.7 | 58.2 | 57.7 | 59.8 | 55.9 | 59.2 |
| QFG node error (mV) | at most 10 | 0.93 | 0.56 | 0.51 | 0.60 | 0.55 | 0.51 |
| qfg_rst release / ready (us) | at most 5 | 1.44 / 3.32 | 1.38 / 3.25 | **no run** | 1.44 / 3.32 | 1.38 / 3.25 | 1.38 / 3.25 |
| wake common-mode error (mV) | at most 10 | 0.25 | 0.21 | **no run** | 0.16 | 0.39 | 0.25 |
| power-down current (uA) | at most 1 | 0.00015 | 0.377 | 0.00015 | 0.037 | 0.0040 | 0.396 |

The slow_cold pass also swept the trim code and the input common mode of the gm_cell bench. It found no miss there, and its worst points are in the table. A gm_cell run of fast_hot_low over the same sweep gave M1 -1.26 mV at trim 000 (16.4 mV at trim 100), the pair upper device -34.3 mV (trim 000, input 30 mV high) and the tail -35.9 mV (trim 111, input 30 mV low).

At slow_cold and slow_fastrc_cold the pd bench prints 0.00015 uA, which signoff does not take as a figure in uA, so those two runs gave no judged value.

## Misses

- **M1 at fast_hot_low, trim 000 (-1.26 mV).** The QFG shift comes from the drop on the vqb replica's resistor, which shrinks with the trim code's current and with bcs passives, while the low supply leaves the load less room. It is kept as a CI row, load_m1_saturation_low_supply (the fast_hot corner at 1.14 V, over the three trim codes), and the row is pending.
- **M1 at slow_fastrc_hot (-3.5 mV, trim 100).** The same drop is smallest with bcs rppd, and at 85 C slow MOS need the largest VSDsat of M1. No project corner pairs slow MOS with fast passives, so the case is listed (crossing_m1_slow_fastrc_hot in signoff/pending).
- **Pair upper device at fast_hot_low (-3.5 mV at trim 100).** This is the pair_saturation case of fast_hot, already pending, with the same cause.
- **wake bench at slow_fastrc_cold.** The transient's starting operating point does not converge ("timestep too small"), so the bench gives no figure. The same bench runs at slow_cold. It is listed (crossing_wake_slow_fastrc_cold), because we have not yet told a simulator failure from a bias that does not start.
