// Logarithmic amplifier, real-number model

`timescale 1ns / 1ps

module logamp #(
  // input stage against the reference stage
  parameter real IrefNa      = 12.0,   // reference stage current, (n U_T / R) ln 2
  parameter real SlopeRatio  = 1.0,    // input stage slope over the reference stage's
  parameter real OffsetNa    = 0.0,    // Ix at Iin = IB2
  parameter real IxMaxNa     = 1.0e3,  // top of the input stage's range
  // multiplier-divider and output mirror
  parameter real BiasCopy    = 1.0,    // Ib4 copy in la_bias over IB4
  parameter real MulGain     = 1.0,    // Iout / (Ib4 (Ix / Iref)^MulExponent)
  parameter real MulExponent = 1.0,
  parameter real Mirror      = 1.0,    // la_out, IOUT over Iout of the multiplier
  parameter real OutMaxNa    = 1.0e3,  // top of the output mirror's range
  // time constants of the input loop after restart, at 3, 30 and 300 nA
  parameter real Tau3nUs     = 30.0,
  parameter real Tau30nUs    = 10.0,
  parameter real Tau300nUs   = 5.0,
  // la_pwr and la_out delays
  parameter real ResetUs     = 5.0,    // EN rising to the sequencer's reset release
  parameter real ReleaseUs   = 20.0,   // restart falling to IOUT switched on
  parameter real StepNs      = 100.0   // integration step of the settling
) (
  input  real        IIN,    // A into the pin
  input  real        IB2,    // A
  input  real        IB4,    // A
  input  real        VDD,    // V
  output real        IOUT,   // A into the pin
  input  logic       EN,
  input  logic       CLK,
  input  logic [4:0] WAKE,
  output logic       READY
);

  localparam real Ln2 = 0.6931471805599453;

  logic rst_n;
  logic restart_seq;
  logic ready_seq;
  logic powered;
  logic restart;
  logic released;
  real  ix = 0.0;
  real  ix_target;
  real  iout_target;
  real  tau_us;

  // sequencer rail and its reset follow EN through la_pwr
  assign powered = (EN === 1'b1) && (VDD > 1.45);

  // la_pwr releases the sequencer's reset ResetUs after the rail is up; an EN pulse shorter
  // than that releases nothing
  logic reset_released;
  on_delay #(.DelayUs(ResetUs)) reset_release (.on(powered), .q(reset_released));

  // rst_n falls at 1 ps, so the sequencer's flip-flops are reset however the run starts, as
  // la_pwr holds the reset low from power-up
  logic started = 1'b0;
  initial #0.001 started = 1'b1;
  assign rst_n = started ? reset_released : 1'b1;

  wake_seq sequencer (
    .clk    (CLK),
    .rst_n  (rst_n),
    .wake   (WAKE),
    .restart(restart_seq),
    .ready  (ready_seq)
  );

  // isolation in la_pwr
  assign restart = !powered || !rst_n || restart_seq;
  assign READY = powered && rst_n && ready_seq;

  // switch IOUT on a fixed delay after restart falls
  on_delay #(.DelayUs(ReleaseUs)) output_release (.on(restart === 1'b0), .q(released));

  // log stage, clipped at zero below the intercept and at the top of its range
  function automatic real stage_ix(real input_a, real bias_a);
    real value;
    if (input_a <= 0.0 || bias_a <= 0.0) return 0.0;
    value = SlopeRatio * IrefNa * 1.0e-9 / Ln2 * $ln(input_a / bias_a) + OffsetNa * 1.0e-9;
    if (value < 0.0) return 0.0;
    if (value > IxMaxNa * 1.0e-9) return IxMaxNa * 1.0e-9;
    return value;
  endfunction

  // multiplier-divider and output mirror
  function automatic real output_of(real ix_a, real gain_bias_a);
    real value;
    if (ix_a <= 0.0 || gain_bias_a <= 0.0) return 0.0;
    value = Mirror * MulGain * BiasCopy * gain_bias_a * $pow(ix_a / (IrefNa * 1.0e-9), MulExponent);
    return (value > OutMaxNa * 1.0e-9) ? OutMaxNa * 1.0e-9 : value;
  endfunction

  // input loop time constant, interpolated on log(Iin)
  function automatic real loop_tau_us(real input_a);
    real decades;
    decades = (input_a > 0.0) ? $log10(input_a / 3.0e-9) : 0.0;
    if (decades <= 0.0) return Tau3nUs;
    if (decades <= 1.0) return Tau3nUs * $pow(Tau30nUs / Tau3nUs, decades);
    if (decades <= 2.0) return Tau30nUs * $pow(Tau300nUs / Tau30nUs, decades - 1.0);
    return Tau300nUs;
  endfunction

  assign IOUT = (powered && released === 1'b1) ? iout_target : 0.0;

  // settle Ix first-order from zero after restart, and hold it at zero through restart
  always #(StepNs) begin
    ix_target = stage_ix(IIN, IB2);
    tau_us = loop_tau_us(IIN);
    if (restart !== 1'b0) ix = 0.0;
    else ix = ix + (ix_target - ix) * (1.0 - $exp(-StepNs / (tau_us * 1000.0)));
    iout_target = output_of(ix, IB4);
  end

endmodule

// q rises DelayUs after on rises and falls as soon as on falls, so a pulse of on shorter than
// DelayUs leaves q low (la_pwr's reset release and la_out's output gate)
module on_delay #(
  parameter real DelayUs = 1.0
) (
  input  logic on,
  output logic q
);
  initial begin
    q = 1'b0;
    forever begin
      wait (on === 1'b1);
      fork
        #(DelayUs * 1000.0);
        wait (on !== 1'b1);
      join_any
      disable fork;
      if (on === 1'b1) begin
        q = 1'b1;
        wait (on !== 1'b1);
      end
      q = 1'b0;
    end
  end
endmodule

