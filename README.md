# essgmf

essgmf is a fully differential fourth-order Butterworth gm-C low-pass filter with a 1 MHz cutoff, for the low-IF baseband of a duty-cycled 2.4 GHz receiver on IHP SG13G2. It runs from 1.14 to 1.32 V over -40 to 85 C on sg13_lv devices and settles within 5 us of enable. Two biquads of four identical transconductors set the poles. Each transconductor is a degenerated nMOS pair whose pMOS loads are self-cascodes with a quasi-floating-gate (QFG) upper device, and a 16 MHz start-up sequencer holds the QFG gates at their bias while the filter wakes, releases them and asserts ready.

```
           biquad_a (Q = 0.541)                          biquad_b (Q = 1.307)
 inp/inn -> integ_a1 -----------> integ_a2 ---------> integ_b1 -----------> integ_b2 -> outp/outn
              ^   (gm_in, gm_fb)     |  ^ (gm_fwd,       ^   (gm_in, gm_fb)    |  ^
              +------- -1 -----------+  +- gm_damp)      +------- -1 ----------+  +- gm_damp
 iref, en, trim -> bias -> vbn, vcm, vqb, bias_ok -> essgmf_seq (clk) -> qfg_rst -> drivers -> rst, rstb
```

## Results

First transistor-level cut, every figure from the schematic (no block is drawn yet), with trim at mid-code, from one whole `signoff run signoff/essgmf.toml` (CI's run of this commit's benches, SIGNOFF OPEN). "Run" names the bench. The worst corner is the worst of tt, slow_cold and fast_hot; the -3 dB row also crosses -40, 27 and 85 C at each corner.

| figure | specification | tt | worst corner | run | view |
|---|---|---|---|---|---|
| -3 dB frequency (tt over -40/27/85 C) | 0.7 to 1.4 MHz | 0.976 MHz at 27 C (0.883 to 1.091) | 0.758 MHz, slow_cold at 85 C | ac | schematic |
| DC gain | -1 to +1 dB | -0.28 dB | -0.37 dB, fast_hot | ac | schematic |
| DC gain, input common mode vcm +/- 30 mV (own row) | -1 to +1 dB | -0.33 dB | -0.37 dB, fast_hot | ac | schematic |
| HD3, 200 mVpp differential at 200 kHz | at most -35 dBc | -50.9 dBc | -48.8 dBc, slow_cold | hd3 | schematic |
| output noise, 1 kHz to 2 MHz | at most 300 uV rms (stretch 200) | 237 uV rms (stretch 200 missed) | tt only | noise | schematic |
| supply power | at most 270 uW | 215.8 uW | tt only | power | schematic |
| power-down current | at most 1 uA | 0.012 uA | 0.40 uA, fast_hot | pd | schematic |
| wake: amplitude error from 5 us (from 2 us) | at most 1 dB | 0.00001 dB (0.0026) | 0.00007 dB, fast_hot (0.0068, slow_cold) | wake | schematic |
| wake: common-mode error from 5 us (from 2 us) | at most 10 mV | 0.24 mV (0.24) | 0.25 mV, slow_cold (0.25) | wake | schematic |
| qfg_rst release / ready after enable (own rows) | at most 5 us | 1.38 / 3.25 us | 1.44 / 3.32 us, slow_cold | wake | schematic |
| two-tone rejection, 6 MHz against 200 kHz | at least 40 dB | 62.8 dB | 60.6 dB, fast_hot | function | schematic |
| CMFB phase margin, 4 loops, gates tied and released | at least 45 deg | 58.2 deg | 57.5 deg, fast_hot | cmfb | schematic |
| CMFB phase margin at trim 000 and 111 (own row) | at least 45 deg | not run | 56.9 deg, fast_hot, trim 111 | cmfb | schematic |
| integ_a2 CMFB phase margin, 10 seeds, gates tied / released (own rows, fast_hot) | at least 45 deg | | 59.8 / 71.7 deg, fast_hot | cmfb | schematic |
| QFG node error through the release edges | at most 10 mV | 0.62 mV | 0.93 mV, slow_cold | qfg | schematic |
| start-up: output common mode 10 us after a 10 us ramp | at most 25 mV | 7.8 mV | 11.0 mV, fast_hot | startup | schematic |
| start-up: QFG node error / ready time (own rows) | at most 10 mV / 15 us | 0.12 mV / 13.5 us | 0.39 mV / 13.6 us, fast_hot | startup | schematic |
| integrator DC gain (own row) | at least 30 dB | 36.0 dB | 33.8 dB, fast_hot | gm_cell | schematic |
| saturation margins at full swing over vicm +/- 30 mV and trim 000/100/111: tail, M1, M2 (own rows) | at least 0 mV | 1.6 / 23.1 / 78.1 mV | **tail -34.9 mV, fast_hot, trim 111, vicm - 30 mV (unmet)**; M1 17.5 mV, fast_hot, trim 000; M2 6.4 mV, slow_cold, trim 111 | gm_cell | schematic |
| M1 margin with fast MOS and hot at 1.14 V, trim 000/100/111 (own row, from the crossings) | at least 0 mV | | **-1.26 mV, fast_hot at 1.14 V, trim 000 (unmet)** | gm_cell | schematic |
| input pair upper device margin over vicm +/- 30 mV and trim 000/100/111 (own row) | at least 0 mV | 60.0 mV | **-33.8 mV, fast_hot, trim 000, vicm + 30 mV (unmet, three attempts)** | gm_cell | schematic |
| untrimmed output offset, 30 seeds | reported | 6.8 mV sigma | tt only | offset | schematic |
| untrimmed output offset, 10 seeds (own row) | reported | | 6.35 mV sigma, slow_cold; 6.51 mV sigma, fast_hot | offset | schematic |
| integrator output common mode against vcm, 10 seeds (own row) | -30 to 30 mV | 3.4 to 12.3 mV | 6.3 to 15.5 mV, fast_hot | offset | schematic |
| QFG node error, 10 seeds, 50 ps edges with 1 ns skew (own row) | at most 10 mV | 0.48 mV | 1.44 mV, slow_cold | qfg | schematic |
| model against transistors, f3db | at most 5% | not built |  | model | model (not built) |

Rows not met yet, and every part not built yet, are listed in `signoff/pending`.

## Pins

| pin | direction | level |
|---|---|---|
| inp, inn | in | common mode vcm +/- 30 mV, 200 mVpp differential nominal |
| outp, outn | out | common mode vcm, load up to 0.5 pF per side |
| vcm | out | common-mode reference for the stage ahead, 1 MOhm load at most |
| iref | in | 10 uA into the IP, opened in power-down |
| en | in | 1 enables, CMOS at vdd |
| clk | in | 16 MHz, to the sequencer; must run whenever en is high |
| trim2..0 | in | static, 100 is nominal |
| ready | out | 1 once the output is settled |
| bias_ok | out | 1 once the tails carry about 80% of their current and the supply has stopped rising (slope under about 25 mV/us) |
| vdd | supply | 1.14 to 1.32 V. Power-on with en tied to vdd is supported for linear ramps of 10 us to 1 ms and an RC rise with tau = 5 us, with every QFG node within 10 mV of its bias from ready on. A ramp slower than about 25 mV/us raises ready before it ends, and until it ends the output common mode can be up to 24 mV off vcm (30 mV at slow_cold on a 1 ms ramp, listed in signoff/pending) |

The clock must keep running while en is high. After each release the sequencer ties every QFG node to its bias for 16 clocks in every 24, doubles the period after every 32 refreshes, and from 3.02 ms after the release ties the nodes for 16 clocks in every 1024. Without the refresh the gate tunnelling moves the nodes (0.04 mV/us at fast_hot by the gm_cell bench) while ready stays high. A clock that is absent from enable on leaves the QFG gates tied to their bias and ready low, and the filter still works in that state.

## Use

Two commands do all of the set-up on a fresh machine of this image and run the work:

    tools/setup.sh && make sim      # the whole filter at tt: frequency response and two-tone rejection
    tools/setup.sh && make check    # builds the sequencer and the integ_a2 layout, runs the measurement tests and signoff, prints pending

`tools/setup.sh` installs the Debian packages that the build uses (make, patch, rsync) and checks for the tools that the image provides: ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT` and signoff. CI runs `.ci/run`, which calls the second command.

## Sign-off

The project needs the machine's `signoff` command, which judges every row of `signoff/essgmf.toml` (the specification's locked limits and the project's own rows) at tt, slow_cold and fast_hot. Its last line gives the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN at best.

## Layout

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block |
| layout/ | the Magic script that draws integ_a2 (`make layout`, GDS in build/gds), the EXTBlock fix for its GDS and the script of the picture in doc/ |
| rtl/ | essgmf_seq (SystemVerilog) and its d_cosim wrapper |
| benches/ | ngspice decks, one per figure group; benches/measure holds the project's own measurements |
| tests/ | known-answer decks for those measurements (tests/cases) and the planted fault patches (tests/faults) |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design_review.rst (review table), design_notes.md (failures met, with cause and fix), crossings.md and mismatch.md (records of `make crossings` and `make mismatch100`) |
| crossings/ | the configuration of the crossings run, outside CI |
