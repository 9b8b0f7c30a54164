// Checks one essgmf_seq against its parameters by counting clock edges.
`timescale 1ns / 1ps

module seq_monitor #(
  parameter string NAME = "seq",
  parameter int N_REL = 18,
  parameter int N_RDY = 22,
  parameter int N_REF = 1024,
  parameter int N_TIE = 16,
  parameter int N_FAST = 24,
  parameter int N_STEP = 32,
  parameter int LEVELS = 8     // ladder steps that the coverage table holds
) (
  input logic clk,
  input logic en,
  input logic bias_ok,
  input logic gclk,
  input logic qfg_rst,
  input logic ready
);

  // The synchroniser takes two gated clocks before the counter leaves reset.
  localparam int SYNC = 2;

  int checks = 0;
  int failures = 0;

  int edges = 0;          // clk rising edges since time zero
  int wake_edge;          // edges when en and bias_ok were last both high
  int next_refresh;       // edge at which the next refresh must begin
  int tie_edge;           // edge at which the present refresh began
  int refresh;            // refreshes since the last release
  int wakes = 0;
  int releases = 0;
  int readies = 0;
  int closed_gate_edges = 0;
  int closed_bad_samples = 0;
  bit released = 0;
  bit missing_reported = 0;
  int refreshes_at[0:LEVELS];  // refreshes begun at each step of the ladder, the last is N_REF

  logic enable;
  assign enable = (en === 1'b1) && (bias_ok === 1'b1);

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0.3f us: %s", NAME, $realtime / 1000.0, message);
    end
  endtask

  // LADDER
  // Period p (from 1) ends with refresh p. The period starts at N_FAST, doubles
  // after every N_STEP periods and never exceeds N_REF.
  function automatic int period(input int p);
    int step = (p - 1) / N_STEP;
    if (step > 20 || (N_FAST << step) > N_REF) return N_REF;
    return N_FAST << step;
  endfunction

  // step of the ladder that holds period p, the settled one last
  function automatic int ladder_step(input int p);
    int step = (p - 1) / N_STEP;
    for (int k = 0; k < LEVELS && k < step; k++) begin
      if ((N_FAST << k) >= N_REF) return k;
    end
    return (step < LEVELS) ? step : LEVELS;
  endfunction

  initial for (int k = 0; k <= LEVELS; k++) refreshes_at[k] = 0;

  // EDGE COUNT
  // Blocking, so the count is updated before the sequencer's registers change
  // on the same edge.
  always @(posedge clk) edges = edges + 1;

  // WAKE
  always @(posedge enable) begin
    check(closed_gate_edges == 0, $sformatf("%0d gated clock edges while en or bias_ok was low",
                                            closed_gate_edges));
    check(closed_bad_samples == 0, $sformatf("%0d samples off the reset state while en or bias_ok was low",
                                             closed_bad_samples));
    closed_gate_edges = 0;
    closed_bad_samples = 0;
    wake_edge = edges;
    released = 0;
    missing_reported = 0;
    refresh = 0;
    wakes++;
  end

  // RELEASE AND END OF EACH REFRESH
  always @(negedge qfg_rst) begin
    if (!enable) begin
      check(0, "qfg_rst fell while en or bias_ok was low");
    end else if (!released) begin
      check(edges - wake_edge == SYNC + N_REL,
            $sformatf("release %0d clocks after bias_ok, expected %0d", edges - wake_edge, SYNC + N_REL));
      check(ready === 1'b0, "ready high before the release");
      released = 1;
      releases++;
      next_refresh = wake_edge + SYNC + period(1);
    end else begin
      check(edges - tie_edge == N_TIE,
            $sformatf("refresh %0d is %0d clocks wide, expected %0d", refresh, edges - tie_edge, N_TIE));
    end
  end

  // START OF EACH REFRESH
  always @(posedge qfg_rst) begin
    if (enable) begin
      if (!released) begin
        check(0, "qfg_rst rose before the release");
      end else begin
        refresh++;
        check(edges == next_refresh,
              $sformatf("refresh %0d at clock %0d after bias_ok, expected %0d", refresh,
                        edges - wake_edge, next_refresh - wake_edge));
        refreshes_at[ladder_step(refresh)]++;
        tie_edge = edges;
        next_refresh = edges + period(refresh + 1);
      end
    end
  end

  // READY
  always @(posedge ready) begin
    if (!enable) begin
      check(0, "ready rose while en or bias_ok was low");
    end else begin
      check(released && edges - wake_edge == SYNC + N_RDY,
            $sformatf("ready %0d clocks after bias_ok, expected %0d after the release at %0d",
                      edges - wake_edge, SYNC + N_RDY, SYNC + N_REL));
      readies++;
    end
  end

  always @(negedge ready) if (enable) check(0, "ready fell while en and bias_ok were high");

  // MISSING EVENTS
  // Sampled on the falling edge, after every change that the rising edge made.
  always @(negedge clk) begin
    if (enable && !missing_reported) begin
      if (!released && edges - wake_edge > SYNC + N_REL) begin
        check(0, "no release");
        missing_reported = 1;
      end else if (released && edges > next_refresh) begin
        check(0, $sformatf("no refresh %0d", refresh + 1));
        missing_reported = 1;
      end else if (released && !ready && edges - wake_edge > SYNC + N_RDY) begin
        check(0, "no ready");
        missing_reported = 1;
      end
    end
  end

  // CLOCK GATE AND RESET STATE
  always @(posedge gclk) if (!enable) closed_gate_edges++;

  always @(clk or qfg_rst or ready or enable) begin
    #0.001;
    if (!enable && !(qfg_rst === 1'b1 && ready === 1'b0)) closed_bad_samples++;
  end

  always @(negedge enable) begin
    #0.001;
    check(qfg_rst === 1'b1 && ready === 1'b0, "outputs not reset at once when en or bias_ok fell");
  end

  // COVERAGE
  // Called at the end, so that a sequencer that stops refreshing cannot pass.
  task automatic finish_checks(input int steps_reached, input int settled_refreshes,
                               input int expected_wakes, input int expected_releases,
                               input int expected_readies);
    check(closed_gate_edges == 0, $sformatf("%0d gated clock edges while en or bias_ok was low",
                                            closed_gate_edges));
    check(wakes == expected_wakes && releases == expected_releases && readies == expected_readies,
          $sformatf("%0d wakes, %0d releases, %0d readies, expected %0d, %0d, %0d", wakes, releases,
                    readies, expected_wakes, expected_releases, expected_readies));
    for (int k = 0; k < steps_reached; k++) begin
      check(refreshes_at[k] >= N_STEP,
            $sformatf("%0d refreshes at %0d clocks", refreshes_at[k], period(k * N_STEP + 1)));
    end
    if (settled_refreshes > 0) begin
      check(refreshes_at[steps_reached] >= settled_refreshes,
            $sformatf("%0d refreshes at %0d clocks", refreshes_at[steps_reached],
                      period(steps_reached * N_STEP + 1)));
    end
  endtask

endmodule
