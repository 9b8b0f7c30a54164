// Start-up and refresh sequencer for the essgmf filter.
module essgmf_seq #(
  parameter int N_REL = 18,   // clocks from release to qfg_rst low
  parameter int N_RDY = 22,   // clocks from release to ready high
  parameter int N_REF = 1024, // refresh period in clocks, once settled
  parameter int N_TIE = 16,   // refresh width in clocks
  parameter int N_FAST = 24,  // first refresh period after release
  parameter int N_STEP = 32   // refreshes at each period before it doubles
) (
  input  logic clk,
  input  logic en,
  input  logic bias_ok,
  output logic qfg_rst,
  output logic ready
);

  localparam int WIDTH = $clog2(N_REF);
  localparam int LEVELS = $clog2((N_REF + N_FAST - 1) / N_FAST);
  localparam int LEVEL_WIDTH = (LEVELS > 0) ? $clog2(LEVELS + 1) : 1;
  localparam int STEP_WIDTH = (N_STEP > 1) ? $clog2(N_STEP) : 1;

  localparam logic [WIDTH-1:0] COUNT_REL  = WIDTH'(N_REL);
  localparam logic [WIDTH-1:0] COUNT_RDY  = WIDTH'(N_RDY);
  localparam logic [WIDTH-1:0] COUNT_TIE  = WIDTH'(N_TIE);

  localparam logic [LEVEL_WIDTH-1:0] LEVEL_LAST = LEVEL_WIDTH'(LEVELS);
  localparam logic [STEP_WIDTH-1:0]  STEP_LAST  = STEP_WIDTH'(N_STEP - 1);

  // PARAMETER CHECK
  if (N_REF < 2 || N_REL < 1 || N_REL >= N_REF || N_RDY < 1 || N_RDY >= N_REF ||
      N_TIE < 1 || N_TIE > N_REL)
  begin : g_bad_param
    $error("essgmf_seq needs 2 <= N_REF, 1 <= N_REL, N_RDY < N_REF and 1 <= N_TIE <= N_REL");
  end

  if (N_FAST <= N_REL || N_FAST <= N_RDY || N_FAST > N_REF || N_STEP < 1)
  begin : g_bad_ladder
    $error("essgmf_seq needs N_REL, N_RDY < N_FAST <= N_REF and 1 <= N_STEP");
  end

  logic       enable;
  logic       gclk;
  logic [1:0] sync;
  logic       rst_sync_n;

  logic [WIDTH-1:0] count, count_next;
  logic [WIDTH-1:0] count_last;
  logic             wrap;
  logic             released, released_next;
  logic             ready_next;
  logic             qfg_rst_next;

  logic [LEVEL_WIDTH-1:0] level, level_next; // period N_FAST * 2**level, N_REF at the last
  logic [STEP_WIDTH-1:0]  step, step_next;   // refreshes at this period

  // CLOCK GATE
  // always_comb runs once at time zero after every process has started, so a
  // sequencer powered up with en or bias_ok already low sees the falling edge
  // that clears the synchroniser. A continuous assignment can settle before the
  // registers wait for that edge and leaves them unknown in simulation.
  always_comb enable = en & bias_ok;

  sg13g2_lgcp_1 u_icg (
    .GCLK (gclk),
    .CLK  (clk),
    .GATE (enable)
  );

  // RESET SYNCHRONISER
  // Both stages run on the gated clock, which opens on the same signal that
  // releases them. A runt first pulse from the gate is absorbed here while
  // the counter is still held in reset.
  always_ff @(posedge gclk or negedge enable) begin
    if (!enable) begin
      sync <= 2'b00;
    end else begin
      sync <= {sync[0], 1'b1};
    end
  end

  assign rst_sync_n = sync[1];

  // COUNTER AND OUTPUTS
  // The refresh period starts at N_FAST after the release and doubles after
  // every N_STEP refreshes until the next step would pass N_REF, then stays at
  // N_REF. A supply still rising after the release then moves the QFG nodes
  // for only a short time before the next refresh.
  always_comb begin
    count_last = (level == LEVEL_LAST) ? WIDTH'(N_REF - 1) : WIDTH'((N_FAST << level) - 1);
    wrap       = (count == count_last);
    count_next = wrap ? '0 : count + 1'b1;
    level_next = level;
    step_next  = step;
    if (wrap && level != LEVEL_LAST) begin
      if (step == STEP_LAST) begin
        level_next = level + 1'b1;
        step_next  = '0;
      end else begin
        step_next = step + 1'b1;
      end
    end

    released_next = released | (count_next == COUNT_REL);
    ready_next    = ready | (count_next == COUNT_RDY);
    qfg_rst_next  = !released_next | (released & (count_next < COUNT_TIE));
  end

  always_ff @(posedge gclk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      count      <= '0;
      level      <= '0;
      step       <= '0;
      released   <= 1'b0;
      ready      <= 1'b0;
      qfg_rst    <= 1'b1;
    end else begin
      count      <= count_next;
      level      <= level_next;
      step       <= step_next;
      released   <= released_next;
      ready      <= ready_next;
      qfg_rst    <= qfg_rst_next;
    end
  end

endmodule
