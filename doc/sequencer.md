# Start-up sequencer

essgmf_seq (rtl/essgmf_seq.sv) holds the QFG gates tied while the filter wakes, releases them, asserts ready, and then ties them again for a short refresh at a rising interval. It runs from the 16 MHz clock through its own kit clock gate and is reset whenever en or bias_ok is low. In the filter's benches it is cosimulated in Icarus through d_cosim (rtl/essgmf_seq_cosim.sv, which passes qfg_rst out inverted).

| port | direction | function |
|---|---|---|
| clk | in | 16 MHz, must run while en is high |
| en | in | 1 enables, asynchronous |
| bias_ok | in | the bias block's bias_ok and the clock detector's clk_ok, asynchronous |
| qfg_rst | out | 1 ties every QFG gate to vqb |
| ready | out | 1 once the output is settled |

## Sequence

The counter leaves reset two gated clocks after en and bias_ok are both high, and the counts below run from there. Times are for the 62.5 ns clock.

| state | qfg_rst | ready | ends |
|---|---|---|---|
| power-down or bias not up | 1 | 0 | en and bias_ok both high |
| synchroniser | 1 | 0 | 2 clocks |
| tied | 1 | 0 | N_REL = 18 clocks (1.25 us after bias_ok) |
| released | 0 | 0 | N_RDY = 22 clocks (1.5 us after bias_ok) |
| running, between refreshes | 0 | 1 | end of the refresh period |
| running, refresh | 1 | 1 | N_TIE = 16 clocks |

The refresh period is counted from the counter's start, so the first refresh comes N_FAST = 24 clocks after it, 6 clocks after the release. The period starts at N_FAST and doubles after every N_STEP = 32 periods until the next step would pass N_REF = 1024, where it stays.

| step | period (clocks) | periods | ends after the counter's start |
|---|---|---|---|
| 0 | 24 | 32 | 0.048 ms |
| 1 | 48 | 32 | 0.144 ms |
| 2 | 96 | 32 | 0.336 ms |
| 3 | 192 | 32 | 0.72 ms |
| 4 | 384 | 32 | 1.49 ms |
| 5 | 768 | 32 | 3.02 ms |
| settled | 1024 | | |

The sequencer synthesizes to 130 cells, 23 of them flip-flops (Yosys, in the flow below).

## Clock gate and reset

The clock passes an sg13g2_lgcp_1 enabled by en and bias_ok, so no register sees a clock edge in power-down. The same signal clears both synchroniser stages asynchronously, and the synchroniser releases the counter's own asynchronous reset on the gated clock. When en or bias_ok falls, qfg_rst rises and ready falls at once, with or without a clock. A clock that is absent leaves qfg_rst high and ready low, and the sequence starts from its first count when the clock arrives.

The gate's latch is unknown at power-on until the clock first goes low. The synchroniser is held clear in that time, so a first runt pulse of the gated clock cannot reach the counter.

The enable is computed in an always_comb block rather than a continuous assignment. In Icarus a sequencer that powered up with en high and bias_ok already low, with no event on either at time zero, never saw the falling edge that clears the synchroniser, and qfg_rst and ready stayed unknown (seq_reset, case 0, before the change). The synthesized flip-flops clear on the level, so the netlist was not affected.

## Switched supply

In the IP the sequencer runs from vddseq, which a header pMOS in seq_supply (cells/seq_supply.sp) opens whenever en is low, because the kit cells' leakage alone would exceed the power-down budget at fast_hot. Its outputs are therefore not trusted while it is held in reset. essgmf ties the QFG gates on its own supply whenever en and bias_ok are not both high, and seq_supply passes ready through an AND with en and bias_ok. The flip-flops come up from an unknown state when en rises and are cleared by the reset before bias_ok rises. The figures are in the design notes (power switch on the sequencer's supply).

## Clock detector

A clock that stops after the release would leave the QFG gates floating with ready high, because the sequencer holds its state without a clock. The clock detector (cells/clock_detect.sp) is placed beside the sequencer on the always-on supply. Two timers are charged by about 0.29 uA each, one discharged in every clock high phase and one in every low phase, so a clock stopped at either level lets one of them reach its NOR's threshold in about 0.8 us. clk_ok then falls, which

- ties every QFG gate through an OR on the sequencer's qfg_rst,
- holds the sequencer in reset through an AND on its bias_ok input, and
- lowers ready through the same AND, which feeds seq_supply's ready gate.

In the IP, clock_detect takes the clk and en pins, essgmf's bias_ok and the sequencer's qfg_rst; its qfg_rst drives essgmf's qfg_rst, its seq_bias_ok drives the sequencer's and seq_supply's bias_ok, and seq_supply's ready is the IP's ready.

When the clock returns, the first phase of each level empties its timer, clk_ok rises and the sequencer runs its whole wake from the first count. The timers are held empty while en is low, so clk_ok is high from enable on and a running clock adds no delay to the wake. The sizing and the figures are in the design notes (stopped clock).

## Testbench

seq_tb (tb/seq_tb.sv) runs the sequencer with its default parameters beside the real-number model of the filter (model/essgmf_model.sv, tt defaults), which makes bias_ok from en, vdd and iref. A second sequencer with N_STEP = 2 shares its inputs and reaches the settled period within the run. tb/seq_monitor.sv checks each of them by counting clock edges, so a stopped clock does not change what is expected. Every comparison counts as a check, and every failure prints a line.

| check | expected |
|---|---|
| release | qfg_rst falls 2 + N_REL clocks after en and bias_ok are both high |
| ready | ready rises 2 + N_RDY clocks after that, never before the release, and falls only with en or bias_ok |
| refresh period | each refresh starts where the ladder puts it, at every step and at N_REF |
| refresh width | N_TIE clocks |
| ladder coverage | N_STEP refreshes at each step reached (steps 0 to 2 at full size, 0 to 5 and two settled periods with N_STEP = 2) |
| clock gate | no gated clock edge while en or bias_ok is low |
| reset state | qfg_rst high and ready low at every sample while en or bias_ok is low, and 1 ps after either falls |
| clock stopped | outputs, counter and gated clock hold, low and high, after ready and between bias_ok and the release |
| no clock from en | qfg_rst high and ready low with bias_ok up, then a whole sequence once the clock starts |
| clock stopped and flagged | with the clock stopped low or high after ready and the gates released, clk_ok falling sets qfg_rst and clears ready 1 ps later with no clock edge, they stay so for 3 us, and a whole sequence runs at its counts once the clock returns and clk_ok rises |

The run goes through power-down, a first wake held for 400 us, en falling after ready, before the release and between the release and ready, bias_ok falling on iref at 4 uA and on vdd at 0.90 V, the clock stopped in each state, and the clock stopped low and high and flagged by the clock detector after ready. The sequencers see bias_ok and clk_ok through an AND, as in the IP. seq_tb prints 584 checks and 0 failures (`signoff sim signoff/essgmf.toml seq_tb --corner tt`, RTL with the model). It takes about 14 s in Icarus, most of it in the model's 1 ns step.

The planted fault tests/faults/seq_refresh_period_long.patch makes every refresh period below N_REF one clock too long. Applied to a copy, it gave 185 failures in seq_tb.

## Reset test

seq_reset (tb/seq_reset.sv) powers up five sequencers at time zero and reads qfg_rst and ready 1 ps after time zero, after every clock edge and after every change of en or bias_ok, for 20 us. gclk is read from the first falling edge of the clock. bias_ok follows en 600 ns later and falls with it.

| case | en at power-on | clock at power-on | then |
|---|---|---|---|
| 0 | high, by declaration | low | stays high |
| 1 | high, set at time zero | high | stays high |
| 2 | low | low | pulses of 3 to 2600 ns, then high |
| 3 | low | high | falls during the wake and after ready, then high |
| 4 | high | low | clock stopped low after ready with the gates released, bias_ok lowered by clk_ok 0.9 us later, clock back 3 us later and clk_ok 0.1 us after it |

Every case must end with ready high. seq_reset prints unknown = 0 and outputs_checked = 3 (`signoff sim signoff/essgmf.toml seq_reset --corner tt`, RTL). The same test run by hand in Icarus on the sequencer before the always_comb change printed unknown = 1341, all from case 0.

## Flow

flow/run.sh runs the stock OpenROAD flow scripts on platform ihp-sg13g2 from synthesis to the final database, in the run folder. It then times the routed design with its extracted parasitics at each corner on its own (flow/timing.tcl) and reads the figures from the reports (flow/figures.py).

- The clock is 62.5 ns with 0.5 ns of uncertainty and a 1 ns input transition.
- en and bias_ok are false paths. They change with no relation to the clock and act only through the clock gate and the asynchronous clear of the synchroniser, whose release on the gated clock is timed as a recovery and removal check.
- qfg_rst and ready carry an output delay of 12.5 ns (a fifth of the period) and 10 fF.
- The derate is 0.95 early and 1.05 late, in the SDC and in the final timing. The timing script reads it back by timing the worst path of each kind with and without it.
- The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with 0.1 ns of hold margin.

| figure | value | limit |
|---|---|---|
| detailed routing violations | 0 | 0 |
| setup slack, slow | 48.28 ns | at least 0 |
| hold slack, slow | 0.926 ns | at least 0 |
| setup slack, fast | 48.97 ns | at least 0 |
| hold slack, fast | 0.099 ns | at least 0 |
| derate | 5.0% | at least 5% |

These are from `signoff sim signoff/essgmf.toml seq_flow --corner tt`, on the routed layout with parasitics extracted by OpenRCX, with the same figures in all three runs made (`--corner` tt, slow_cold and fast_hot, which the flow does not use), each taking 79 to 97 s of wall time on two threads. After routing the cells take 3340 um² at 37% utilization. The setup slack is set by the output delay, and the fast hold slack by the flow's hold margin. The drc_violations figure is the detailed router's count. The flow's own KLayout check (`make drc` with the platform's minimal deck), run once by hand on the GDS of the same run, gave 15 results in 9 s, every one a global density or fill coverage rule (AFil, GFil, Metal1 to Metal5, TopMetal1 and TopMetal2), which the chip's fill sets. No width, space or enclosure rule was broken. LVS was not run, because `make lvs` of the flow does not work as installed.
