// Model transfer testbench

`timescale 1ns / 1ps

module transfer_tb;

  localparam real Period = 10000.0;

  real        iin = 0.0;
  real        ib2 = 1.0e-9;
  real        ib4 = 15.0e-9;
  real        vdd = 1.8;
  real        iout;
  real        point;
  logic       en = 1'b0;
  logic       clk = 1'b0;
  logic [4:0] wake = 5'd24;
  logic       ready;
  string      inputs;
  string      outputs;
  int         source;
  int         sink;
  int         count = 0;
  real        ready_us;

  logamp #(
`include "params.svh"
  ) dut (
    .IIN(iin), .IB2(ib2), .IB4(ib4), .VDD(vdd), .IOUT(iout),
    .EN(en), .CLK(clk), .WAKE(wake), .READY(ready)
  );

  always #(Period / 2) clk = ~clk;

  initial begin
    if (!$value$plusargs("inputs=%s", inputs) || !$value$plusargs("outputs=%s", outputs)) begin
      $display("error: +inputs=FILE and +outputs=FILE are needed");
      $fatal(1);
    end
    void'($value$plusargs("vdd=%f", vdd));
    source = $fopen(inputs, "r");
    if (source == 0) begin
      $display("error: cannot read %s", inputs);
      $fatal(1);
    end
    sink = $fopen(outputs, "w");

    // wake the macro at the first input
    if ($fscanf(source, "%f", point) != 1) begin
      $display("error: %s holds no input", inputs);
      $fatal(1);
    end
    iin = point;
    #(Period * 3.3);
    en = 1'b1;
    wait (ready === 1'b1);
    ready_us = $realtime / 1000.0 - Period * 3.3 / 1000.0;

    // step through the inputs, each settled for 1 ms
    do begin
      iin = point;
      #1.0e6;
      $fdisplay(sink, "%.6e %.6e", iin, iout);
      count++;
    end while ($fscanf(source, "%f", point) == 1);

    $fclose(sink);
    $display("model transfer: %0d points, READY %0.1f us after EN", count, ready_us);
    $finish;
  end

endmodule
