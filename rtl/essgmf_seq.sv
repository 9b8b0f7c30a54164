// Start-up and refresh sequencer for the essgmf filter.
module essgmf_seq #(
  parameter int N_REL = 18,   // clocks from release to qfg_rst low
  parameter int N_RDY = 22,   // clocks from release to ready high
  parameter int N_REF = 1024, // refresh period in clocks
  parameter int N_TIE = 16    // refresh width in clocks
) (
  input  logic clk,
  input  logic en,
  input  logic bias_ok,
  output logic qfg_rst,
  output logic ready
);

  localparam int WIDTH = $clog2(N_REF);

  localparam logic [WIDTH-1:0] COUNT_REL  = WIDTH'(N_REL);
  localparam logic [WIDTH-1:0] COUNT_RDY  = WIDTH'(N_RDY);
  localparam logic [WIDTH-1:0] COUNT_LAST = WIDTH'(N_REF - 1);
  localparam logic [WIDTH-1:0] COUNT_TIE  = WIDTH'(N_TIE);

  // PARAMETER CHECK
  if (N_REF < 2 || N_REL < 1 || N_REL >= N_REF || N_RDY < 1 || N_RDY >= N_REF ||
      N_TIE < 1 || N_TIE > N_REL)
  begin : g_bad_param
    $error("essgmf_seq needs 2 <= N_REF, 1 <= N_REL, N_RDY < N_REF and 1 <= N_TIE <= N_REL");
  end

  logic       enable;
  logic       gclk;
  logic [1:0] sync;
  logic       rst_sync_n;

  logic [WIDTH-1:0] count, count_next;
  logic             released, released_next;
  logic             ready_next;
  logic             qfg_rst_next;

  // CLOCK GATE
  assign enable = en & bias_ok;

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
  always_comb begin
    count_next    = (count == COUNT_LAST) ? '0 : count + 1'b1;
    released_next = released | (count_next == COUNT_REL);
    ready_next    = ready | (count_next == COUNT_RDY);
    qfg_rst_next  = !released_next | (released & (count_next < COUNT_TIE));
  end

  always_ff @(posedge gclk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      count    <= '0;
      released <= 1'b0;
      ready    <= 1'b0;
      qfg_rst  <= 1'b1;
    end else begin
      count    <= count_next;
      released <= released_next;
      ready    <= ready_next;
      qfg_rst  <= qfg_rst_next;
    end
  end

endmodule
