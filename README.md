# essgmf

essgmf is a fully differential fourth-order Butterworth gm-C low-pass filter with a 1 MHz cutoff, for the low-IF baseband of a duty-cycled 2.4 GHz receiver on IHP SG13G2. It runs from 1.14 to 1.32 V over -40 to 85 C on sg13_lv devices and settles within 5 us of enable. Two biquads of four identical transconductors set the poles. Each transconductor is a degenerated nMOS pair whose pMOS loads are self-cascodes with a quasi-floating-gate (QFG) upper device, and a 16 MHz start-up sequencer holds the QFG gates at their bias while the filter wakes, releases them and asserts ready.

```
           biquad_a (Q = 0.541)                          biquad_b (Q = 1.307)
 inp/inn -> integ_a1 -----------> integ_a2 ---------> integ_b1 -----------> integ_b2 -> outp/outn
              ^   (gm_in, gm_fb)     |  ^ (gm_fwd,       ^   (gm_in, gm_fb)    |  ^
              +------- -1 -----------+  +- gm_damp)      +------- -1 ----------+  +- gm_damp
 iref, en, trim -> bias -> vbn, vcm, vqb, bias_ok -> essgmf_seq (clk) -> qfg_rst -> drivers -> rst, rstb
                               clk -> clock_detect -> resets essgmf_seq, ties qfg_rst, lowers ready while clk is stopped
```

## Results

Every figure is from one whole `signoff run signoff/essgmf.toml` (CI's run of commit 41a2ca1 on a clean clone, SIGNOFF OPEN with pair_saturation the only open row), with trim at mid-code unless a row says otherwise. The four drawn integrators are simulated from their extracted layouts (capacitance only, with the rows' shorted end dummies dropped) and every other block from its schematic, so "extracted" below means the filter with the four extracted integrators. The gm_cell bench holds no drawn block and is schematic. "Model" is the real-number model with its parameters from block benches at the same corner. "Run" names the bench. The worst corner is the worst of tt, slow_cold and fast_hot, and the -3 dB row also crosses -40, 27 and 85 C at each corner. Where a row sweeps a parameter or prints one value for each node or loop, the tt column gives the worst of them at tt. The datasheet (doc/datasheet.md) gives the same figures as min, typical and max.

| figure | specification | tt | worst corner | run | view |
|---|---|---|---|---|---|
| -3 dB frequency (tt over -40/27/85 C) | 0.7 to 1.4 MHz | 0.976 MHz at 27 C (0.874 to 1.107) | 0.758 MHz, slow_cold at 85 C; 1.297 MHz, fast_hot at -40 C | ac | extracted |
| model against transistors, -3 dB frequency | at most 5% | 0.75% | 0.84%, slow_cold | model | model and extracted |
| DC gain | -1 to +1 dB | -0.36 dB | -0.45 dB, fast_hot | ac | extracted |
| DC gain, input common mode vcm +/- 30 mV (own row) | -1 to +1 dB | -0.42 dB | -0.51 dB, fast_hot | ac | extracted |
| HD3, 200 mVpp differential at 200 kHz | at most -35 dBc | -44.9 dBc | -41.7 dBc, slow_cold | hd3 | extracted |
| HD3 / DC gain at fast_hot, trim 000, input 30 mV high, where pair_saturation misses (own rows) | at most -35 dBc / -1 to +1 dB | | -44.0 dBc / -0.39 dB, fast_hot | hd3, ac | extracted |
| output noise, 1 kHz to 2 MHz, estimated from .noise | at most 300 uV rms (stretch 200) | 188.2 uV rms (stretch met) | tt only | noise | extracted |
| supply power: filter with the sequencer co-simulated and the clock detector, plus the routed sequencer | at most 270 uW | 246.3 uW (214.0 + 32.3) | tt only | power | extracted; sequencer from OpenSTA on the routed netlist |
| power-down current, synthesized sequencer with its clock running | at most 1 uA | 0.020 uA | 0.67 uA, fast_hot | pd | extracted |
| power-down: QFG gates tied and ready low (own rows) | none untied or high | none | none | pd | extracted |
| wake: amplitude error from 5 us (from 2 us, from ready) | at most 1 dB | 0.00005 dB (0.005, 0.005) | 0.00005 dB, slow_cold (0.015, 0.015, slow_cold) | wake | extracted |
| wake: common-mode error from 5 us (from 2 us, from ready) | at most 10 mV | 0.22 mV (0.22, 0.22) | 0.23 mV (0.23, 0.23), slow_cold | wake | extracted |
| qfg_rst release / ready after enable (own rows) | at most 5 us | 1.44 / 1.69 us | 1.57 / 1.82 us, slow_cold | wake | extracted |
| two-tone rejection, 6 MHz against 200 kHz | at least 40 dB | 62.7 dB | 61.2 dB, fast_hot | function | extracted |
| CMFB phase margin, 4 loops, gates tied and released (at trim 000 and 111, own row) | at least 45 deg | 56.8 deg | 54.8 deg, fast_hot (54.4, fast_hot, trim 111) | cmfb | extracted |
| integ_a2 CMFB phase margin, 10 seeds, gates tied / released (own rows, fast_hot) | at least 45 deg | | 56.0 / 63.0 deg, fast_hot | cmfb | extracted |
| QFG node error through the release edges (own row with 10 seeds) | at most 10 mV | 1.23 mV (1.44) | 2.38 mV, slow_cold (6.37) | qfg | extracted |
| one refresh from nodes 100 and 200 mV off (own row) | at most 2 mV | 0.03 mV | 0.06 mV, fast_hot | refresh | extracted |
| refresh line on the quiet output, first four harmonics of 666.7 kHz (own row; 10 seeds at tt reported) | at most 5 uV | 0.27 uV (0.29) | 0.31 uV, fast_hot | refresh_line | extracted |
| clock stopped low or high after ready: QFG gates tied / ready low after the stop (own rows) | at most 2 us | 0.84 / 0.84 us | 0.94 / 0.94 us, slow_cold | clock_stop | extracted |
| clock stopped, 2 to 40 us after the stop: QFG node error / output amplitude / common mode (own rows) | at most 10 mV / 1 dB / 10 mV | 0.0041 mV / 0.00001 dB / 0.22 mV | 0.0075 mV / 0.00003 dB / 0.23 mV, slow_cold | clock_stop | extracted |
| clock returned: ready again after its return (own row); gates reopened, ready raised or running clock flagged during the run (own rows) | at most 5 us; none | 1.52 us; none | 1.52 us, slow_cold; none | clock_stop | extracted |
| start-up: output common mode 10 us after a 10 us ramp | at most 25 mV | 8.2 mV | 10.9 mV, fast_hot | startup | extracted |
| start-up: QFG node error / ready time (own rows) | at most 10 mV / 15 us | 0.0001 mV / 13.19 us | 0.0001 mV / 13.44 us, fast_hot | startup | extracted |
| slow power-on, 50 us ramp and RC rise (tau 5 us): QFG node error / output common mode from ready (own rows) | at most 10 / 25 mV | 0.38 / 8.3 mV | 0.38 mV, tt / 11.0 mV, fast_hot | startup_slow | extracted |
| slow power-on, 100 us ramp: QFG node error / output common mode from ready (own rows) | at most 10 / 25 mV | 0.51 / 8.5 mV | 0.59 mV, slow_cold / 11.2 mV, fast_hot | startup_slow | extracted |
| supply at which bias_ok falls (own row) | 0.85 to 1.1 V | 0.959 V | 0.893 V, fast_hot; 1.024 V, slow_cold | model (its wake deck) | extracted |
| supply ripple (5 mV at 0.1 to 10 MHz) and 30 mV steps: bias_ok or ready drops / QFG node error (own rows) | none / at most 10 mV | none / 3.1 mV | none / 4.2 mV, slow_cold | supply | extracted |
| integrator DC gain (own row) | at least 30 dB | 36.0 dB | 33.6 dB, fast_hot | gm_cell | schematic |
| saturation margins at full swing over vicm +/- 30 mV and trim 000/100/111: tail, M1, M2 (own rows) | at least 0 mV | 24.3 / 40.4 / 144.7 mV | tail 23.7 mV, M1 34.9 mV, M2 132.3 mV, all slow_cold, trim 111 | gm_cell | schematic |
| M1 margin with fast MOS and hot at 1.14 V, trim 000/100/111 (own row) | at least 0 mV | | 35.8 mV, fast_hot at 1.14 V, trim 111 | gm_cell | schematic |
| input pair upper device margin over vicm +/- 30 mV and trim 000/100/111 (own row) | at least 0 mV | 63.5 mV | **-25.4 mV, fast_hot, trim 000, vicm + 30 mV (unmet, out of reach after three recorded attempts)** | gm_cell | schematic |
| untrimmed output offset, sigma (30 seeds at tt, 10 at the others) | reported | 5.3 mV | 6.1 mV, slow_cold | offset | extracted |
| integrator output common mode against vcm, 10 seeds (own row) | -30 to 30 mV | | 0.7 to 14.5 mV over the corners, 14.5 mV at fast_hot | offset | extracted |
| sequencer testbench around the model: failures / checks | 0 / at least 10 | 0 / 584 | | seq_tb | RTL and model |
| sequencer reset test: unknown outputs / outputs read | 0 / at least 2 | 0 / 3 | | seq_reset | RTL |
| sequencer flow: DRC violations after routing; setup / hold slack, slow and fast, 5% derate | 0; at least 0 ns | 0; slow 48.28 / 0.926 ns, fast 48.97 / 0.099 ns | | seq_flow | routed, RCX |
| area: the four integrators measured, the bias and the drivers estimated; the sequencer, its supply switch and the clock detector not counted | reported | 141,160 um2 (107,910 measured) | | area | drawn integrators and estimate |

Each drawn integrator also passes its own sign-off (signoff/integ_a1.toml to integ_b2.toml, SIGNOFF PASS in the same CI run: DRC in the kit's main and maximal decks, LVS, extraction), with one row on its unity-gain frequency Gm/(2 pi C), read with its own outputs damping it and the filter's next stages as its load:

| integrator | unity-gain frequency, tt / slow_cold / fast_hot | row | area |
|---|---|---|---|
| integ_a1 | 0.548 / 0.530 / 0.576 MHz | 0.38 to 0.76 MHz | 39,291 um2 |
| integ_a2 | 1.824 / 1.772 / 1.904 MHz | 1.3 to 2.6 MHz | 18,267 um2 |
| integ_b1 | 1.314 / 1.273 / 1.377 MHz | 0.92 to 1.84 MHz | 21,698 um2 |
| integ_b2 | 0.771 / 0.750 / 0.804 MHz | 0.54 to 1.07 MHz | 28,657 um2 |

By the project's own measurement of each GDS, the largest distance from an N+ area to a substrate tie is 12.7 um and the smallest space beside a wide Metal2 to Metal5 line is 3.0 um. The four extractions move the filter's -3 dB frequency at tt and 27 C from 1.019 MHz on the schematic to 0.976 MHz, by -4.2%, since the capacitor arrays' wiring adds 0.11 to 0.31 pF to each output (ac bench, `signoff sim` with and without `--schematic`). The unit capacitors are sized on the extraction. Every integrator's outputs are routed as mirror images about a supply, with rst and rstb shielded from both, and the refresh line on the quiet output stays under 0.32 uV with all four drawn.

Rows not met yet, and every part not built yet, are listed in `signoff/pending`. The long records (2 ms hold, refresh periods, slow ramps, 100 mismatch seeds, crossings, the model's HD3 against amplitude, trim sweep and dynamic range) are in doc/design_notes.md, doc/mismatch.md, doc/crossings.md and doc/model.md, with the circuit that each was run on.

## Pins

These are the pins of the IP assembled from essgmf, essgmf_seq on seq_supply and clock_detect, joined as in doc/sequencer.md (Clock detector). The subcircuit essgmf (cells/essgmf.sp) has no clk or ready pin, and its qfg_rst input (1 ties every QFG gate to vqb) takes clock_detect's qfg_rst and is never tied low or left open.

| pin | direction | level |
|---|---|---|
| inp, inn | in | common mode vcm +/- 30 mV, 200 mVpp differential nominal |
| outp, outn | out | common mode vcm, load up to 0.5 pF per side |
| vcm | out | common-mode reference for the stage ahead, 1 MOhm load at most |
| iref | in | 10 uA into the IP, opened in power-down |
| en | in | 1 enables, CMOS at vdd |
| clk | in | 16 MHz, to the sequencer and the clock detector |
| trim2..0 | in | static, 100 is nominal |
| ready | out | 1 once the output is settled |
| bias_ok | out | 1 once the tails carry about 80% of their current, the supply is above its level (0.89 to 1.02 V over the corners) and it has stopped rising (slope under about 25 mV/us) |
| vdd | supply | 1.14 to 1.32 V. en may be tied to vdd: linear power-on ramps of 10, 50 and 100 us and an RC rise with tau = 5 us leave every QFG node within 10 mV of its bias and the output common mode within 25 mV of vcm from ready on (startup and startup_slow rows at every corner), because bias_ok waits for the supply level |

After each release the sequencer ties every QFG node to its bias for 16 clocks in every 24, doubles the period after every 32 refreshes, and from 3.02 ms after the release ties the nodes for 16 clocks in every 1024. Without the refresh the gate tunnelling would move the nodes (0.034 mV/us at fast_hot by the gm_cell bench). So a clock detector on the always-on supply (cells/clock_detect.sp) watches the clock while en is high. A clock that stops, low or high, ties every QFG gate to its bias and lowers ready within 2 us, and the filter works on with its gates tied. When the clock returns, the sequencer runs its whole wake again and ready rises within 5 us. A clock that is absent from enable on leaves the QFG gates tied and ready low in the same way.

## Use

Two commands do all of the set-up on a fresh machine of this image and run the work:

    tools/setup.sh && make sim      # the whole filter at tt: frequency response and two-tone rejection
    tools/setup.sh && make check    # builds the sequencer (and routes it) and the four integrators' layouts, runs the measurement tests and signoff, prints pending

`tools/setup.sh` installs the Debian packages that the build uses (make, patch, rsync, and the distribution's matplotlib for the datasheet's curves) and checks for the tools that the image provides: ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`, signoff, and for the sequencer's flow OpenROAD, Yosys with its built-in read_slang, KLayout and the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow). CI runs `.ci/run`, which calls the second command.

## Sign-off

The project needs the machine's `signoff` command, which judges every row of `signoff/essgmf.toml` (the specification's locked limits and the project's own rows) at tt, slow_cold and fast_hot, and each drawn integrator in its own configuration (signoff/integ_a1.toml to integ_b2.toml: DRC, LVS, extraction and its unity-gain row). Its last line gives the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN at best.

## Layout

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block |
| layout/ | the Magic script that draws each of the four integrators (`make layout`, GDS in build/gds), the EXTBlock fix for their GDS and the script of the picture in doc/ |
| rtl/ | essgmf_seq (SystemVerilog) and its d_cosim wrapper |
| model/ | the real-number model of essgmf (SystemVerilog) and its testbench for the model bench |
| tb/ | the sequencer's self-checking testbench around the model (seq_tb) and its reset test (seq_reset) |
| flow/ | the script that runs the stock OpenROAD flow on the sequencer, its constraints and the reader of its reports |
| tools/ | set-up, the converter of the synthesized or routed sequencer into the kit's transistor cells (`make gates`, `make routed`) and its SPEF reader |
| records/ | the configuration of the long records (make targets), outside CI, and the records of the attempts behind a row marked out of reach |
| benches/ | ngspice decks, one per figure group; benches/power holds the power bench (a command bench with OpenSTA for the sequencer's part); benches/measure holds the project's own measurements |
| tests/ | known-answer decks for those measurements (tests/cases) and the planted fault patches (tests/faults) |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | datasheet.md, design_review.rst (review table), design_notes.md (failures met, with cause and fix), model.md (the model and its records), sequencer.md, crossings.md and mismatch.md (records of `make crossings` and `make mismatch100`); doc/plots holds the datasheet's curves and their script (`make curves`) |
| crossings/ | the configuration of the crossings run, outside CI |
