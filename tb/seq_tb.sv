// Self-checking testbench of essgmf_seq around the real-number model of the filter.
`timescale 1ns / 1ps

module seq_tb;

  localparam real HALF_PERIOD = 31.25;  // 16 MHz
  localparam real CLOCK_PHASE = 7.3;    // keeps clock edges off the model's 0.5 ns grid

  // The second sequencer takes 2 refreshes at each step of the ladder, so that
  // it reaches the settled N_REF period within the run. The first keeps every
  // parameter at its default.
  localparam int SHORT_STEP = 2;

  // STIMULUS
  real vdd = 1.2;
  real iref = 10e-6;
  real inp = 0.53;
  real inn = 0.53;
  logic en = 1'b0;
  logic clk = 1'b0;
  bit clock_running = 1;
  logic clk_ok = 1'b1;  // the clock detector's flag

  // MODEL AND SEQUENCERS
  real outp, outn, vcm, i_vdd;
  logic bias_ok;
  logic seq_bias_ok;
  logic qfg_rst, ready;
  logic short_qfg_rst, short_ready;

  essgmf_model u_model (
    .vdd (vdd), .iref (iref), .inp (inp), .inn (inn),
    .outp (outp), .outn (outn), .vcm (vcm),
    .en (en), .qfg_rst (qfg_rst),
    .trim2 (1'b1), .trim1 (1'b0), .trim0 (1'b0),
    .bias_ok (bias_ok), .i_vdd (i_vdd)
  );

  // The clock detector holds the sequencers in reset through bias_ok while the
  // clock is stopped.
  assign seq_bias_ok = bias_ok & clk_ok;

  essgmf_seq u_seq (
    .clk (clk), .en (en), .bias_ok (seq_bias_ok), .qfg_rst (qfg_rst), .ready (ready)
  );

  essgmf_seq #(.N_STEP (SHORT_STEP)) u_short (
    .clk (clk), .en (en), .bias_ok (seq_bias_ok), .qfg_rst (short_qfg_rst), .ready (short_ready)
  );

  seq_monitor #(.NAME ("essgmf_seq")) u_check (
    .clk (clk), .en (en), .bias_ok (seq_bias_ok), .gclk (u_seq.gclk),
    .qfg_rst (qfg_rst), .ready (ready)
  );

  seq_monitor #(.NAME ("essgmf_seq N_STEP=2"), .N_STEP (SHORT_STEP)) u_short_check (
    .clk (clk), .en (en), .bias_ok (seq_bias_ok), .gclk (u_short.gclk),
    .qfg_rst (short_qfg_rst), .ready (short_ready)
  );

  // CLOCK
  // A stopped clock keeps its level and its phase.
  initial begin
    #(CLOCK_PHASE);
    forever begin
      if (clock_running) clk = ~clk;
      #(HALF_PERIOD);
    end
  end

  // CHECKS OF THE SEQUENCE
  int gate_edges = 0;
  always @(posedge u_seq.gclk) gate_edges++;

  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL seq_tb at %0.3f us: %s", $realtime / 1000.0, message);
    end
  endtask

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #(HALF_PERIOD / 2);
  endtask

  task automatic wait_bias_ok(input string when);
    fork
      wait (bias_ok === 1'b1);
      #5000;
    join_any
    disable fork;
    check(bias_ok === 1'b1, {"bias_ok did not rise ", when});
  endtask

  task automatic wait_ready(input string when);
    fork
      wait (ready === 1'b1 && short_ready === 1'b1);
      #10000;
    join_any
    disable fork;
    check(ready === 1'b1 && short_ready === 1'b1, {"ready did not rise ", when});
  endtask

  task automatic wake(input string when);
    #(17.1);
    en = 1'b1;
    wait_bias_ok(when);
    wait_ready(when);
  endtask

  // Outputs, gated clock and counter must all hold while the clock is stopped.
  task automatic stop_clock(input bit level, input real duration, input string when);
    logic held_qfg_rst, held_ready;
    int held_gate_edges, held_count;
    wait (clk === level);
    #1;
    clock_running = 0;
    held_qfg_rst = qfg_rst;
    held_ready = ready;
    held_gate_edges = gate_edges;
    held_count = u_seq.count;
    #(duration);
    check(qfg_rst === held_qfg_rst && ready === held_ready && gate_edges == held_gate_edges &&
          u_seq.count == held_count, {"outputs or counter moved with the clock stopped ", when});
    clock_running = 1;
  endtask

  // A stopped clock flagged by the detector after the release. Both sequencers must
  // reset with no clock edge, stay reset, and run a whole sequence once the clock
  // returns and the flag clears. The monitors check the release and ready counts.
  task automatic stop_flagged(input bit level, input string when);
    int held_gate_edges;
    wait (qfg_rst === 1'b0 && short_qfg_rst === 1'b0);
    wait (clk === level);
    #1;
    clock_running = 0;
    check(qfg_rst === 1'b0 && short_qfg_rst === 1'b0 && ready === 1'b1 && short_ready === 1'b1,
          {"gates tied or ready low at the stop ", when});
    held_gate_edges = gate_edges;
    #900;
    clk_ok = 1'b0;
    #1;
    check(qfg_rst === 1'b1 && short_qfg_rst === 1'b1 && ready === 1'b0 && short_ready === 1'b0 &&
          gate_edges == held_gate_edges, {"outputs not reset without a clock edge ", when});
    #3000;
    check(qfg_rst === 1'b1 && short_qfg_rst === 1'b1 && ready === 1'b0 && short_ready === 1'b0,
          {"outputs left reset with the clock stopped ", when});
    clock_running = 1;
    clocks(1);
    clk_ok = 1'b1;
    wait_ready({"after the clock returned ", when});
  endtask

  // A sequence that hangs is an error, not a pass.
  initial begin
    #2000000;
    $fatal(1, "seq_tb did not finish");
  end

  // SEQUENCE
  initial begin
    // power-down with the clock running
    #2000;
    check(qfg_rst === 1'b1 && ready === 1'b0 && bias_ok === 1'b0 && gate_edges == 0,
          "power-down state with en low");

    // first wake, then the ladder's first steps and the short ladder's settled period
    wake("on the first wake");
    #400000;

    // clock stopped low and high with ready high
    stop_clock(1'b0, 5000, "low, after ready");
    clocks(100);
    stop_clock(1'b1, 3000, "high, after ready");
    clocks(100);

    // clock stopped low and high after ready and flagged by the detector
    stop_flagged(1'b0, "stopped low");
    clocks(100);
    stop_flagged(1'b1, "stopped high");
    clocks(100);

    // en falling after ready, then a whole wake
    #(11.9);
    en = 1'b0;
    #3000;
    wake("after en fell with ready high");
    clocks(200);

    // en falling before the release and between the release and ready
    en = 1'b0;
    #2000;
    #(17.1);
    en = 1'b1;
    wait_bias_ok("before en fell mid-wake");
    clocks(10);
    check(qfg_rst === 1'b1, "qfg_rst low 10 clocks after bias_ok");
    en = 1'b0;
    #2000;
    #(17.1);
    en = 1'b1;
    wait_bias_ok("before en fell between release and ready");
    fork
      wait (qfg_rst === 1'b0);
      #5000;
    join_any
    disable fork;
    clocks(2);
    check(ready === 1'b0, "ready high 2 clocks after the release");
    en = 1'b0;
    #2000;
    wake("after en fell mid-wake");
    clocks(200);

    // clock stopped between bias_ok and the release
    en = 1'b0;
    #2000;
    #(17.1);
    en = 1'b1;
    wait_bias_ok("before the clock stopped mid-wake");
    clocks(5);
    stop_clock(1'b0, 4000, "low, before the release");
    wait_ready("after the clock restarted mid-wake");
    clocks(200);

    // bias_ok falling on a low reference, then on a low supply
    iref = 4e-6;
    #3000;
    check(bias_ok === 1'b0, "bias_ok high with iref at 4 uA");
    iref = 10e-6;
    wait_bias_ok("after iref recovered");
    wait_ready("after iref recovered");
    clocks(200);
    vdd = 0.90;
    #3000;
    check(bias_ok === 1'b0, "bias_ok high with vdd at 0.90 V");
    vdd = 1.2;
    wait_bias_ok("after vdd recovered");
    wait_ready("after vdd recovered");
    clocks(200);

    // no clock from en on: gates tied, ready low, then a whole sequence
    wait (clk === 1'b0);
    #1;
    clock_running = 0;
    en = 1'b0;
    #2000;
    en = 1'b1;
    wait_bias_ok("with the clock stopped");
    #3000;
    check(qfg_rst === 1'b1 && ready === 1'b0, "qfg_rst low or ready high with no clock");
    clock_running = 1;
    wait_ready("after the clock started");
    clocks(200);

    // REPORT
    // two of the eleven wakes end before ready, one of them before the release
    u_check.finish_checks(3, 0, 11, 10, 9);
    u_short_check.finish_checks(6, 2, 11, 10, 9);
    checks += u_check.checks + u_short_check.checks;
    failures += u_check.failures + u_short_check.failures;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
