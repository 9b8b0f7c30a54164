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

First transistor-level cut, every figure from the schematic (no block is drawn yet), with trim at mid-code. "Run" names the bench of `signoff run signoff/essgmf.toml`. The worst corner is the worst of tt, slow_cold and fast_hot.

| figure | specification | tt | worst corner | run |
|---|---|---|---|---|
RESULTS_TABLE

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
| bias_ok | out | 1 once the tails carry about 80% of their current |

The clock must keep running while en is high. The sequencer refreshes every QFG node for one clock in 1024, and without the refresh the gate tunnelling moves the nodes (0.04 mV/us at fast_hot by the gm_cell bench) while ready stays high. A clock that is absent from enable on leaves the QFG gates tied to their bias and ready low, and the filter still works in that state.

## Use

Two commands do all of the set-up on a fresh machine of this image and run the work:

    tools/setup.sh && make sim      # the whole filter at tt: frequency response and two-tone rejection
    tools/setup.sh && make check    # builds the sequencer, runs the measurement tests and signoff, prints pending

`tools/setup.sh` installs the Debian packages that the build uses (make, patch, rsync) and checks for the tools that the image provides: ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT` and signoff. CI runs `.ci/run`, which calls the second command.

## Sign-off

The project needs the machine's `signoff` command, which judges every row of `signoff/essgmf.toml` (the specification's locked limits and the project's own rows) at tt, slow_cold and fast_hot. Its last line gives the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN at best.

## Layout

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block |
| rtl/ | essgmf_seq (SystemVerilog) and its d_cosim wrapper |
| benches/ | ngspice decks, one per figure group; benches/measure holds the project's own measurements |
| tests/ | known-answer decks for those measurements (tests/cases) and the planted fault patches (tests/faults) |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design_review.rst (review table) and design_notes.md (failures met, with cause and fix) |
