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
  string      wave;
  real        stop_us = 260.0;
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

  // EN rises at 10 us, between rising clock edges at 5 us and 15 us as in the whole-IP benches,
  // and IOUT, restart and EN are written every 100 ns, halfway between the model's steps
  task automatic wake_up();
    if (!$value$plusargs("level=%f", iin) || iin <= 0.0) begin
      $display("error: +wave=FILE needs +level=AMPERES above 0");
      $fatal(1);
    end
    void'($value$plusargs("stop_us=%f", stop_us));
    sink = $fopen(wave, "w");
    if (sink == 0) begin
      $display("error: cannot write %s", wave);
      $fatal(1);
    end
    fork
      begin
        #(Period);
        en = 1'b1;
      end
      begin
        #50.0;
        while ($realtime < stop_us * 1000.0) begin
          $fdisplay(sink, "%.5e %.6e %0d %0d", $realtime * 1.0e-9, iout, dut.restart, en);
          #100.0;
        end
      end
    join
    $fclose(sink);
    $display("model wake-up at %g A: %0d us written", iin, $rtoi(stop_us));
    $finish;
  endtask

  initial begin
    void'($value$plusargs("vdd=%f", vdd));
    if ($value$plusargs("wave=%s", wave)) wake_up();
    if (!$value$plusargs("inputs=%s", inputs) || !$value$plusargs("outputs=%s", outputs)) begin
      $display("error: +inputs=FILE and +outputs=FILE, or +wave=FILE, are needed");
      $fatal(1);
    end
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
