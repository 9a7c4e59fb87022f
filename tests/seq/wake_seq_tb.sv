// Wake sequencer testbench

`timescale 1ns / 1ps

module wake_seq_tb;

  localparam real Period = 10000.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [4:0] wake;
  logic       restart;
  logic       ready;

  int failures = 0;
  int unknowns = 0;
  int checks = 0;
  int edge_count;
  int restart_edge;
  int ready_edge;
  int ready_rises;

  wake_seq dut (.clk, .rst_n, .wake, .restart, .ready);

  always #(Period / 2) clk = ~clk;

  // count edges after the reset release, and record output changes
  always @(posedge clk) begin
    if (rst_n) begin
      edge_count++;
      #1;
      if (restart_edge < 0 && restart === 1'b0) restart_edge = edge_count;
      if (ready_edge < 0 && ready === 1'b1) ready_edge = edge_count;
    end
  end

  always @(posedge ready) if (rst_n) ready_rises++;

  task automatic expect_equal(string what, int got, int want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %0d, expected %0d", what, got, want);
    end else begin
      $display("ok   %s = %0d", what, got);
    end
  endtask

  task automatic expect_known(string what);
    checks++;
    if ((^{restart, ready}) === 1'bx) begin
      unknowns++;
      failures++;
      $display("FAIL %s: restart=%b ready=%b", what, restart, ready);
    end else begin
      $display("ok   %s: restart=%b ready=%b", what, restart, ready);
    end
  endtask

  // apply reset, release it off the clock edge, and clear the records
  task automatic start_run(input logic [4:0] value, input real release_ns);
    rst_n = 1'b0;
    wake = value;
    #(3 * Period);
    expect_known($sformatf("reset outputs, wake %0d", value));
    expect_equal("restart during reset", int'(restart), 1);
    expect_equal("ready during reset", int'(ready), 0);
    edge_count = 0;
    restart_edge = -1;
    ready_edge = -1;
    ready_rises = 0;
    @(negedge clk);
    #(release_ns);
    rst_n = 1'b1;
  endtask

  // run one static wake value to the end
  task automatic static_case(input logic [4:0] value);
    int target;
    target = (value < 21) ? 21 : value;
    start_run(value, 1234.0);
    repeat (40) @(posedge clk);
    #2;
    expect_equal($sformatf("wake %0d restart falls at edge", value), restart_edge, 4);
    expect_equal($sformatf("wake %0d ready rises at edge", value), ready_edge, target + 1);
    expect_equal($sformatf("wake %0d ready rises once", value), ready_rises, 1);
    expect_equal($sformatf("wake %0d ready held", value), int'(ready), 1);
  endtask

  // change wake while the counter runs
  task automatic moving_case(input logic [4:0] first, input int at_edge,
                             input logic [4:0] second, input int want_edge);
    start_run(first, 4321.0);
    wait (edge_count == at_edge);
    #100;
    wake = second;
    repeat (40) @(posedge clk);
    #2;
    expect_equal($sformatf("wake %0d to %0d after edge %0d, ready at edge", first, second, at_edge),
                 ready_edge, want_edge);
    expect_equal("ready rises once", ready_rises, 1);
  endtask

  initial begin
    // check outputs right after reset from an unknown state
    rst_n = 1'b0;
    wake = 5'd24;
    #(Period / 4);
    expect_known("reset from power-up");

    static_case(5'd0);
    static_case(5'd1);
    static_case(5'd2);
    static_case(5'd20);
    static_case(5'd21);
    static_case(5'd24);
    static_case(5'd31);
    moving_case(5'd31, 20, 5'd24, 25);
    moving_case(5'd31, 27, 5'd22, 28);
    moving_case(5'd31, 10, 5'd0, 22);

    // reset mid-count must clear ready and raise restart at once
    start_run(5'd24, 500.0);
    repeat (30) @(posedge clk);
    rst_n = 1'b0;
    #10;
    expect_equal("ready cleared by reset", int'(ready), 0);
    expect_equal("restart raised by reset", int'(restart), 1);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
