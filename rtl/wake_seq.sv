// Wake-up sequencer for the oscillator core. While PD is high the tail's bias
// filter is bypassed (FAST high) and READY is low. When PD falls the release is
// synchronised to the reference clock, FAST opens the bypass 6 cycles later and
// READY rises 13 cycles later. PD resets everything asynchronously, so a PD
// pulse shorter than a clock period still restarts the sequence.

`timescale 1ns / 1ps

module wake_seq (
    input  logic clk,
    input  logic pd,
    output logic fast,
    output logic ready
);

  localparam int FastCycles  = 6;
  localparam int ReadyCycles = 13;

  logic [1:0] sync;
  logic [3:0] count;
  logic [3:0] count_next;

  // release synchroniser
  always_ff @(posedge clk or posedge pd) begin
    if (pd) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};
  end

  assign count_next = (count == 4'(ReadyCycles)) ? count : count + 4'd1;

  // cycle count after the synchronised release
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      count <= 4'd0;
      fast  <= 1'b1;
      ready <= 1'b0;
    end else if (sync[1]) begin
      count <= count_next;
      fast  <= count_next < 4'(FastCycles);
      ready <= count_next >= 4'(ReadyCycles);
    end
  end

endmodule
