// =============================================================================================
// tb_loop_words.sv: loop model driving the sinc2 RTL, a word per value
// =============================================================================================
`timescale 1ns / 1fs

module tb_loop_words;
  parameter real    T0     = 1.0e-6;
  parameter real    K      = 1.0e6;
  parameter real    CB     = 1.0e-12;
  parameter real    CR     = 1.1e-12;
  parameter real    DUTY   = 0.5;
  parameter real    SIG_W  = 0.0;
  parameter real    B_OWN  = 0.0;
  parameter real    A_COM  = 0.0;
  parameter real    B_COM  = 0.0;
  parameter real    F_POLE = 1.0e6;
  parameter real    F_MIN  = 1.0;
  parameter integer SEED   = 1;
  parameter integer NCS    = 64;

  real         cs = 1.25e-12;
  real         cs_pf [NCS];
  logic        run = 1'b0, rst_n = 1'b1;
  wire         bs, clk, sco, valid, locked;
  wire  [18:0] word;

  cdc_loop #(.T0(T0), .K(K), .CB(CB), .CR(CR), .DUTY(DUTY), .SIG_W(SIG_W), .B_OWN(B_OWN),
             .A_COM(A_COM), .B_COM(B_COM), .F_POLE(F_POLE), .F_MIN(F_MIN), .SEED(SEED))
    loop (.cs(cs), .run(run), .bs(bs), .clk(clk), .sco(sco));
  sinc2 dec (.clk(clk), .rst_n(rst_n), .bs(bs), .sco(sco), .word(word), .valid(valid),
             .locked(locked));

  task automatic next_word();      // returns just after the clock edge that loads a new word
    do @(posedge clk); while (!dec.dump);
    #1;
  endtask

  initial begin
    integer fd, got;
    fd = $fopen("cs_pf.txt", "r");         // sensor values, pF, one a line
    if (fd == 0) begin $display("error: no cs_pf.txt"); $fatal(1); end
    for (int i = 0; i < NCS; i++) begin
      got = $fscanf(fd, "%f", cs_pf[i]);
      if (got != 1) begin $display("error: cs_pf.txt has %0d values of %0d", i, NCS); $fatal(1); end
    end
    $fclose(fd);
    cs = cs_pf[0] * 1e-12;
    #10  rst_n = 1'b0;
    #90  run = 1'b1;
    #1000 rst_n = 1'b1;
    repeat (3) next_word();
    for (int i = 0; i < NCS; i++) begin
      cs = cs_pf[i] * 1e-12;
      next_word();
      next_word();                           // the second: its triangle wholly within this value
      if (valid !== 1'b1 || locked !== 1'b1) begin
        $display("error: word %0d taken with valid %b, locked %b", i, valid, locked);
        $fatal(1);
      end
      $display("word %0d %0d", i, word);
    end
    $finish;
  end
endmodule
