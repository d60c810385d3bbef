// Reset test of the wake-up sequencer from an unknown state

`timescale 1ns / 1ps

module seq_reset;

  localparam real ClockPeriod = 25.0;

  // Inputs and every flop of the sequencer start at x, as Icarus leaves them.
  logic clk;
  logic pd;
  logic fast;
  logic ready;

  int unknown_outputs = 0;
  int edges = 0;

  wake_seq sequencer (
      .clk  (clk),
      .pd   (pd),
      .fast (fast),
      .ready(ready)
  );

  function automatic void sample(input string when);
    if ($isunknown(fast)) begin
      unknown_outputs++;
      $display("UNKNOWN at %0.3f ns (%s): FAST is %b", $realtime, when, fast);
    end
    if ($isunknown(ready)) begin
      unknown_outputs++;
      $display("UNKNOWN at %0.3f ns (%s): READY is %b", $realtime, when, ready);
    end
  endfunction

  task automatic cycles(input int count);
    repeat (count) begin
      #(ClockPeriod / 2.0) clk = 1'b1;
      edges++;
      #1.0 sample($sformatf("clock edge %0d", edges));
      #(ClockPeriod / 2.0 - 1.0) clk = 1'b0;
    end
  endtask

  initial begin
    #20.0;
    $display("before reset FAST is %b and READY is %b", fast, ready);

    // reset with the clock still unknown
    pd = 1'b1;
    #0.1 sample("PD asserted, no clock edge yet");
    #5.0 clk = 1'b0;

    // power-down, release, a 10 ns pulse between edges and a second release
    cycles(4);
    #5.0 pd = 1'b0;
    cycles(18);
    #5.0 pd = 1'b1;
    #10.0 pd = 1'b0;
    cycles(18);

    $display("2 outputs sampled after reset and on %0d clock edges", edges);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
