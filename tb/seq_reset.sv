// Reset test of essgmf_seq: no output may be unknown from power-on.
`timescale 1ns / 1ps

module seq_reset;

  localparam real HALF_PERIOD = 31.25;
  localparam real BIAS_DELAY = 600.0;  // en to bias_ok, as the bias starts
  localparam int CASES = 5;

  // STIMULUS
  // Each case is its own sequencer, powered on at time zero:
  //   0  en high from power-on, inputs set by declaration, clock starting low
  //   1  en high from power-on, inputs set at time zero, clock starting high
  //   2  en low at power-on, then toggling with pulses shorter than a clock
  //   3  en toggling across the wake and after ready, clock starting high
  //   4  en high from power-on, clock stopped low after ready and flagged by the
  //      clock detector through bias_ok, then restarted
  logic [CASES-1:0] clk = 5'b01010;
  logic first_en = 1'b1;
  logic first_bias_ok = 1'b0;
  logic [CASES-1:1] other_en, other_bias_ok;
  wire [CASES-1:0] en = {other_en, first_en};
  wire [CASES-1:0] bias_ok = {other_bias_ok, first_bias_ok};
  logic [CASES-1:0] qfg_rst, ready, gclk;
  logic [CASES-1:0] clock_running = '1;
  logic [CASES-1:0] clk_ok = '1;

  initial begin
    other_en = 4'b1001;
    other_bias_ok = 4'b0000;
  end

  for (genvar k = 0; k < CASES; k++) begin : g_case
    essgmf_seq u_seq (
      .clk (clk[k]), .en (en[k]), .bias_ok (bias_ok[k]), .qfg_rst (qfg_rst[k]), .ready (ready[k])
    );
    assign gclk[k] = u_seq.gclk;

    always #(HALF_PERIOD) if (clock_running[k]) clk[k] = ~clk[k];

    // bias_ok rises once en has been high for the bias start-up, and falls with en
    initial begin
      real high_for = 0.0;
      #0.37;
      forever begin
        high_for = (en[k] === 1'b1) ? high_for + 1.0 : 0.0;
        set_bias_ok(k, high_for >= BIAS_DELAY);
        #1;
      end
    end

    always @(en[k]) if (en[k] !== 1'b1) set_bias_ok(k, 1'b0);
  end

  task automatic set_bias_ok(input int k, input logic value);
    if (k == 0) first_bias_ok = value;
    else other_bias_ok[k] = value & clk_ok[k];
  endtask

  task automatic pulse(input int k, input real width, input real gap);
    other_en[k] = 1'b1;
    #(width);
    other_en[k] = 1'b0;
    #(gap);
  endtask

  initial begin
    #100.3;
    pulse(2, 20.0, 40.0);
    pulse(2, 45.0, 7.0);
    pulse(2, 3.0, 300.0);
    pulse(2, 800.0, 90.0);
    pulse(2, 2600.0, 500.0);
    other_en[2] = 1'b1;
  end

  initial begin
    #250.7;
    pulse(3, 900.0, 200.0);
    pulse(3, 1850.0, 300.0);
    pulse(3, 2200.0, 80.0);
    pulse(3, 4000.0, 1000.0);
    other_en[3] = 1'b1;
  end

  initial begin
    #4800;
    wait (clk[4] === 1'b0);
    clock_running[4] = 1'b0;
    #900;
    clk_ok[4] = 1'b0;
    #3000;
    clock_running[4] = 1'b1;
    #100;
    clk_ok[4] = 1'b1;
  end

  // SAMPLES
  // qfg_rst and ready are read 1 ps after time zero, after every edge of the
  // clock and after every change of en or bias_ok. The clock gate's latch is
  // unknown until its clock first goes low, while the registers are already
  // held in reset, so gclk is read from the first falling edge of clk.
  int unknown = 0;
  int samples[3] = '{0, 0, 0};
  logic [CASES-1:0] gate_open = '0;

  for (genvar k = 0; k < CASES; k++) begin : g_gate
    always @(negedge clk[k]) gate_open[k] = 1'b1;
  end

  task automatic sample_output(input int index, input string name, input logic [CASES-1:0] value,
                               input logic [CASES-1:0] read);
    for (int k = 0; k < CASES; k++) begin
      if (read[k]) begin
        samples[index]++;
        if ($isunknown(value[k])) begin
          if (unknown < 20) begin
            $display("UNKNOWN at %0.4f us: %s of case %0d is %b", $realtime / 1000.0, name, k, value[k]);
          end
          unknown++;
        end
      end
    end
  endtask

  task automatic sample();
    sample_output(0, "qfg_rst", qfg_rst, '1);
    sample_output(1, "ready", ready, '1);
    sample_output(2, "gclk", gclk, gate_open);
  endtask

  always @(clk or en or bias_ok) begin
    #0.001;
    sample();
  end

  initial begin
    #0.001;
    sample();
    #20000;

    // every case must have reached ready, so that its outputs were read in every state
    if (ready !== {CASES{1'b1}}) begin
      $display("UNKNOWN: ready is %b at the end", ready);
      unknown++;
    end
    $display("unknown = %0d", unknown);
    $display("outputs_checked = %0d", int'(samples[0] > 0) + int'(samples[1] > 0) + int'(samples[2] > 0));
    $finish;
  end

endmodule
