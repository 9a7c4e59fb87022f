// Sequencer top for d_cosim

module wake_seq_cosim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] wake,
  output logic       restart,
  output logic       ready
);

  // Pass the reset on 1 ps late. d_cosim sets rst_n low before time 0, which the kit's
  // flip-flops take as a level but the RTL would miss, since it resets on the falling edge.
  logic rst_n_late;
  assign #0.001 rst_n_late = rst_n;

  wake_seq sequencer (
    .clk     (clk),
    .rst_n   (rst_n_late),
    .wake    (wake),
    .restart (restart),
    .ready   (ready)
  );

endmodule
