# essgmf datasheet

essgmf is a fully differential fourth-order Butterworth gm-C low-pass filter with a 1 MHz cutoff for the low-IF baseband of a duty-cycled 2.4 GHz receiver on IHP SG13G2. Two biquads (Q = 0.541 and 1.307) of four identical transconductors set the poles. Each transconductor is a degenerated nMOS pair whose pMOS loads are self-cascodes with a quasi-floating-gate (QFG) upper device, which raises the integrators' DC gain at a low supply. A 16 MHz sequencer (essgmf_seq) holds the QFG gates at their bias while the filter wakes, releases them, asserts ready, and refreshes them while the filter runs. The filter settles within 5 us of enable and draws under 1 uA in power-down.

```
           biquad_a (Q = 0.541)                          biquad_b (Q = 1.307)
 inp/inn -> integ_a1 -----------> integ_a2 ---------> integ_b1 -----------> integ_b2 -> outp/outn
              ^   (gm_in, gm_fb)     |  ^ (gm_fwd,       ^   (gm_in, gm_fb)    |  ^
              +------- -1 -----------+  +- gm_damp)      +------- -1 ----------+  +- gm_damp
 iref, en, trim -> bias -> vbn, vcm, vqb, bias_ok -> essgmf_seq (clk) -> qfg_rst -> drivers -> rst, rstb
                               clk -> clock_detect -> resets essgmf_seq, ties qfg_rst, lowers ready while clk is stopped
```

## Sources of the figures

Every figure below names its run and its view:

- **extracted**: the whole filter with the four drawn integrators from their extracted layouts (capacitance only, the rows' shorted end dummies dropped) and every other block from its schematic, from CI's whole `signoff run signoff/essgmf.toml` of commit 41a2ca1. This is the view of the specification's -3 dB row.
- **schematic**: a block bench that holds no drawn block (the gm_cell bench), from the same run.
- **model**: the real-number model (model/essgmf_model.sv) with parameters from block benches at the same corner, from the model bench of the same CI run or from the make targets named in the row (recorded in doc/model.md).

Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -40 C, slow passives) and fast_hot (ff, 1.32 V, 85 C, fast passives). The -3 dB frequency also crosses -40, 27 and 85 C at each corner. Trim is 100 unless a row says otherwise.

## Pins

These are the pins of the IP assembled from essgmf, essgmf_seq on seq_supply and clock_detect, joined as in doc/sequencer.md (Clock detector). The subcircuit essgmf (cells/essgmf.sp) has no clk or ready pin, and its qfg_rst input (1 ties every QFG gate to vqb) takes clock_detect's qfg_rst and is never tied low or left open.

| pin | direction | level |
|---|---|---|
| inp, inn | in | common mode vcm +/- 30 mV, 200 mVpp differential nominal |
| outp, outn | out | common mode vcm, load up to 0.5 pF per side |
| vcm | out | common-mode reference for the stage ahead, 1 MOhm load at most |
| iref | in | 10 uA into the IP, opened in power-down |
| en | in | 1 enables, CMOS at vdd |
| clk | in | 16 MHz to the sequencer and the clock detector |
| trim2..0 | in | static, 100 is nominal |
| ready | out | 1 once the output is settled |
| bias_ok | out | 1 once the tails carry about 80% of their current, the supply is above its level and no longer rising faster than about 25 mV/us |
| vdd, vss | supply | 1.14 to 1.32 V |

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| supply vdd | 1.14 V | 1.2 V | 1.32 V |
| temperature | -40 C | 27 C | 85 C |
| reference current iref | | 10 uA | |
| clock | | 16 MHz | |
| input common mode | vcm - 30 mV | vcm | vcm + 30 mV |
| output load per side | | | 0.5 pF |

en may be tied to vdd. bias_ok then waits for the supply to pass its level (0.90 V at fast_hot, 0.97 V at tt and 1.03 V at slow_cold, by a dc sweep of the bias block, schematic) and for the supply's slope to fall under about 25 mV/us. On a ramp slower than about 25 mV/us the QFG gates can therefore be released, and ready raised, as soon as the supply passes its level, below the operating range: on the 100 us linear ramp at fast_hot the gates were released with the supply at 0.917 V and ready rose 69.7 us into the ramp, at 0.920 V (startup_slow bench, `signoff sim signoff/essgmf.toml startup_slow --corner fast_hot --at shape=0 --at t_ramp=100u` on commit b32d4c3, extracted). Linear power-on ramps of 10, 50 and 100 us and an RC rise with tau = 5 us are judged at every corner (the specification's startup row and the project's startup_slow rows), and ramps of 300 us and 1 ms were run once at every corner (`make ramps`, at most 10.7 mV of output common mode and 0.42 mV on the QFG nodes from ready, on the circuit before the noise change with integ_a2 alone extracted, not rerun since). Slower ramps have not been simulated.

## Characteristics

Min and max are over tt, slow_cold and fast_hot (and over -40, 27 and 85 C for the -3 dB frequency), typical is tt at 27 C. All are from CI's whole run of commit 41a2ca1 unless the run says otherwise. Where a row prints one value for each node or loop, typical is the worst of them at tt.

| parameter | conditions | min | typ | max | unit | specification | view | run |
|---|---|---|---|---|---|---|---|---|
| -3 dB frequency | trim 100 | 0.758 | 0.976 | 1.297 | MHz | 0.7 to 1.4 | extracted | ac |
| model against transistors, -3 dB frequency | each corner at its own temperature | 0.51 | 0.75 | 0.84 | % | at most 5 | model | model |
| DC gain | 10 Hz | -0.45 | -0.36 | -0.27 | dB | -1 to 1 | extracted | ac |
| DC gain | input common mode vcm +/- 30 mV | -0.51 | -0.42 | -0.21 | dB | -1 to 1 | extracted | ac |
| integrator DC gain, 2 Gm R | one gm_cell with its bias and CMFB | 33.6 | 36.0 | 39.0 | dB | at least 30 (own) | schematic | gm_cell |
| HD3 | 200 mVpp differential at 200 kHz | -47.4 | -44.9 | -41.7 | dBc | at most -35 | extracted | hd3 |
| HD3 / DC gain where the input pair's upper device is furthest into triode | fast_hot, trim 000, input 30 mV high | | | -44.0 / -0.39 | dBc / dB | at most -35 / -1 to 1 (own) | extracted | hd3, ac |
| output noise | differential, 1 kHz to 2 MHz, estimated from .noise | | 188.2 | | uV rms | at most 300 (200 stretch) | extracted | noise, tt only |
| two-tone rejection | equal 200 kHz and 6 MHz tones | 61.2 | 62.7 | 63.8 | dB | at least 40 | extracted | function |
| untrimmed output offset, sigma | inputs at vcm, 30 seeds at tt and 10 at the others | 5.3 | 5.3 | 6.1 | mV | reported | extracted | offset |
| integrator output common mode against vcm | 10 seeds, every integrator | 0.7 | | 14.5 | mV | -30 to 30 (own) | extracted | offset |
| CMFB phase margin | four loops, gates tied and released, trim 000, 100 and 111 | 54.4 | 56.4 | 74.7 | deg | at least 45 | extracted | cmfb |
| supply power | enabled and settled, vdd and iref pins: the filter with the sequencer co-simulated and the clock detector, plus the routed sequencer | | 246.3 | | uW | at most 270 | extracted; the sequencer's 32.3 uW from OpenSTA on the routed netlist | power, tt only |
| supply power, filter part | as above, transient average over two refresh periods after ready | | 214.0 | | uW | reported (own) | extracted | power, tt only |
| supply power, sequencer part | report_power, typical Liberty, extracted wire loads, activity of an Icarus run of the routed netlist | | 32.3 | | uW | reported (own) | routed, Liberty | power, tt only |
| power-down current | vdd and iref pins, synthesized sequencer with its clock running | 0.0029 | 0.020 | 0.67 | uA | at most 1 | extracted | pd |
| qfg_rst release after enable | | 1.38 | 1.44 | 1.57 | us | at most 5 (own) | extracted | wake |
| ready after enable | | 1.63 | 1.69 | 1.82 | us | at most 5 (own) | extracted | wake |
| amplitude error from 5 us after enable | 200 kHz tone | 0.00004 | 0.00005 | 0.00005 | dB | at most 1 | extracted | wake |
| common-mode error from 5 us after enable | 200 kHz tone | 0.20 | 0.22 | 0.23 | mV | at most 10 | extracted | wake |
| amplitude / common-mode error from ready | 200 kHz tone | 0.0002 / 0.20 | 0.005 / 0.22 | 0.015 / 0.23 | dB / mV | at most 1 / 10 (own) | extracted | wake |
| QFG node error through the release edges | edges 50 ps to 5 ns, skew -1 to 1 ns | 0.15 | 1.23 | 2.38 | mV | at most 10 | extracted | qfg |
| QFG node error through the release edges, mismatch | 10 seeds, 50 ps edges, -1 ns skew | 0.45 | 1.44 | 6.37 | mV | at most 10 (own) | extracted | qfg |
| QFG node error after one refresh | nodes started 100 and 200 mV off | 0.012 | 0.030 | 0.061 | mV | at most 2 (own) | extracted | refresh |
| output common mode after power-on | 10 us ramp, 10 us later | 5.1 | 8.2 | 10.9 | mV | at most 25 | extracted | startup |
| ready after the start of a 10 us power-on ramp | en tied to vdd | 12.94 | 13.19 | 13.44 | us | at most 15 (own) | extracted | startup |
| refresh line on the output | input quiet, largest of the first four harmonics of 666.7 kHz | 0.25 | 0.27 | 0.31 | uV | at most 5 (own) | extracted | refresh_line |
| refresh line on the output, mismatch | as above, 10 seeds at tt | | 0.29 | | uV | reported (own) | extracted | refresh_line |
| QFG gates tied after the clock stops | clock stopped low or high after ready | 0.65 | 0.84 | 0.94 | us | at most 2 (own) | extracted | clock_stop |
| ready low after the clock stops | same runs | 0.65 | 0.84 | 0.94 | us | at most 2 (own) | extracted | clock_stop |
| QFG node error / output amplitude / common-mode error while the clock is stopped | 2 to 40 us after the stop | 0.0011 / 0.000004 / 0.20 | 0.0041 / 0.00001 / 0.22 | 0.0075 / 0.00003 / 0.23 | mV / dB / mV | at most 10 / 1 / 10 (own) | extracted | clock_stop |
| ready again after the clock returns | same runs | 1.49 | 1.52 | 1.52 | us | at most 5 (own) | extracted | clock_stop |
| output common mode from ready, slow power-on | 50 us ramp, RC rise with tau = 5 us and 100 us ramp | 5.1 | 8.5 | 11.2 | mV | at most 25 (own) | extracted | startup_slow |
| QFG node error from ready, slow power-on | same runs | 0.33 | 0.51 | 0.59 | mV | at most 10 (own) | extracted | startup_slow |
| supply at which bias_ok falls | falling supply, filter running | 0.893 | 0.959 | 1.024 | V | 0.85 to 1.1 (own) | extracted | model (its wake deck) |
| QFG node error under supply ripple and steps | 5 mV at 0.1, 1 and 10 MHz, 30 mV steps; bias_ok and ready never fall | 1.9 | 3.1 | 4.2 | mV | at most 10 (own) | extracted | supply |
| unity-gain frequency of integ_a1 / integ_a2 / integ_b1 / integ_b2 | each integrator alone | 0.530 / 1.772 / 1.273 / 0.750 | 0.548 / 1.824 / 1.314 / 0.771 | 0.576 / 1.904 / 1.377 / 0.804 | MHz | 0.38 to 0.76 / 1.3 to 2.6 / 0.92 to 1.84 / 0.54 to 1.07 (own) | extracted | each integrator's sign-off |

"Own" marks a row of the project's own in signoff/essgmf.toml rather than a limit of the specification. Margins of every device in the gm_cell over the input common-mode range and trim codes are in the README's results table.

## Wake, ready and power-down

With en high the bias starts, and bias_ok rises once the tails carry about 80% of their current and the supply is above its level. The sequencer leaves reset two clocks later, releases the QFG gates after 18 more clocks and raises ready 4 clocks after the release. After each release it ties every QFG node to its bias for 16 clocks in every 24, doubles the period after every 32 refreshes, and from 3.02 ms after the release ties the nodes for 16 clocks in every 1024. en falling turns everything off at once, with qfg_rst high and ready low.

A clock detector (clock_detect) on the always-on supply watches the clock while en is high. Two timers of 0.4 pF, charged by about 0.29 uA each and emptied by the clock's high and low phases, flag a clock stopped at either level. The flag ties every QFG gate, holds the sequencer in reset and lowers ready, 0.65 to 0.94 us after the stop (clock_stop bench, extracted), and the filter works on with its gates tied: from 2 to 40 us after the stop every QFG node stays within 0.008 mV of its bias and the output within 0.23 mV and 0.0001 dB of its final common mode and amplitude. When the clock returns the sequencer runs its whole wake again, and ready rises 1.49 to 1.52 us later. A clock absent from enable on leaves the QFG gates tied and ready low in the same way. The detector draws 0.8 uA at tt while the clock runs and is off in power-down (0.026 uA of the power-down current at fast_hot).

| step | clocks | time at 16 MHz |
|---|---|---|
| synchroniser after en and bias_ok are both high | 2 | 0.125 us |
| QFG gates released (qfg_rst falls) | 18 more | 1.25 us after bias_ok |
| ready rises | 4 after the release | 1.5 us after bias_ok |
| refresh width | 16 | 1.0 us |
| refresh period after the release | 24, doubling after every 32 refreshes | 1.5 us at first |
| settled refresh period | 1024, from 3.02 ms after the release | 64 us |

In the whole filter (wake bench, extracted) the release comes 1.38 to 1.57 us and ready 1.63 to 1.82 us after enable, so bias_ok rises about 0.2 us after enable. ready is gated by en and bias_ok on the always-on supply, and the QFG gates are tied whenever either is low, so an unpowered sequencer cannot open them.

In power-down the sequencer's supply is opened by a header switch (seq_supply), so its leakage and its clock gate's toggling do not count. The pd bench holds the synthesized sequencer as the kit's transistor cells and the clock detector with the 16 MHz clock running.

The supply power row adds two parts. The filter's part is a transient average of the vdd and iref pins over two refresh periods after ready, with the sequencer co-simulated and the clock detector, switch and ready gate at transistor level. The sequencer's part comes from OpenSTA's report_power on the routed sequencer (typical Liberty, extracted wire loads) with the switching activity of an Icarus run of the routed netlist over the same window, because ngspice stops with "timestep too small" in the kit's flip-flops once they toggle. OpenSTA's figure is about twice what a partial transistor run of the synthesized sequencer gave, and the row takes the larger.

The sequencer is described in doc/sequencer.md. Its flow figures come from the seq_flow bench (stock ORFS on sg13g2_stdcell, routed, RCX parasitics, slow and fast corners with a 5% derate).

## Trim

The three trim pins scale the tail current and with it Gm, in steps of 1.3 to 1.9% of the code-100 -3 dB frequency (`make trim-sweep`, model and extracted, each code with its own block benches).

| trim | tt, 27 C | slow_cold, -40 C | fast_hot, 85 C |
|---|---|---|---|
| 000 | 0.907 MHz (-6.9%) | 0.860 MHz (-6.7%) | 0.971 MHz (-7.1%) |
| 001 | 0.925 MHz (-5.0%) | 0.877 MHz (-4.9%) | 0.991 MHz (-5.2%) |
| 010 | 0.942 MHz (-3.3%) | 0.892 MHz (-3.2%) | 1.010 MHz (-3.4%) |
| 011 | 0.959 MHz (-1.5%) | 0.907 MHz (-1.5%) | 1.027 MHz (-1.7%) |
| 100 | 0.974 MHz (code 100) | 0.921 MHz (code 100) | 1.045 MHz (code 100) |
| 101 | 0.989 MHz (+1.5%) | 0.935 MHz (+1.4%) | 1.061 MHz (+1.5%) |
| 110 | 1.004 MHz (+3.0%) | 0.948 MHz (+2.9%) | 1.077 MHz (+3.0%) |
| 111 | 1.017 MHz (+4.4%) | 0.961 MHz (+4.3%) | 1.093 MHz (+4.5%) |

These figures were recorded with `make trim-sweep` on the circuit before the degeneration resistor was halved (design notes, "Output noise against the 200 uV stretch"), and were not rerun. The trim moves the 2/gm part of 1/Gm, which is now a larger share, so its steps are larger on the present circuit. The figures are extracted (integ_a2 alone drawn then), each at the corner's own temperature. The model follows them within 0.43% at every code and corner, and the DC gain stays between -0.39 and -0.19 dB. Against code 100 the trim reaches -7.1 to +4.5% of the -3 dB frequency, so it can pull the slowest crossing of the -3 dB row (0.762 MHz at slow_cold and 85 C) up by about 4%, and the fastest (1.281 MHz at fast_hot and -40 C) down by about 7%.

## Linearity and dynamic range

HD3 at 200 kHz rises by about 12 dB for every doubling of the input, as a cubic term does (`make model-hd3`, model). The model's HD3 at 200 mVpp agrees with the hd3 bench within 0.3 dB at every corner (records of commit 41a2ca1).

| corner | input for -35 dBc HD3 | output swing for -35 dBc HD3 | output noise, 1 kHz to 2 MHz | dynamic range |
|---|---|---|---|---|
| tt | 338 mVpp | 327 mVpp | 188.2 uV rms | 55.8 dB |
| slow_cold | 287 mVpp | 279 mVpp | 165.0 uV rms | 55.5 dB |
| fast_hot | 391 mVpp | 373 mVpp | 209.9 uV rms | 56.0 dB |

The swings are from the model (`make model-hd3`, `make model-dr`) and the noise from the noise bench's deck at each corner (extracted, estimated from .noise). The dynamic range is the rms of the swing over the rms noise. The model keeps its cubic term at every amplitude, so it does not show clipping.

## Curves

All curves are drawn by doc/plots/plot_curves.py from the runs of `make curves` (at commit 41a2ca1, the four integrators extracted), and the PNGs are generated.

| curve | source |
|---|---|
| ![frequency response](plots/response.png) | ac bench at each corner's own temperature, extracted |
| ![wake](plots/wake.png) | wake bench at each corner, enable at 1 us, extracted |
| ![noise](plots/noise.png) | noise bench at tt, estimated from .noise, extracted |
| ![HD3 against amplitude](plots/hd3.png) | `make model-hd3`, model |

## Layout

The four integrators are drawn from the kit's generated devices by one Magic script (layout/integrator.tcl), and each passes DRC, LVS and extraction in its own sign-off (signoff/integ_a1.toml to integ_b2.toml, SIGNOFF PASS). They differ only in their capacitor arrays, rows of four equal units with outp and outn interleaved about a common centroid. Each biquad's two integrators share one unit (21.98 um for biquad A, 21.77 um for biquad B), so the ratio of their arrays is a count ratio. The bias and the drivers are not drawn yet and are estimated. The area leaves out the sequencer (routed by its flow, beside the IP), its supply switch with 2 pF of decoupling (seq_supply) and the clock detector (two 0.4 pF timers and five kit cells).

| block | area | source |
|---|---|---|
| integ_a1 | 39,291 um2 | measured from its GDS |
| integ_a2 | 18,267 um2 | measured from its GDS |
| integ_b1 | 21,698 um2 | measured from its GDS |
| integ_b2 | 28,657 um2 | measured from its GDS |
| bias and drivers | 33,246 um2 | estimated from the netlists |
| total | 141,158 um2 | area bench, reported |

By the project's own measurement of each GDS, the largest distance from an N+ area outside a well to a substrate tie is 12.7 um and the smallest space beside a wide Metal2 to Metal5 line is 3.0 um. The kit's DRC judges both rules. The four extractions move the filter's -3 dB frequency at tt and 27 C by -4.2% against the schematic (1.019 to 0.976 MHz, ac bench), and the unit capacitors are sized for the extracted filter. In every integrator the output tracks and spines are mirror images about a supply and a vss track shields rst and rstb from both outputs, so the refresh line on the output stays under 0.32 uV at every corner.

![the four integrators](integrators_layout.png)

## Not met

Every item below is listed in signoff/pending and printed by CI.

- **Input pair's upper device at fast_hot.** Its saturation margin (a row of the project's own) is -25.4 mV at fast_hot with trim 000 and the input common mode 30 mV high (gm_cell bench, schematic). With equal input and output common modes the two devices of a pair side need 0.40 V of VDS there and have 0.31 V, and three recorded attempts (an upper device of W/L 12 and 4, and a cascode gated from vcm) traded the margin for integrator gain, HD3 or DC-gain spread, so the row is marked out of reach. At that point the filter still meets its rows: HD3 is -44.0 dBc and the DC gain -0.39 dB (extracted).

The sequencer's power-up on its switched supply was seen only in trial runs at tt and fast_hot, because ngspice stops in the kit's flip-flops once they toggle. In power-down the pd bench shows the QFG gates tied and ready low at every corner.
