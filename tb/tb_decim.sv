// =============================================================================================
// tb_decim.sv: self-checking sinc2 bench, driven by the loop model
// =============================================================================================
`timescale 1ns / 1fs
`default_nettype none

// decim_case: one sensor value, one start.  The checker keeps the bit it saw at each clk rising
// edge after rst_n's release (edge e = 1, 2, ...) and computes each word itself:
//   word k is loaded at edge k*R + 2 (the reset's two synchroniser flops) and equals
//   sum over a = 0 .. 2R-2 of tri(a) * bit[k*R - a],  tri(a) = min(a + 1, 2R - 1 - a)
// (the triangle 1, 2, ..., R, ..., 2, 1 over the 2R-1 bits up to edge k*R: aligned to the word
// boundary, since the two synchroniser flops and the integrators' two stages cancel).  Words 1
// and 2 must come with valid low; they are printed beside the part of their triangle from edge 3
// on (the integrators' first edge) and not compared.  From word 3 on: valid high, word equal to
// the sum, locked as expected.  Before word 1 the outputs must hold their reset values (0), and
// between loads no output may move.
module decim_case #(
  parameter          NAME     = "mid",
  parameter real     CS       = 1.25e-12,  // F: sensor
  parameter real     T_RUN    = 100.0,     // ns: run (the analog supply) rises
  parameter real     T_REL    = 20333.0,   // ns: rst_n released (off every clk edge)
  parameter bit      IN_RANGE = 1'b1,      // locked expected high on the valid words, else low
  parameter real     PHASE0   = 0.3e-6,    // s: the model's first SCO falling edge
  parameter int      NWORDS   = 6,         // words checked: 1 .. NWORDS (valid from 3)
  parameter bit      ONES     = 1'b0       // decimator fed ones, not the model's bitstream
) ();
  localparam int R   = 512;                // decimation ratio (the RTL's R)
  localparam int LAG = 2;                  // edges from a word's last bit to its load
  localparam int NB  = (NWORDS + 1) * R + LAG + 1;

  real         cs = CS;
  logic        run = 1'b0;
  logic        rst_n;                      // x until asserted at 10 ns (an edge, as on the chip)
  wire         bs_loop, clk, sco, valid, locked;
  wire         bs = ONES ? 1'b1 : bs_loop;
  wire  [18:0] word;

  // the model noiseless (its defaults), from a fixed start phase
  cdc_loop #(.PHASE0(PHASE0)) loop (.cs(cs), .run(run), .bs(bs_loop), .clk(clk), .sco(sco));
  sinc2    dut  (.clk(clk), .rst_n(rst_n), .bs(bs), .sco(sco), .word(word), .valid(valid),
                 .locked(locked));

  bit          hist [NB];                  // bs at edge e (index e, 1-based)
  int          e = 0;                      // clk rising edges since rst_n's release
  int          k = 1;                      // next word to check
  int          failures = 0;
  bit          done = 1'b0;
  logic [18:0] prev_word;
  logic        prev_valid, prev_locked;
  real         sum_mean = 0.0;
  int          n_mean = 0;
  int          n_sco = 0, sco_word = 0;      // SCO rising edges seen, and in the last word
  int          int2_top = 0;               // clk edges with the second integrator's top bit set

  initial #(T_RUN) run = 1'b1;
  initial begin #10 rst_n = 1'b0; #(T_REL - 10.0) rst_n = 1'b1; end

  // the analog supply late: with no clock the decimator must say nothing valid
  initial if (T_RUN > T_REL) begin
    #(T_RUN - 1.0);
    failures += (valid !== 1'b0);
    $display("word %s 0 valid %b at %.3f ms, reset released, no clock yet: %s", NAME, valid,
             (T_RUN - 1.0) * 1e-6, (valid === 1'b0) ? "ok" : "FAIL");
  end

  always @(posedge clk) if (rst_n === 1'b1) begin
    e++;
    int2_top += (dut.int2[18] === 1'b1);
    if (e < NB) hist[e] = bs;
    if (e == k * R + LAG) begin sco_word = n_sco; n_sco = 0; end
  end
  always @(posedge sco) n_sco++;            // shown beside each word (not judged)

  function automatic int tri_ref(input int last, input int first);  // bits first .. last only
    int s = 0;
    for (int a = 0; a <= 2 * R - 2; a++)
      if (last - a >= first) s += hist[last - a] * ((a + 1 < 2 * R - 1 - a) ? a + 1 : 2 * R - 1 - a);
    return s;
  endfunction

  // outputs sampled half a clock after each edge; they may move only at a word's load edge
  always @(negedge clk) if (rst_n === 1'b1 && e > 0 && !done) begin
    if (e == k * R + LAG) begin
      int  ref_w;
      bit  ok_w, ok_v, ok_l;
      string note;
      ref_w = tri_ref(k * R, (k <= 2) ? LAG + 1 : 1);
      ok_v  = (valid === (k >= 3));
      ok_w  = (k <= 2) || (word === 19'(ref_w) && (!ONES || ref_w == R * R));
      ok_l  = (k <= 2) || (locked === IN_RANGE);
      failures += !ok_v + !ok_w + !ok_l;
      note  = (k <= 2) ? "(not valid: word not compared) " : "";
      $display("word %s %0d %0d ref %0d valid %b locked %b sco %0d %s%s", NAME, k, word, ref_w,
               valid, locked, sco_word, note, (ok_v && ok_w && ok_l) ? "ok" : "FAIL");
      if (k >= 3) begin sum_mean += word / 262144.0; n_mean++; end
      if (k == NWORDS) begin
        done = 1'b1;
        if (ONES) begin                              // full scale must reach int2's top bit
          failures += (int2_top == 0);
          $display("case %s bitstream of ones: mean of valid words %.5f (full scale %0d), int2[18] set at %0d of %0d clk edges, failures %0d",
                   NAME, sum_mean / n_mean, R * R, int2_top, e, failures);
        end else
          $display("case %s cs %.3f pF: mean of valid words %.5f, model (cs - CB)/CR %.5f, failures %0d",
                   NAME, CS * 1e12, sum_mean / n_mean, (CS - 1.0e-12) / 1.1e-12, failures);
      end
      k++;
    end else if (k == 1) begin                       // before word 1: still the reset's values
      if (word !== '0 || valid !== 1'b0 || locked !== 1'b0) begin
        failures++;
        $display("word %s 0 edge %0d: word %0d valid %b locked %b before word 1: FAIL", NAME, e,
                 word, valid, locked);
      end
    end else if (word !== prev_word || valid !== prev_valid || locked !== prev_locked) begin
      failures++;
      $display("word %s - edge %0d: outputs moved off a load edge: FAIL", NAME, e);
    end
    prev_word = word; prev_valid = valid; prev_locked = locked;
  end
endmodule

module tb_decim;
  localparam real LIMIT = 20.0e6;          // ns: the late case needs about 13 ms

  // in range (model's defaults CB 1.0 pF, CR 1.1 pF: means 0.045, 0.227, 0.409); 1.0 pF itself
  // gives mean 0, the DCO's code-0 period equal to the SCO's, the edge of the lock range
  decim_case #(.NAME("c1p05"), .CS(1.05e-12), .PHASE0(0.30e-6))                     c1 ();
  decim_case #(.NAME("c1p25"), .CS(1.25e-12), .PHASE0(0.70e-6))                     c2 ();
  decim_case #(.NAME("c1p45"), .CS(1.45e-12), .PHASE0(1.10e-6))                     c3 ();
  // out of the DCO's reach (DR-7): only the pad; twice the range
  decim_case #(.NAME("open"),  .CS(0.25e-12), .PHASE0(0.30e-6), .IN_RANGE(1'b0))    c4 ();
  decim_case #(.NAME("x2"),    .CS(3.00e-12), .PHASE0(0.30e-6), .IN_RANGE(1'b0))    c5 ();
  // late analog supply (DR-8): reset released at 20 us, the rings start at 3 ms
  decim_case #(.NAME("late"),  .CS(1.25e-12), .PHASE0(0.50e-6), .T_RUN(3.0e6))      c6 ();
  // full scale: ones into the decimator, the loop's clock and SCO from a locked model
  decim_case #(.NAME("ones"),  .CS(1.25e-12), .PHASE0(0.70e-6), .ONES(1'b1))        c7 ();

  initial begin
    int missing;
    fork
      wait (c1.done && c2.done && c3.done && c4.done && c5.done && c6.done && c7.done);
      #(LIMIT);
    join_any
    missing = (c1.NWORDS + 1 - c1.k) + (c2.NWORDS + 1 - c2.k) + (c3.NWORDS + 1 - c3.k)
            + (c4.NWORDS + 1 - c4.k) + (c5.NWORDS + 1 - c5.k) + (c6.NWORDS + 1 - c6.k)
            + (c7.NWORDS + 1 - c7.k);
    if (missing > 0) $display("words not reached within %.1f ms: %0d (each a failure)", LIMIT * 1e-6, missing);
    $display("failures = %0d", c1.failures + c2.failures + c3.failures + c4.failures + c5.failures
                               + c6.failures + c7.failures + missing);
    $finish;
  end
endmodule

`default_nettype wire
