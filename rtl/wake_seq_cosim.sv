// d_cosim wrapper: vlnggen reorders scalar ports, so the sequencer is reached
// through one input vector and one output vector.

`timescale 1ns / 1ps

module wake_seq_cosim (
    input  logic [1:0] in,   // {pd, clk}
    output logic [1:0] out   // {ready, fast}
);

  wake_seq sequencer (
      .clk  (in[0]),
      .pd   (in[1]),
      .fast (out[0]),
      .ready(out[1])
  );

endmodule
