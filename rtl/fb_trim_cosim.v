`timescale 1ns / 1ps

// d_cosim wrapper of fb_trim_logic
// vlnggen reorders the ports of the top module, so it keeps exactly one input
// vector and one output vector. The instance lists both MSB first.

module fb_trim_cosim (
    input  logic [4:0] in,
    output logic [7:0] out
);

  fb_trim_logic core (
      .CKL       (in[4]),
      .CMP       (in[3]),
      .EN        (in[2]),
      .TRIM_START(in[1]),
      .RESET_N   (in[0]),
      .CODE      (out[7:4]),
      .TRIM      (out[3]),
      .HOLD      (out[2]),
      .RUN       (out[1]),
      .TRIM_DONE (out[0])
  );

endmodule
