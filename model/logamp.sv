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
  // wake-up at 3, 30 and 300 nA: the bump when the output opens, and the recovery's start after
  // restart falls, rise time constant, and spike's and tail's amplitudes and time constants
  // (amplitudes in units of the final output)
  parameter real Bump3n         = 0.0,
  parameter real Bump30n        = 0.0,
  parameter real Bump300n       = 0.0,
  parameter real BumpTau3nUs    = 1.0,
  parameter real BumpTau30nUs   = 1.0,
  parameter real BumpTau300nUs  = 1.0,
  parameter real Delay3nUs      = 0.0,
  parameter real Delay30nUs     = 0.0,
  parameter real Delay300nUs    = 0.0,
  parameter real Rise3nUs       = 30.0,
  parameter real Rise30nUs      = 10.0,
  parameter real Rise300nUs     = 5.0,
  parameter real Spike3n        = 0.0,
  parameter real Spike30n       = 0.0,
  parameter real Spike300n      = 0.0,
  parameter real SpikeTau3nUs   = 30.0,
  parameter real SpikeTau30nUs  = 10.0,
  parameter real SpikeTau300nUs = 5.0,
  parameter real Tail3n         = 0.0,
  parameter real Tail30n        = 0.0,
  parameter real Tail300n       = 0.0,
  parameter real TailTau3nUs    = 30.0,
  parameter real TailTau30nUs   = 10.0,
  parameter real TailTau300nUs  = 5.0,
  // la_pwr and la_out delays
  parameter real ResetUs     = 5.0,    // EN rising to the sequencer's reset release
  parameter real ReleaseUs   = 20.0,   // restart falling to IOUT switched on
  parameter real StepNs      = 100.0   // integration step of the recovery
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
  real  target;
  real  level_input = -1.0;
  real  level_ib2 = -1.0;
  real  level_ib4 = -1.0;
  real  bump_size;
  real  spike_size;
  real  tail_size;
  real  delay_ns;
  real  bump_step;
  real  fast_step;
  real  spike_step;
  real  tail_step;
  real  restart_end = -1.0;
  real  fast = 0.0;
  real  spike = 0.0;
  real  tail = 0.0;
  real  wake_output = 0.0;
  real  opened = 0.0;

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

  // value at the input level, linear in log(Iin) between 3, 30 and 300 nA and held outside
  function automatic real at_level(real input_a, real at3n, real at30n, real at300n);
    real decades;
    decades = (input_a > 0.0) ? $log10(input_a / 3.0e-9) : 0.0;
    if (decades <= 0.0) return at3n;
    if (decades <= 1.0) return at3n + (at30n - at3n) * decades;
    if (decades <= 2.0) return at30n + (at300n - at30n) * (decades - 1.0);
    return at300n;
  endfunction

  // time constant at the input level, geometric between the levels
  function automatic real tau_at_level(real input_a, real at3n, real at30n, real at300n);
    return $exp(at_level(input_a, $ln(at3n), $ln(at30n), $ln(at300n)));
  endfunction

  // share of the way a first-order lag moves towards its goal in one step
  function automatic real step_share(real tau_us);
    return 1.0 - $exp(-StepNs / (tau_us * 1000.0));
  endfunction

  assign IOUT = (powered && released === 1'b1) ? wake_output : 0.0;

  // Wake-up, from a bump that decays from the output's release until the recovery starts,
  // and then three first-order lags of the final output that start at zero:
  //   IOUT = Bump Ifinal opened + (1 + Spike + Tail) fast - Spike spike - Tail tail
  // which for a constant input is, with t counted from the recovery's start,
  //   IOUT = Bump Ifinal e^(-t_release/BumpTau) before it, and after it
  //   IOUT = Ifinal (1 - (1 + Spike + Tail) e^(-t/Rise) + Spike e^(-t/SpikeTau) + Tail e^(-t/TailTau))
  always #(StepNs) begin
    logic recovering;

    // law at the input level, worked out again only when an input current moves
    if (IIN != level_input || IB2 != level_ib2 || IB4 != level_ib4) begin
      level_input = IIN;
      level_ib2 = IB2;
      level_ib4 = IB4;
      target = output_of(stage_ix(IIN, IB2), IB4);
      bump_size = at_level(IIN, Bump3n, Bump30n, Bump300n);
      spike_size = at_level(IIN, Spike3n, Spike30n, Spike300n);
      tail_size = at_level(IIN, Tail3n, Tail30n, Tail300n);
      delay_ns = at_level(IIN, Delay3nUs, Delay30nUs, Delay300nUs) * 1000.0;
      bump_step = 1.0 - step_share(tau_at_level(IIN, BumpTau3nUs, BumpTau30nUs, BumpTau300nUs));
      fast_step = step_share(tau_at_level(IIN, Rise3nUs, Rise30nUs, Rise300nUs));
      spike_step = step_share(tau_at_level(IIN, SpikeTau3nUs, SpikeTau30nUs, SpikeTau300nUs));
      tail_step = step_share(tau_at_level(IIN, TailTau3nUs, TailTau30nUs, TailTau300nUs));
    end

    if (restart !== 1'b0) restart_end = -1.0;
    else if (restart_end < 0.0) restart_end = $realtime;
    recovering = restart_end >= 0.0 && $realtime - restart_end >= delay_ns;
    if (released !== 1'b1) opened = 1.0;
    else if (recovering) opened = 0.0;
    else opened = opened * bump_step;
    if (!recovering) begin
      fast = 0.0;
      spike = 0.0;
      tail = 0.0;
    end else begin
      fast = fast + (target - fast) * fast_step;
      spike = spike + (target - spike) * spike_step;
      tail = tail + (target - tail) * tail_step;
    end
    wake_output = bump_size * target * opened
                + (1.0 + spike_size + tail_size) * fast - spike_size * spike - tail_size * tail;
    if (wake_output < 0.0) wake_output = 0.0;
    if (wake_output > OutMaxNa * 1.0e-9) wake_output = OutMaxNa * 1.0e-9;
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

