// Routed sequencer in the kit's cell models, for its switching activity after ready.
`timescale 1ns/1ps
module seq_power_tb;
  logic clk = 1'b0;
  logic en = 1'b0;
  logic bias_ok = 1'b0;
  wire  qfg_rst;
  wire  ready;
  real  t_enable = 500.0;
  real  t_bias_ok = 200.0;  // after enable, from the whole filter's run
  real  t_settle = 250.0;   // from ready to the window
  real  t_window = 3000.0;  // two refresh periods of 24 clocks

  essgmf_seq dut (.clk(clk), .en(en), .bias_ok(bias_ok), .qfg_rst(qfg_rst), .ready(ready));

  always #31.25 clk = ~clk;

  initial begin
    void'($value$plusargs("t_bias_ok=%f", t_bias_ok));
    #(t_enable) en = 1'b1;
    #(t_bias_ok) bias_ok = 1'b1;
    fork
      wait (ready === 1'b1);
      #(4000.0) ;
    join_any
    if (ready !== 1'b1) begin
      $display("Error: ready did not rise");
      $finish;
    end
    $display("t_seq_ready_us = %0.6f", ($realtime - t_enable) / 1000.0);
    #(t_settle);
    $dumpfile("seq_power.vcd");
    $dumpvars(0, dut);
    #(t_window);
    $dumpflush;
    $display("window_us = %0.6f", t_window / 1000.0);
    $finish;
  end
endmodule
