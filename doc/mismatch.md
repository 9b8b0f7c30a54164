# Mismatch

These records were run on an earlier circuit (the degeneration at 50.8 um, integ_a2 alone drawn) and were not rerun after the noise change and the drawing of every integrator. CI's present mismatch figures are in the README: the QFG node error through the release edges in particular grew at slow_cold, to 6.37 mV in the worst of 10 seeds. The project's mismatch rows run 10 fixed seeds in CI. `make mismatch100` runs the same benches with 100 seeds through `signoff sim signoff/essgmf.toml BENCH --corner CORNER --samples 100`: offset and qfg (50 ps release edges with 1 ns of skew) at tt, slow_cold and fast_hot, and cmfb at fast_hot. Both tables come from the same circuit, with the replicas of the bias as they are now. The offset, qfg and cmfb benches simulate the drawn integ_a2 from its extraction and every other block from its schematic.

## Rows in CI, 10 seeds

From the whole `signoff run signoff/essgmf.toml` of CI.

| row | figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| offset_sigma (30 seeds, tt) and offset_sigma_corners | output offset sigma | reported | 6.03 mV | 7.20 mV | 6.55 mV |
| integrator_cm_mismatch | each integrator's output common mode against vcm | -30 to 30 mV | 0.0 to 12.2 mV | -2.1 to 10.1 mV | 1.9 to 14.1 mV |
| qfg_hold_mismatch | QFG node error through the release edges | at most 10 mV | 0.38 to 0.51 mV | 0.38 to 0.96 mV | 0.40 to 0.58 mV |
| cmfb_pm_a2_mismatch | integ_a2 loop, gates tied | at least 45 deg | | | 60.4 to 60.8 deg |
| cmfb_pm_a2_released_mismatch | integ_a2 loop, gates released | at least 45 deg | | | 70.9 to 71.2 deg |

The common-mode limit is the input common-mode range over which the margin rows run the next integrator (vcm +/- 30 mV). Note that every load margin in the gm_cell bench holds the outputs at vcm, so a common-mode error also comes off the load margins. The smallest load margin over the rows is M1's 9.1 mV at fast_hot with 1.14 V and trim 111, against up to 15.4 mV of common-mode error at fast_hot over 100 seeds. This case is not simulated as one run.

## 100 seeds

`make mismatch100`, run once with `-j 3` added to each `signoff sim`.

| bench | corner | figure | 100 seeds |
|---|---|---|---|
| offset | tt | output offset | -15.6 to 23.8 mV, sigma 7.36 mV |
| offset | slow_cold | output offset | -15.9 to 25.5 mV, sigma 7.90 mV |
| offset | fast_hot | output offset | -15.3 to 22.5 mV, sigma 7.00 mV |
| offset | tt | integrator output common mode against vcm | 0.0 to 13.5 mV |
| offset | slow_cold | integrator output common mode against vcm | -2.1 to 11.4 mV |
| offset | fast_hot | integrator output common mode against vcm | 1.9 to 15.4 mV |
| qfg | tt | QFG node error through the release edges | 0.36 to 0.57 mV |
| qfg | slow_cold | QFG node error through the release edges | 0.33 to 1.15 mV |
| qfg | fast_hot | QFG node error through the release edges | 0.39 to 0.58 mV |
| cmfb | fast_hot | integ_a2 loop, gates tied | 60.0 to 61.3 deg |
| cmfb | fast_hot | integ_a2 loop, gates released | 70.4 to 71.9 deg |

Every sample of 100 meets its row. The offset sigma over 100 seeds is 7.0 to 7.9 mV, about a fifth above the 10-seed and 30-seed figures.
