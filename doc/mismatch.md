# Mismatch

The project's mismatch rows run 10 fixed seeds in CI. `make mismatch100` runs the same benches with 100 seeds through `signoff sim signoff/essgmf.toml BENCH --corner CORNER --samples 100`: offset and qfg (50 ps release edges with 1 ns of skew) at tt, slow_cold and fast_hot, and cmfb at fast_hot. Every figure below is from the schematic.

## Rows in CI, 10 seeds

| row | figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| offset_sigma (30 seeds, tt) and offset_sigma_corners | output offset sigma | reported | 6.43 mV | 6.35 mV | 6.51 mV |
| integrator_cm_mismatch | each integrator's output common mode against vcm | -30 to 30 mV | 3.4 to 12.3 mV | 0.8 to 9.5 mV | 6.3 to 15.5 mV |
| qfg_hold_mismatch | QFG node error through the release edges | at most 10 mV | 0.39 to 0.48 mV | 0.35 to 1.44 mV | 0.42 to 0.55 mV |
| cmfb_pm_a2_mismatch | integ_a2 loop, gates tied | at least 45 deg | | | 59.8 to 61.1 deg |
| cmfb_pm_a2_released_mismatch | integ_a2 loop, gates released | at least 45 deg | | | 71.7 to 73.1 deg |

The offset figures at tt are from the 10-seed run of the offset bench; the locked offset_sigma row takes 30.

The common-mode limit is the input common-mode range over which the margin rows run the next integrator (vcm +/- 30 mV). Note that every load margin in the gm_cell bench holds the outputs at vcm, so the common-mode error also comes off M2's margin on the output that swings high, which is 6.4 mV at slow_cold with trim 111.

## 100 seeds

| bench | corner | figure | 100 seeds |
|---|---|---|---|
| offset | tt | output offset | -14.0 to 19.4 mV, sigma 7.25 mV |
| offset | slow_cold | output offset | -15.4 to 21.0 mV, sigma 7.84 mV |
| offset | fast_hot | output offset | -12.9 to 18.6 mV, sigma 6.87 mV |
| offset | tt | integrator output common mode against vcm | 1.2 to 16.0 mV |
| offset | slow_cold | integrator output common mode against vcm | -1.5 to 13.3 mV |
| offset | fast_hot | integrator output common mode against vcm | 4.3 to 19.0 mV |

The qfg and cmfb parts of `make mismatch100` have not been run yet.
