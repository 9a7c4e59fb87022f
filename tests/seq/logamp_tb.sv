// Sequencer testbench around the macro's model

`timescale 1ns / 1ps

module logamp_tb;

  localparam real Period = 10000.0;

  real        iin = 30.0e-9;
  real        ib2 = 1.0e-9;
  real        ib4 = 15.0e-9;
  real        vdd = 1.8;
  real        iout;
  logic       en = 1'b0;
  logic       clk = 1'b0;
  logic       clk_run = 1'b1;
  logic [4:0] wake = 5'd24;
  logic       ready;

  int failures = 0;
  int unknowns = 0;
  int checks = 0;
  int edge_count;
  int restart_edge;
  int ready_edge;
  int ready_rises;

  logamp dut (
    .IIN(iin), .IB2(ib2), .IB4(ib4), .VDD(vdd), .IOUT(iout),
    .EN(en), .CLK(clk), .WAKE(wake), .READY(ready)
  );

  always #(Period / 2) if (clk_run) clk = ~clk;

  // count edges after the reset release, and record output changes
  always @(posedge clk) begin
    if (dut.rst_n === 1'b1) begin
      edge_count++;
      #1;
      if (restart_edge < 0 && dut.restart_seq === 1'b0) restart_edge = edge_count;
      if (ready_edge < 0 && ready === 1'b1) ready_edge = edge_count;
    end
  end

  always @(posedge ready) if (en) ready_rises++;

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
    if ((^{dut.restart_seq, dut.ready_seq, ready}) === 1'bx || iout != iout) begin
      unknowns++;
      failures++;
      $display("FAIL %s: restart=%b ready=%b READY=%b", what, dut.restart_seq, dut.ready_seq, ready);
    end else begin
      $display("ok   %s: restart=%b ready=%b READY=%b", what, dut.restart_seq, dut.ready_seq, ready);
    end
  endtask

  task automatic expect_off(string what);
    checks++;
    if (ready !== 1'b0 || iout != 0.0) begin
      failures++;
      $display("FAIL %s: READY=%b IOUT=%g", what, ready, iout);
    end else begin
      $display("ok   %s: READY=0 IOUT=0", what);
    end
  endtask

  // power down, set WAKE, and raise EN off the clock edge
  task automatic start_run(input logic [4:0] value, input real offset_ns);
    en = 1'b0;
    wake = value;
    #(3 * Period);
    expect_known($sformatf("outputs in power-down, wake %0d", value));
    expect_off($sformatf("power-down, wake %0d", value));
    expect_equal("restart in power-down", int'(dut.restart_seq), 1);
    edge_count = 0;
    restart_edge = -1;
    ready_edge = -1;
    ready_rises = 0;
    @(negedge clk);
    #(offset_ns);
    en = 1'b1;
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
    expect_equal($sformatf("wake %0d output on at 30 nA", value), int'(iout > 60.0e-9), 1);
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

  // drop EN after some edges, then run again from the start
  task automatic dropped_case(string phase, input int at_edge);
    start_run(5'd24, 2500.0);
    wait (edge_count == at_edge);
    #300;
    en = 1'b0;
    #10;
    expect_off($sformatf("EN dropped %s", phase));
    expect_equal($sformatf("EN dropped %s, restart raised", phase), int'(dut.restart_seq), 1);
    static_case(5'd24);
  endtask

  initial begin
    // check outputs right after the power-up reset
    #(Period / 4);
    expect_known("reset from power-up");
    expect_off("power-up");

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
    dropped_case("during restart", 2);
    dropped_case("during the count", 12);

    // a stopped clock holds the count, and READY rises only on real edges
    start_run(5'd24, 1500.0);
    wait (edge_count == 10);
    #(Period / 4);
    clk_run = 1'b0;
    #(50 * Period);
    expect_equal("clock stopped, ready still low", int'(ready), 0);
    expect_equal("clock stopped, edges counted", edge_count, 10);
    expect_equal("clock stopped, output held on", int'(iout > 60.0e-9), 1);
    clk_run = 1'b1;
    repeat (30) @(posedge clk);
    #2;
    expect_equal("clock restarted, ready rises at edge", ready_edge, 25);
    expect_equal("clock restarted, ready rises once", ready_rises, 1);

    // power-down mid-count clears ready and raises restart at once
    start_run(5'd24, 500.0);
    repeat (30) @(posedge clk);
    en = 1'b0;
    #10;
    expect_off("power-down after ready");
    expect_equal("restart raised by power-down", int'(dut.restart_seq), 1);
    expect_known("outputs after power-down");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
