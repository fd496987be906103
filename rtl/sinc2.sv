// =============================================================================================
// sinc2.sv: the converter's sinc2 decimator, on the 1.2 V logic
// =============================================================================================
`default_nettype none

module sinc2 #(
  parameter int R     = 512,   // decimation ratio: one word per R clk cycles
  parameter int W     = 19,    // word and integrator width: R^2 = 2^18 needs 19 bits
  parameter int GW    = 12,    // SCO Gray counter width: > 2 * (R + slack), wraps safely
  parameter int SLACK = 2      // locked: SCO edges per word within R +- SLACK (DR-7)
) (
  input  wire          clk,
  input  wire          rst_n,
  input  wire          bs,
  input  wire          sco,
  output logic [W-1:0] word,
  output logic         valid,
  output logic         locked
);
  localparam int CW = $clog2(R);

  // ---- reset: asserted at once, released in step with clk (two flops) ----
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  wire rst_c = !rst_sync[1];

  // ---- integrators (modulo 2^W: the combs' differences are exact while words < 2^W) ----
  logic [W-1:0] int1, int2;
  always_ff @(posedge clk or posedge rst_c)
    if (rst_c) begin
      int1 <= '0;
      int2 <= '0;
    end else begin
      int1 <= int1 + W'(bs);
      int2 <= int2 + int1;
    end

  // ---- decimation: phase counter, one word every R cycles ----
  logic [CW-1:0] phase;
  always_ff @(posedge clk or posedge rst_c)
    if (rst_c) phase <= '0;
    else       phase <= phase + 1'b1;
  wire dump = (phase == CW'(R - 1));

  // ---- combs at the low rate: delay one word each ----
  // a word: R^2 x the triangle-weighted mean of the last 2R - 1 bits
  logic [W-1:0] int2_d, comb1_d;
  wire  [W-1:0] comb1_n = int2 - int2_d;
  wire  [W-1:0] comb2_n = comb1_n - comb1_d;
  logic [1:0]   nword;     // words made since reset, saturating at 3

  // ---- SCO edges: a Gray counter in sco's own domain (reset released in step with sco) ----
  logic [1:0]    rst_s;
  logic [GW-1:0] bin_s, gray_s;
  always_ff @(posedge sco or negedge rst_n)
    if (!rst_n) rst_s <= 2'b00;
    else        rst_s <= {rst_s[0], 1'b1};
  always_ff @(posedge sco or negedge rst_n)
    if (!rst_n)        begin bin_s <= '0; gray_s <= '0; end
    else if (rst_s[1]) begin
      bin_s  <= bin_s + 1'b1;
      gray_s <= (bin_s + 1'b1) ^ ((bin_s + 1'b1) >> 1);
    end

  // two flops into clk, then back to binary
  logic [GW-1:0] gray_m, gray_c, sco_last;
  always_ff @(posedge clk or posedge rst_c)
    if (rst_c) begin gray_m <= '0; gray_c <= '0; end
    else       begin gray_m <= gray_s; gray_c <= gray_m; end
  wire  [GW-1:0] sco_now;
  for (genvar i = 0; i < GW; i++) begin : g_bin
    assign sco_now[i] = ^gray_c[GW-1:i];          // binary bit i: XOR of the Gray bits >= i
  end
  wire [GW-1:0] sco_count = sco_now - sco_last;    // SCO edges in the word just ended
  wire          in_range  = (sco_count >= GW'(R - SLACK)) && (sco_count <= GW'(R + SLACK));

  always_ff @(posedge clk or posedge rst_c)
    if (rst_c) begin
      int2_d   <= '0;
      comb1_d  <= '0;
      word     <= '0;
      nword    <= '0;
      valid    <= 1'b0;
      locked   <= 1'b0;
      sco_last <= '0;
    end else if (dump) begin
      int2_d   <= int2;
      comb1_d  <= comb1_n;
      word     <= comb2_n;
      sco_last <= sco_now;
      locked   <= in_range;
      if (nword != 2'd3) nword <= nword + 1'b1;
      valid    <= (nword >= 2'd2);       // words 1 and 2 after reset are not valid
    end

endmodule

`default_nettype wire
