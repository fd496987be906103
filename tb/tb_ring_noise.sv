// =============================================================================================
// tb_ring_noise.sv: one ring's noise source of the loop model alone
// =============================================================================================
`timescale 1ns / 1fs

module tb_ring_noise;
  parameter real    T      = 2.0e-6;
  parameter real    B_OWN  = 0.0;
  parameter real    A_COM  = 0.0;
  parameter real    B_COM  = 0.0;
  parameter real    F_POLE = 1.0e6;
  parameter real    F_MIN  = 1.0;
  parameter real    SIG_W  = 0.0;
  parameter integer N      = 4096;

  cdc_ring_noise #(.T_NOM(T), .B_OWN(B_OWN), .A_COM(A_COM), .B_COM(B_COM), .F_POLE(F_POLE),
                   .F_MIN(F_MIN), .SIG_W(SIG_W), .SEED(3)) ns ();

  initial begin
    #1;
    for (int n = 0; n < N; n++) $display("y %0.9e", ns.period(T) / T - 1.0);
    $finish;
  end
endmodule
