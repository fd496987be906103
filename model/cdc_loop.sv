// =============================================================================================
// cdc_loop.sv: real-number model of the converter's loop
// =============================================================================================
`timescale 1ns / 1fs
`default_nettype none

// parameters from block simulations (bench/model_bench.py)
module cdc_loop #(
  parameter real    T0      = 1.0e-6,   // s: period at zero stage-1 load
  parameter real    K       = 1.0e6,    // s/F: period per farad on stage 1
  parameter real    CB      = 1.0e-12,  // F: the DCO's load at code 0, in the sensor's farads
  parameter real    CR      = 1.1e-12,  // F: the DCO's load that code 1 adds
  parameter real    MIS     = 0.0,      // (f_sco - f_dco) / f_dco at equal loads: the SCO alone
  parameter real    DUTY    = 0.5,      // share of the SCO's period with sco high
  parameter real    SIG_W   = 0.0,      // s: white period jitter per period, each ring
  parameter real    B_OWN   = 0.0,      // own flicker: S(f) = B_OWN / f, relative, each ring
  parameter real    A_COM   = 0.0,      // common term's white floor, 1/Hz, each ring
  parameter real    B_COM   = 0.0,      // common term's flicker, S(f) = B_COM / f below the pole
  parameter real    F_POLE  = 1.0e6,    // Hz: the legs' pole
  parameter real    F_MIN   = 1.0,      // Hz: lowest flicker pole (the record's length)
  parameter integer SEED    = 1,
  parameter real    PHASE0  = 0.0,      // s: first SCO falling edge after the first DCO edge
  parameter bit     CODE0   = 1'b0,     // code of the first DCO period
  parameter real    TCQ     = 5.0e-9    // s: the phase detector's clock to output
) (
  input  real  cs,                        // F: sensor capacitance
  input  wire  run,                       // analog supply present: the rings run
  output logic bs,                        // bitstream = code
  output logic clk,                       // the 1.2 V clock: the inverted DCO
  output logic sco                        // the SCO's copy
);
  // T_sco[n] = (T0 + K*cs) / (1 + MIS) * (1 + y_sco[n]) + SIG_W * w_sco[n]
  // T_dco[n] = (T0 + K*(CB + code[n]*CR)) * (1 + y_dco[n]) + SIG_W * w_dco[n]
  // code[n]  = sco(t_dco[n])                    (code[0] = CODE0)
  // y[n]     = own flicker + common term, per ring and drawn apart for the two rings:
  //   own flicker  S(f) = B_OWN / f                                    (the stages' own devices)
  //   common term  S(f) = (A_COM + B_COM / f) / (1 + (f / F_POLE)^2)  (the ring's legs and the
  //                bias output device that feeds it: every stage of that ring alike)
  // w[n] ~ N(0, 1): the stages' own white noise, as period jitter.
  // Locked, the DCO's rising edges sit at the SCO's falling edges: mean(code) = (cs - CB) / CR.

  // one noise source a ring, drawn apart (module cdc_ring_noise, below)
  cdc_ring_noise #(.T_NOM(T0 + K * (CB + 0.5 * CR)), .B_OWN(B_OWN), .A_COM(A_COM), .B_COM(B_COM),
                   .F_POLE(F_POLE), .F_MIN(F_MIN), .SIG_W(SIG_W), .SEED(SEED))        ns_s ();
  cdc_ring_noise #(.T_NOM(T0 + K * (CB + 0.5 * CR)), .B_OWN(B_OWN), .A_COM(A_COM), .B_COM(B_COM),
                   .F_POLE(F_POLE), .F_MIN(F_MIN), .SIG_W(SIG_W), .SEED(SEED + 7919)) ns_d ();

  // ---- SCO: falling edges are the lock edges ----
  real t_s;
  initial forever begin                     // each time run rises: power-up, and after a dip
    sco = 1'b0;
    wait (run === 1'b1);
    t_s = (T0 + K * cs) / (1.0 + MIS);
    if (PHASE0 <= DUTY * t_s) begin           // in its high phase at the first DCO edge
      sco = 1'b1;
      #(PHASE0 * 1e9) sco = 1'b0;
    end else begin
      #((PHASE0 - DUTY * t_s) * 1e9) sco = 1'b1;
      #(DUTY * t_s * 1e9) sco = 1'b0;
    end
    while (run === 1'b1) begin               // looked at once a period: a shorter dip is not seen
      t_s = (T0 + K * cs) / (1.0 + MIS);
      t_s = ns_s.period(t_s);
      #((1.0 - DUTY) * t_s * 1e9) sco = 1'b1;
      #(DUTY * t_s * 1e9) sco = 1'b0;
    end
    wait (run !== 1'b1);
  end

  // ---- DCO, phase detector and the 1.2 V clock (the inverted DCO) ----
  real t_d;
  bit  code, first;
  initial forever begin                     // each time run rises: power-up, and after a dip
    bs    = 1'b0;
    clk   = 1'b0;
    first = 1'b1;
    wait (run === 1'b1);
    while (run === 1'b1) begin
      // DCO rising edge: the phase detector samples the SCO
      code  = first ? CODE0 : sco;
      first = 1'b0;
      bs   <= #(TCQ * 1e9) code;
      clk   = 1'b0;
      t_d   = T0 + K * (CB + (code ? CR : 0.0));
      t_d   = ns_d.period(t_d);
      #(0.5 * t_d * 1e9) clk = 1'b1;           // DCO falls: the 1.2 V clock rises
      #(0.5 * t_d * 1e9);
    end
    clk = 1'b0;
    wait (run !== 1'b1);
  end
endmodule

// cdc_ring_noise: one ring's noise.  period(t) returns the noisy length of a period whose
// noiseless length is t: t * (1 + y) + SIG_W * w, y the ring's own flicker plus its common term.
// Each 1/f term is a sum of first-order (Lorentzian) terms, two poles a decade from F_MIN (the
// record's length) up to the period's Nyquist rate (the common term: up to F_POLE), each of
// variance B * ln(sqrt 10); the common white floor is the legs' first-order low pass, taken as
// its mean over each period.
module cdc_ring_noise #(
  parameter real    T_NOM  = 2.5e-6,   // s: a typical period (sets the highest pole)
  parameter real    B_OWN  = 0.0,
  parameter real    A_COM  = 0.0,
  parameter real    B_COM  = 0.0,
  parameter real    F_POLE = 1.0e6,
  parameter real    F_MIN  = 1.0,
  parameter real    SIG_W  = 0.0,
  parameter integer SEED   = 1
) ();
  localparam int  NP   = 32;                 // flicker poles at most, each term
  localparam real LN_R = 1.1512925464970229; // ln(sqrt 10): two poles a decade
  localparam real PI   = 3.141592653589793;

  // one random stream a term and pole (own poles 0..NP-1, common poles NP..2NP-1, the common
  // white floor 2NP, the white jitter 2NP+1), so that when a ring's periods move a little
  // (a pole steps a period earlier or later) every term keeps its own draws
  localparam int NS = 2 * NP + 2;
  longint unsigned st [NS];                  // 64-bit linear congruential state of each stream
  real    f_j [NP];                          // pole frequencies, Hz
  real    own [NP];                          // own flicker, one first-order term a pole
  real    com [NP];                          // common term's flicker, below the legs' pole
  real    wc = 0.0;                          // common white, mean over the last period
  real    age [NP];                          // time since each pole's last step
  integer n_own = 0, n_com = 0, n_pole = 0;   // poles in use: own, common, either

  function real uniform(input integer k);    // (0, 1) from stream k: 53 bits of its state
    st[k]   = st[k] * 64'd6364136223846793005 + 64'd1442695040888963407;
    uniform = ((st[k] >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function real gauss(input integer k);      // N(0, 1) from stream k (Box-Muller)
    real u1, u2;
    u1    = uniform(k);
    u2    = uniform(k);
    gauss = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // first-order term of variance v and pole f, one step of dt: x = a*x + sqrt((1 - a^2)*v)*w
  function real lorentz(input real x, input real f, input real dt, input real v, input integer k);
    real a;
    a = $exp(-2.0 * PI * f * dt);
    lorentz = a * x + $sqrt((1.0 - a * a) * v) * gauss(k);
  endfunction

  function real period(input real t);
    real y, u, g;
    y = 0.0;
    // a pole's term moves by little in one period: each is stepped once the time since its
    // last step reaches a twentieth of its time constant (exact for any step), and held between
    for (int j = 0; j < n_pole; j++) begin
      age[j] += t;
      if (age[j] >= 0.05 / (2.0 * PI * f_j[j])) begin
        if (j < n_own) own[j] = lorentz(own[j], f_j[j], age[j], B_OWN * LN_R, j);
        if (j < n_com) com[j] = lorentz(com[j], f_j[j], age[j], B_COM * LN_R, NP + j);
        age[j] = 0.0;
      end
      y += own[j] + com[j];
    end
    // the white floor through the legs' pole (an Ornstein-Uhlenbeck process of variance
    // A*pi*fp/2), averaged over the period: variance factor 2(u - 1 + e^-u)/u^2, u = 2 pi fp t
    if (A_COM > 0.0) begin
      u  = 2.0 * PI * F_POLE * t;
      g  = (u > 1e-9) ? 2.0 * (u - 1.0 + $exp(-u)) / (u * u) : 1.0;
      wc = lorentz(wc, F_POLE, t, A_COM * PI * F_POLE / 2.0 * g, 2 * NP);
    end
    period = t * (1.0 + y + wc) + ((SIG_W > 0.0) ? SIG_W * gauss(2 * NP + 1) : 0.0);
  endfunction

  initial begin
    for (int k = 0; k < NS; k++) begin        // each stream's start: splitmix64 of (SEED, k)
      longint unsigned z;
      z = 64'(SEED) * 64'd1000003 + 64'(k + 1) * 64'h9E3779B97F4A7C15;
      z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
      z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
      st[k] = z ^ (z >> 31);
    end
    for (int j = 0; j < NP; j++) begin
      f_j[j] = F_MIN * (10.0 ** (0.5 * j));
      if (B_OWN > 0.0 && f_j[j] <= 0.5 / T_NOM) n_own = j + 1;
      if (B_COM > 0.0 && f_j[j] <= 0.5 / T_NOM && f_j[j] <= F_POLE) n_com = j + 1;
    end
    n_pole = (n_own > n_com) ? n_own : n_com;
    for (int j = 0; j < NP; j++) begin       // stationary start: each term at its own variance
      own[j] = (j < n_own) ? $sqrt(B_OWN * LN_R) * gauss(j) : 0.0;
      com[j] = (j < n_com) ? $sqrt(B_COM * LN_R) * gauss(NP + j) : 0.0;
      age[j] = 0.0;
    end
  end
endmodule

`default_nettype wire
