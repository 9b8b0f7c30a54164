# Real-number model

The model is one SystemVerilog module, `essgmf_model` in model/essgmf_model.sv, with real-valued nodes. It carries the IP's pins where they mean something and adds the supply current as a real output. The sequencer's testbench instantiates it, and the `model` bench compares its -3 dB frequency with the transistors' at every corner.

## Equations

Every integrator node is a differential voltage v with capacitance C, and every gm_cell drives it with the current i = Gm (x - a3 x^3) per volt of its differential input x. With Go the output conductance of one cell, each node obeys

    C dv/dt = i(input cell) - i(feedback cell) - 2 Go v

- integ_a1 takes the filter input and the inverted output of integ_a2.
- integ_a2 takes integ_a1 and damps itself with its own inverted output.
- integ_b1 and integ_b2 repeat this on the output of integ_a2.

The outputs are the common mode plus and minus half of integ_b2's voltage. The nodes are integrated with a fixed step of 1 ns by a second-order Runge-Kutta (Heun) step. An ideal Butterworth model of 1 MHz gives a -3 dB frequency of 0.99934 MHz against the exact 0.99941 MHz through the same testbench and search (tb_ideal case of the measurement tests).

The wake and power-down parts are:

- The bias is a fraction b of its final current. With en high it follows db/dt = (1 - b)/tau_bias from zero, and it decays toward zero with the same time constant while vdd is below vdd_min or iref below half of its 10 uA.
- bias_ok is high while en is high, vdd is at least vdd_min, iref is at least 5 uA and b has reached ok_frac. It falls in the same time step as en, vdd or iref.
- Gm scales with b, so the filter wakes with the bias. The trim pins scale Gm by gm_trim per code away from the code at which Gm was measured.
- The output common mode follows v_out_pd + b (v_out - v_out_pd) through a first-order lag tau_cm, and the vcm pin follows v_cm_pd + b (v_cm - v_cm_pd).
- A falling edge of qfg_rst adds step_rel to the output common mode, which then settles with tau_cm. While qfg_rst is low, the internal `qfg_error` rises at the drift rate, and qfg_rst high clears it. The outputs filter in both states.
- With en low the outputs sit at v_out_pd, vcm at v_cm_pd and i_vdd at i_pd. With en high, i_vdd = i_pd + b (i_on - i_pd).

The model has no clipping, noise, offset or supply ramp detector. Note that the transistors' bias_ok is also held low while the supply rises faster than about 25 mV/us, which the model leaves out.

## Pins

| pin | type | meaning |
|---|---|---|
| vdd | input real | supply (V) |
| iref | input real | reference current (A), 10 uA nominal |
| inp, inn | input real | inputs (V) |
| outp, outn | output real | outputs (V) |
| vcm | output real | common-mode reference (V) |
| en | input logic | 1 enables |
| qfg_rst | input logic | 1 ties the QFG gates, its fall is the release |
| trim2, trim1, trim0 | input logic | tail trim, 100 is nominal |
| bias_ok | output logic | bias within its threshold, supply and reference present |
| i_vdd | output real | supply current (A), vdd and iref pins together, model only |

## Parameters

The model reads `name value` lines at time 0 with `$fscanf` from the file named by the plusarg `+params=FILE`. A file named so must exist, and an unknown name or an unreadable line stops the simulation. Without the plusarg it reads essgmf_model.params from the working folder if there is one, and otherwise keeps its defaults, which are the tt figures below.

The `model` bench (benches/model/model.py, a command bench in signoff/essgmf.toml) runs three block decks at the corner through the kit header and netlists that signoff gives it, with integ_a2 from its extracted layout:

| deck | what it simulates | parameters |
|---|---|---|
| benches/model/cell.sp | one gm_cell with the bias and a real cmfb, outputs held at vcm | Gm (ac at 10 kHz), Go (ac at 10 Hz on the drains), a3 (dc sweep of the differential input to +/- 0.3 V, fitted to i = c1 x + c3 x^3 + c5 x^5 over +/- 0.2 V, a3 = -c3/c1), gm_trim (Gm at codes 000 and 111), drift (M2 gate current over the QFG node's capacitance) |
| benches/model/nodes.sp | each integrator with the next stages that load it, the wire loads read from biquad_a, biquad_b and essgmf_core, and 0.5 pF per output on integ_b2 | C of each node, from the imaginary part of the node admittance at 1 MHz |
| benches/model/wake.sp | the whole essgmf, enable at 4 us, release at 8 us, then vdd falling to 0.2 V over 20 us | i_pd, v_out_pd, v_cm_pd, i_on, v_cm, v_out, tau_bias, tau_cm, step_rel, vdd_min |

tau_bias comes from the time at which bias_ok rises, taken as the moment the bias reaches ok_frac = 0.8, because the bias comparator trips at 75 to 80% of the tail current. The supply current overshoots while the nodes charge, so it could not time the bias. tau_cm is solved so that the model's common mode reaches 90% of its way at the time the transistors' does. step_rel is the larger common-mode excursion, with its sign, in the 1 us after the release. vdd_min is the supply at which the transistors' bias_ok falls below half of vdd.

Parameters from the model's block decks at each corner on the present circuit (`make model-dr` at commit 41a2ca1, which fits them as the model bench does; trim 100, the schematic gm_cell, cmfb and bias and the four extracted integrators):

| parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| Gm (uS) | 19.85 | 21.15 | 18.75 |
| Go (uS) | 0.1574 | 0.1184 | 0.1957 |
| a3 (1/V^2) | 1.291 | 1.739 | 1.015 |
| gm_trim (% per code) | 2.00 | 1.97 | 2.02 |
| C of integ_a1, integ_a2 (pF) | 5.823, 1.768 | 6.380, 1.929 | 5.267, 1.609 |
| C of integ_b1, integ_b2 (pF) | 2.422, 4.149 | 2.649, 4.519 | 2.195, 3.779 |
| v_cm, v_out (V) | 0.660, 0.668 | 0.678, 0.683 | 0.643, 0.653 |
| tau_bias (us) | 0.128 | 0.226 | 0.100 |
| tau_cm (us) | 0.154 | 0.115 | 0.137 |
| step_rel (mV) | -0.008 | -0.006 | -0.008 |
| QFG drift (mV/us) | 0.013 | 0.003 | 0.034 |
| vdd_min (V) | 0.959 | 1.024 | 0.893 |
| i_on (uA) | 177.5 | 161.3 | 191.2 |
| i_pd (uA) | 0.017 | 0.0004 | 0.607 |
| v_out_pd, v_cm_pd (mV) | 17.0, 0.0 | 21.5, 0.0 | 26.3, 1.1 |

The bias_ok delay is ok_frac's share of tau_bias, 0.20 us at tt, 0.36 us at slow_cold and 0.16 us at fast_hot (model). i_pd is the analog power-down current of the wake deck, which holds the sequencer in Icarus, so the pd bench's figure with the synthesized sequencer is higher at fast_hot. The phase of Gm at 1 MHz is -0.2 deg at every corner (cell deck, schematic), so the model leaves it out.

## Model against the transistors

The `model` bench also runs the whole filter's ac deck (benches/ac.sp, with its own includes replaced) at the corner's own temperature and trim 100, and the model in Icarus with 10 mV differential sines. The model's -3 dB frequency is found on 17 points from 0.6 to 1.4 times the transistors' figure and refined on 7 points 0.5% apart. The model_f3db row judges |f3db(model) - f3db(transistors)| / f3db(transistors) against 5%.

| corner | f3db, model | f3db, extracted | error | DC gain, model | DC gain, extracted |
|---|---|---|---|---|---|
| tt, 27 C | 0.9836 MHz | 0.9763 MHz | 0.75% | -0.278 dB | -0.363 dB |
| slow_cold, -40 C | 0.9620 MHz | 0.9540 MHz | 0.84% | -0.196 dB | -0.274 dB |
| fast_hot, 85 C | 1.0213 MHz | 1.0161 MHz | 0.51% | -0.367 dB | -0.453 dB |

"Extracted" is the filter with the four integrators from their extracted layouts and every other block from its schematic (CI's whole run of commit 41a2ca1). Against 0.08 to 0.43% at commit f75508d (integ_a2 alone drawn, the degeneration at 50.8 um) the error grew, and the model's DC gain now reads about 0.08 dB above the transistors'. The cause was not examined, and the row holds with more than 4% to spare. Each corner's run takes about 40 s on one core.

## Records

The HD3 and dynamic-range records below were run on the present circuit (commit 41a2ca1, the four integrators extracted) through `make curves` and `make model-dr`. The trim sweep was run on the circuit of commit f75508d (the degeneration at 50.8 um, integ_a2 alone drawn) and was not rerun.

### HD3 against amplitude

`make model-hd3` runs the model at 200 kHz with differential input amplitudes from 100 mVpp upward in steps of 10%, with parameters from the block decks at each corner (trim 100). HD3 is the third harmonic against the fundamental of the differential output over four periods after 6 us of settling.

| input (mVpp) | tt | slow_cold | fast_hot |
|---|---|---|---|
| 100 | -56.8 dBc | -53.9 dBc | -59.4 dBc |
| 200 | -44.6 dBc | -41.6 dBc | -47.2 dBc |
| 314 | -36.4 dBc | -33.3 dBc | -39.1 dBc |
| 418 | -31.0 dBc | -27.7 dBc | -33.8 dBc |
| 459 | -29.1 dBc | -25.7 dBc | -31.9 dBc |
| 505 | -27.2 dBc | -23.8 dBc | -30.1 dBc |
| 556 | -25.2 dBc | -21.7 dBc | -28.2 dBc |
| input for -35 dBc | 338 mVpp | 287 mVpp | 391 mVpp |
| output for -35 dBc | 327 mVpp | 279 mVpp | 373 mVpp |

All figures are model. At 200 mVpp the hd3 bench gives -44.9 dBc at tt, -41.7 dBc at slow_cold and -47.4 dBc at fast_hot (CI's whole run of commit 41a2ca1, extracted), against -44.6, -41.6 and -47.2 dBc from the model. The model keeps its cubic at every amplitude, so it says nothing about clipping above the swings in the table. With the degeneration at 50.8 um the input for -35 dBc was 480, 419 and 540 mVpp (commit f75508d).

### Trim sweep

`make trim-sweep` runs the `model` bench at every trim code and corner, so each code has its own block-deck parameters and its own transistor response. Each cell gives the model's figure and then the extracted one.

| trim | f3db at tt, 27 C (MHz) | f3db at slow_cold, -40 C (MHz) | f3db at fast_hot, 85 C (MHz) | DC gain at tt (dB) |
|---|---|---|---|---|
| 000 | 0.9052 / 0.9074 | 0.8592 / 0.8598 | 0.9669 / 0.9705 | -0.269 / -0.278 |
| 001 | 0.9233 / 0.9252 | 0.8759 / 0.8766 | 0.9869 / 0.9907 | -0.273 / -0.282 |
| 010 | 0.9405 / 0.9424 | 0.8916 / 0.8920 | 1.0057 / 1.0096 | -0.277 / -0.286 |
| 011 | 0.9567 / 0.9591 | 0.9065 / 0.9074 | 1.0236 / 1.0274 | -0.282 / -0.290 |
| 100 | 0.9723 / 0.9742 | 0.9207 / 0.9214 | 1.0408 / 1.0453 | -0.286 / -0.293 |
| 101 | 0.9871 / 0.9893 | 0.9343 / 0.9347 | 1.0572 / 1.0612 | -0.290 / -0.297 |
| 110 | 1.0013 / 1.0038 | 0.9474 / 0.9481 | 1.0729 / 1.0768 | -0.294 / -0.300 |
| 111 | 1.0150 / 1.0170 | 0.9598 / 0.9606 | 1.0880 / 1.0926 | -0.298 / -0.304 |

The model is within 0.43% of the transistors at every code and corner. Against code 100, the codes move the -3 dB frequency (extracted) by -6.9 to +4.4% at tt, -6.7 to +4.3% at slow_cold and -7.1 to +4.5% at fast_hot, in steps of 1.3 to 1.9% of the code-100 figure. That is wider than the +/- 3% in the budget table of the architecture. The DC gain stays between -0.390 and -0.194 dB (extracted) over all codes and corners.

### Noise-limited dynamic range

`make model-dr` takes the output swing for -35 dBc HD3 from the model (as in the HD3 table) and the output noise from the noise bench's deck (benches/noise.sp, integrated from 1 kHz to 2 MHz by .noise, extracted) run at the same corner. The dynamic range is the rms of that swing over the rms noise.

| corner | output swing for -35 dBc (model) | output noise, 1 kHz to 2 MHz (extracted) | dynamic range |
|---|---|---|---|
| tt | 327 mVpp | 188.2 uV rms | 55.8 dB |
| slow_cold | 279 mVpp | 165.0 uV rms | 55.5 dB |
| fast_hot | 373 mVpp | 209.9 uV rms | 56.0 dB |

Halving the degeneration lowered the noise by 2.4 dB at tt and the swing for -35 dBc by 3.0 dB, so the dynamic range fell from 56.4 to 55.8 dB at tt (56.2 to 55.5 dB at slow_cold, 56.5 to 56.0 dB at fast_hot). The swing falls at slow_cold with the larger third-order term of the cell (a3 of 1.74 against 1.29 1/V^2 at tt, and 0.78 against 0.63 with the longer resistor), and the noise falls with it, so the range moves by less than 0.5 dB over the corners.
