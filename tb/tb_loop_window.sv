// =============================================================================================
// tb_loop_window.sv: the loop model, noiseless, over N DCO periods
// =============================================================================================
// from the transistor run's phase and code at the window's first edge (R2-9)
`timescale 1ns / 1fs

module tb_loop_window;
  parameter real    T0     = 1.0e-6;
  parameter real    K      = 1.0e6;
  parameter real    CB     = 1.0e-12;
  parameter real    CR     = 1.1e-12;
  parameter real    DUTY   = 0.5;
  parameter real    PHASE0 = 0.0;
  parameter integer CODE0  = 0;
  parameter real    CS     = 1.25e-12;
  parameter integer N      = 128;

  real    cs = CS;
  logic   run = 1'b0;
  wire    bs, clk, sco;
  integer ones = 0, periods = 0;

  cdc_loop #(.T0(T0), .K(K), .CB(CB), .CR(CR), .DUTY(DUTY), .PHASE0(PHASE0),
             .CODE0(CODE0 != 0)) dut (.cs(cs), .run(run), .bs(bs), .clk(clk), .sco(sco));

  always @(posedge clk) begin               // bs at the 1.2 V edge, half a period after the DCO's
    ones    += bs;
    periods += 1;
    if (periods == N) begin
      $display("ones = %0d", ones);
      $display("periods = %0d", periods);
      $finish;
    end
  end

  initial begin
    #100 run = 1'b1;
    #((N + 4) * (T0 + K * (CB + CR)) * 1.5e9);
    $display("error: the model made %0d periods of %0d", periods, N);
    $fatal(1);
  end
endmodule
