// Wake-up sequencer

module wake_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] wake,
  output logic       restart,
  output logic       ready
);

  localparam logic [4:0] WakeMin = 5'd21;

  logic [1:0] sync;
  logic       run;
  logic [4:0] count;
  logic [4:0] target;

  // synchronise the reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end
  assign run = sync[1];

  // clamp the wake count, so READY never comes before 21 cycles
  assign target = (wake < WakeMin) ? WakeMin : wake;

  // count cycles and hold at the top
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                     count <= 5'd0;
    else if (run && count != 5'd31) count <= count + 5'd1;
  end

  // end restart on the second counted cycle, whatever wake is
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                   restart <= 1'b1;
    else if (run && count >= 5'd1) restart <= 1'b0;
  end

  // raise ready once, on the edge after target edges since the reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                             ready <= 1'b0;
    else if (run && count >= target - 5'd2) ready <= 1'b1;
  end

endmodule
