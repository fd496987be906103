// =============================================================================================
// tb_sinc2_reset.sv: the sinc2 decimator's reset from an all-unknown start
// =============================================================================================
// Icarus starts every variable at x and sinc2 has no initial values: an inner register that the
// reset leaves unknown can hold the outputs at their reset values and stop the words.
`timescale 1ns / 1ps
`default_nettype none

module tb_sinc2_reset;
  localparam real TCLK  = 2500.0;         // ns: clk period (the DCO near mid-range)
  localparam real TSCO  = 2503.0;         // ns: SCO period, 511.4 edges a word: locked may rise
  localparam int  WORDS = 4;              // words run after each release
  localparam int  R     = 512;
  localparam int  VALID_EDGE = 3 * R + 2; // clk edges from a release to word 3's load

  logic        clk = 1'b0, sco = 1'b0, bs = 1'b0;
  logic        rst_e;                     // u_edge's rst_n: x until 5 ns
  logic        rst_l = 1'b0;              // u_level's rst_n: low from time zero, no edge
  wire  [18:0] word_e, word_l;
  wire         valid_e, valid_l, locked_e, locked_l;
  logic [15:0] lfsr = 16'hACE1;           // bitstream: a fixed 16-bit LFSR sequence

  sinc2 u_edge  (.clk(clk), .rst_n(rst_e), .bs(bs), .sco(sco), .word(word_e), .valid(valid_e),
                 .locked(locked_e));
  sinc2 u_level (.clk(clk), .rst_n(rst_l), .bs(bs), .sco(sco), .word(word_l), .valid(valid_l),
                 .locked(locked_l));

  always #(TCLK / 2.0) clk = !clk;        // first rise at 1.25 us
  always #(TSCO / 2.0) sco = !sco;
  always @(negedge clk) begin             // bs moves away from clk's rising edge
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    bs   = lfsr[0];
  end

  function automatic int unknown(input logic [18:0] w, input logic v, input logic l);
    int n = 0;
    for (int i = 0; i < 19; i++) n += (w[i] !== 1'b0 && w[i] !== 1'b1);
    n += (v !== 1'b0 && v !== 1'b1) + (l !== 1'b0 && l !== 1'b1);
    return n;
  endfunction

  int  unknown_outputs = 0, samples = 0, valid_seen = 0, locked_seen = 0;
  bit  sampling = 1'b0;
  int  edges = -1;                        // clk rises since the last release; -1 in reset
  int  releases = 0, valid_missing = 0;
  bit  valid_ok_e, valid_ok_l;            // valid high at word 3, since the last release

  task automatic sample_edge();
    int n = unknown(word_e, valid_e, locked_e);
    unknown_outputs += n; samples++;
    if (n > 0) $display("unknown u_edge at %.1f ns: word %b valid %b locked %b", $realtime, word_e,
                        valid_e, locked_e);
  endtask
  task automatic sample_level();
    int n = unknown(word_l, valid_l, locked_l);
    unknown_outputs += n; samples++;
    if (n > 0) $display("unknown u_level at %.1f ns: word %b valid %b locked %b", $realtime, word_l,
                        valid_l, locked_l);
  endtask

  always @(negedge clk) if (sampling) begin
    sample_edge();
    sample_level();
    valid_seen  += (valid_e === 1'b1) + (valid_l === 1'b1);
    locked_seen += (locked_e === 1'b1) + (locked_l === 1'b1);
    if (edges == VALID_EDGE) begin
      valid_ok_e = (valid_e === 1'b1);
      valid_ok_l = (valid_l === 1'b1);
    end
  end
  always @(posedge clk) if (edges >= 0) edges++;

  task automatic release_both();
    rst_e = 1'b1; rst_l = 1'b1;
    edges = 0; valid_ok_e = 1'b0; valid_ok_l = 1'b0;
  endtask
  task automatic judge_valid();           // before the next reset, and at the end
    string verdict = "FAIL";
    if (valid_ok_e && valid_ok_l) verdict = "ok";   // a ternary of literals pads "ok" in Icarus
    releases += 2;
    valid_missing += !valid_ok_e + !valid_ok_l;
    $display("valid at word 3 after release %0d: u_edge %b u_level %b (clk edge %0d: %s)",
             releases / 2, valid_ok_e, valid_ok_l, VALID_EDGE, verdict);
  endtask

  initial begin
    #1   $display("unknown_before_reset = %0d", unknown(word_e, valid_e, locked_e));
    #4   rst_e = 1'b0;                                  // 5 ns
    #1   sample_edge();                                 // 6 ns: asynchronous, no clk edge yet
    sampling = 1'b1;
    #(4 * TCLK + 300.0) release_both();                 // released off the clk edges
    #((WORDS * R + 4) * TCLK + 0.37 * R * TCLK);        // four words, then a third into a word
    judge_valid();
    begin rst_e = 1'b0; rst_l = 1'b0; edges = -1; end   // a pulse between two clk edges
    #1 begin sample_edge(); sample_level(); end
    #200 release_both();
    #((WORDS * R + 4) * TCLK);
    judge_valid();
    $display("samples = %0d", samples);
    $display("valid_high_samples = %0d", valid_seen);
    $display("locked_high_samples = %0d", locked_seen);
    $display("releases = %0d", releases);
    $display("valid_missing = %0d", valid_missing);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule

`default_nettype wire
