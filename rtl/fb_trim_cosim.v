`timescale 1ns / 1ps

// d_cosim wrapper of fb_trim_logic
// vlnggen reorders the ports of the top module, so it keeps exactly one input
// vector and one output vector. The instance lists both MSB first.

module fb_trim_cosim (
    input  logic [5:0] in,
    output logic [8:0] out
);

  fb_trim_logic core (
      .CKL       (in[5]),
      .CMP       (in[4]),
      .EN        (in[3]),
      .TRIM_START(in[2]),
      .RESET_N   (in[1]),
      .SSDONE    (in[0]),
      .CODE      (out[8:5]),
      .TRIM      (out[4]),
      .HOLD      (out[3]),
      .RUN       (out[2]),
      .TRIM_DONE (out[1]),
      .PENDING   (out[0])
  );

endmodule
