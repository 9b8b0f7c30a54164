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

Every figure is from one whole `signoff run signoff/essgmf.toml` (CI's run of commit 74a28b0, SIGNOFF OPEN with pair_saturation the only open row), with trim at mid-code unless a row says otherwise. The drawn integ_a2 is simulated from its extracted layout (capacitance only) and every other block from its schematic, so "extracted" below means the filter with the extracted integ_a2. The gm_cell bench holds no drawn block and is schematic. "Model" is the real-number model with its parameters from block benches at the same corner. "Run" names the bench. The worst corner is the worst of tt, slow_cold and fast_hot, and the -3 dB row also crosses -40, 27 and 85 C at each corner. Where a row sweeps a parameter or prints one value for each node or loop, the tt column gives the worst of them at tt. The datasheet (doc/datasheet.md) gives the same figures as min, typical and max.

| figure | specification | tt | worst corner | run | view |
|---|---|---|---|---|---|
| -3 dB frequency (tt over -40/27/85 C) | 0.7 to 1.4 MHz | 0.974 MHz at 27 C (0.887 to 1.080) | 0.762 MHz, slow_cold at 85 C; 1.281 MHz, fast_hot at -40 C | ac | extracted |
| model against transistors, -3 dB frequency | at most 5% | 0.19% | 0.43%, fast_hot | model | model and extracted |
| DC gain | -1 to +1 dB | -0.29 dB | -0.38 dB, fast_hot | ac | extracted |
| DC gain, input common mode vcm +/- 30 mV (own row) | -1 to +1 dB | -0.34 dB | -0.42 dB, fast_hot | ac | extracted |
| HD3, 200 mVpp differential at 200 kHz | at most -35 dBc | -51.1 dBc | -48.4 dBc, slow_cold | hd3 | extracted |
| HD3 / DC gain at fast_hot, trim 000, input 30 mV high, where pair_saturation misses (own rows) | at most -35 dBc / -1 to +1 dB | | -49.3 dBc / -0.33 dB, fast_hot | hd3, ac | extracted |
| output noise, 1 kHz to 2 MHz, estimated from .noise | at most 300 uV rms (stretch 200) | 248 uV rms (stretch 200 missed) | tt only | noise | extracted |
| supply power: filter with the sequencer co-simulated and the clock detector, plus the routed sequencer | at most 270 uW | 246.4 uW (214.1 + 32.3) | tt only | power | extracted; sequencer from OpenSTA on the routed netlist |
| power-down current, synthesized sequencer with its clock running | at most 1 uA | 0.020 uA | 0.67 uA, fast_hot | pd | extracted |
| power-down: QFG gates tied and ready low (own rows) | none untied or high | none | none | pd | extracted |
| wake: amplitude error from 5 us (from 2 us, from ready) | at most 1 dB | 0.00004 dB (0.003, 0.003) | 0.00005 dB, slow_cold (0.003, 0.003, tt) | wake | extracted |
| wake: common-mode error from 5 us (from 2 us, from ready) | at most 10 mV | 0.25 mV (0.25, 0.25) | 0.25 mV (0.25, 0.25), tt | wake | extracted |
| qfg_rst release / ready after enable (own rows) | at most 5 us | 1.44 / 1.69 us | 1.57 / 1.82 us, slow_cold | wake | extracted |
| two-tone rejection, 6 MHz against 200 kHz | at least 40 dB | 63.0 dB | 60.4 dB, fast_hot | function | extracted |
| CMFB phase margin, 4 loops, gates tied and released (at trim 000 and 111, own row) | at least 45 deg | 61.1 deg | 58.6 deg, fast_hot (58.3, fast_hot, trim 111) | cmfb | extracted |
| integ_a2 CMFB phase margin, 10 seeds, gates tied / released (own rows, fast_hot) | at least 45 deg | | 60.9 / 69.3 deg, fast_hot | cmfb | extracted |
| QFG node error through the release edges (own row with 10 seeds) | at most 10 mV | 0.61 mV (0.55) | 0.73 mV, fast_hot (0.58) | qfg | extracted |
| one refresh from nodes 100 and 200 mV off (own row) | at most 2 mV | 0.03 mV | 0.07 mV, fast_hot | refresh | extracted |
| refresh line on the quiet output, first four harmonics of 666.7 kHz (own row; 10 seeds at tt reported) | at most 5 uV | 0.15 uV (0.21) | 0.16 uV, fast_hot | refresh_line | extracted |
| clock stopped low or high after ready: QFG gates tied / ready low after the stop (own rows) | at most 2 us | 0.84 / 0.84 us | 0.93 / 0.94 us, slow_cold | clock_stop | extracted |
| clock stopped, 2 to 40 us after the stop: QFG node error / output amplitude / common mode (own rows) | at most 10 mV / 1 dB / 10 mV | 0.0025 mV / 0.00001 dB / 0.24 mV | 0.0041 mV, slow_cold / 0.00001 dB / 0.24 mV, tt | clock_stop | extracted |
| clock returned: ready again after its return (own row); gates reopened, ready raised or running clock flagged during the run (own rows) | at most 5 us; none | 1.52 us; none | 1.52 us, slow_cold; none | clock_stop | extracted |
| start-up: output common mode 10 us after a 10 us ramp | at most 25 mV | 7.8 mV | 10.6 mV, fast_hot | startup | extracted |
| start-up: QFG node error / ready time (own rows) | at most 10 mV / 15 us | 0.0002 mV / 13.19 us | 0.0002 mV / 13.44 us, fast_hot | startup | extracted |
| slow power-on, 50 us ramp and RC rise (tau 5 us): QFG node error / output common mode from ready (own rows) | at most 10 / 25 mV | 0.45 / 7.8 mV | 0.45 mV, tt / 10.7 mV, fast_hot | startup_slow | extracted |
| slow power-on, 100 us ramp: QFG node error / output common mode from ready (own rows) | at most 10 / 25 mV | 0.54 / 8.0 mV | 0.68 mV, slow_cold / 10.9 mV, fast_hot | startup_slow | extracted |
| supply at which bias_ok falls (own row) | 0.85 to 1.1 V | 0.958 V | 0.893 V, fast_hot; 1.024 V, slow_cold | model (its wake deck) | extracted |
| supply ripple (5 mV at 0.1 to 10 MHz) and 30 mV steps: bias_ok or ready drops / QFG node error (own rows) | none / at most 10 mV | none / 3.8 mV | none / 5.1 mV, slow_cold | supply | extracted |
| integrator DC gain (own row) | at least 30 dB | 35.7 dB | 33.5 dB, fast_hot | gm_cell | schematic |
| saturation margins at full swing over vicm +/- 30 mV and trim 000/100/111: tail, M1, M2 (own rows) | at least 0 mV | 16.4 / 49.6 / 146.3 mV | tail 15.2 mV, M1 45.1 mV, M2 131.3 mV, all slow_cold, trim 111 | gm_cell | schematic |
| M1 margin with fast MOS and hot at 1.14 V, trim 000/100/111 (own row) | at least 0 mV | | 43.3 mV, fast_hot at 1.14 V, trim 111 | gm_cell | schematic |
| input pair upper device margin over vicm +/- 30 mV and trim 000/100/111 (own row) | at least 0 mV | 61.9 mV | **-26.8 mV, fast_hot, trim 000, vicm + 30 mV (unmet, out of reach after three recorded attempts)** | gm_cell | schematic |
| untrimmed output offset, sigma (30 seeds at tt, 10 at the others) | reported | 7.2 mV | 7.6 mV, slow_cold | offset | extracted |
| integrator output common mode against vcm, 10 seeds (own row) | -30 to 30 mV | | -0.5 to 15.3 mV over the corners, 15.3 mV at fast_hot | offset | extracted |
| sequencer testbench around the model: failures / checks | 0 / at least 10 | 0 / 584 | | seq_tb | RTL and model |
| sequencer reset test: unknown outputs / outputs read | 0 / at least 2 | 0 / 3 | | seq_reset | RTL |
| sequencer flow: DRC violations after routing; setup / hold slack, slow and fast, 5% derate | 0; at least 0 ns | 0; slow 48.28 / 0.926 ns, fast 48.97 / 0.099 ns | | seq_flow | routed, RCX |
| area, integ_a2 measured and the rest estimated | reported | 109,810 um2 (integ_a2 16,570 measured) | | area | drawn integ_a2 and estimate |

On its own (signoff/integ_a2.toml, SIGNOFF PASS in the same CI run: DRC, LVS, extraction) the drawn integ_a2 has a unity-gain frequency of 1.752 MHz at tt, 1.654 MHz at slow_cold and 1.879 MHz at fast_hot (own row, 1.3 to 2.6 MHz, extracted). Its largest distance from an N+ area to a substrate tie is 12.7 um and its smallest space beside a wide Metal2 to Metal5 line is 2.6 um, by the project's own measurement of the GDS. The extracted integ_a2 moves the filter's -3 dB frequency at tt and 27 C from 0.977 MHz on the schematic to 0.974 MHz, by -0.30% (ac bench, `signoff sim` with and without `--schematic`). Its outputs are routed as mirror images about a supply, with rst and rstb shielded from both, so the refresh puts no measurable line on the output.

Rows not met yet, and every part not built yet, are listed in `signoff/pending`. The long records (2 ms hold, refresh periods, slow ramps, 100 mismatch seeds, crossings, the model's HD3 against amplitude, trim sweep and dynamic range) are in doc/design_notes.md, doc/mismatch.md, doc/crossings.md and doc/model.md.

## Pins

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
