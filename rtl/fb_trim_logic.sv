`timescale 1ns / 1ps

// Successive-approximation trim of the ramp's binary MIM array. Each rising
// edge of TRIM_START while EN is high requests one search of 20 CKL cycles,
// served once soft-start has finished (SSDONE): 8 settling cycles, then one
// trial per bit from the MSB, each made of two plain ramps and one held ramp
// whose comparator result is taken at the falling edge. The result becomes
// the kept code, which EN never touches.

module fb_trim_logic (
    input  logic       CKL,
    input  logic       CMP,
    input  logic       EN,
    input  logic       TRIM_START,
    input  logic       RESET_N,
    input  logic       SSDONE,
    output logic [3:0] CODE,
    output logic       TRIM,
    output logic       HOLD,
    output logic       RUN,
    output logic       TRIM_DONE,
    output logic       PENDING
);

  localparam logic [3:0] ResetCode = 4'b1000;
  localparam logic [3:0] MsbTrial = 4'b1000;
  localparam logic [2:0] LastWaitCount = 3'd7;

  logic       search_clear_n;
  logic       trial_clear_n;
  logic       request;
  logic       acknowledge;
  logic       start;
  logic       waiting;
  logic       finish;
  logic [2:0] count;
  logic [3:0] trial;
  logic [3:0] trial_bit;
  logic [3:0] decided;
  logic [3:0] kept_offset;
  logic [3:0] kept;

  // Clears
  assign search_clear_n = EN & RESET_N;
  assign trial_clear_n = search_clear_n & TRIM;

  // The clears are released without a synchronizer. While the logic is idle
  // with no request pending, every flop clocked by CKL already has its cleared
  // value at D, so a release next to a CKL edge cannot change it. The request
  // flop sees only TRIM_START edges, and one that coincides with the release
  // may be taken or not, which are both correct. The trial register is
  // released by TRIM, half a cycle away from its own falling edge.

  // Search request
  // A flop clocked by TRIM_START stands in for a set-reset arm flag, which
  // read_slang cannot take. A request stays pending until a search starts, so
  // an edge that arrives during a search is served after it. CKL runs while a
  // request is pending, and a search starts at the first CKL edge that finds
  // SSDONE high, because the ramp's bias must have settled first.
  always_ff @(posedge TRIM_START or negedge search_clear_n) begin
    if (!search_clear_n) request <= 1'b0;
    else request <= ~acknowledge;
  end

  assign PENDING = request ^ acknowledge;
  assign start = PENDING & SSDONE & ~TRIM;

  // SSDONE is not synchronous to CKL, so only TRIM samples start. The
  // acknowledge follows the rise of TRIM, and a request can never be taken by
  // one flop and missed by the other.
  always_ff @(posedge TRIM or negedge search_clear_n) begin
    if (!search_clear_n) acknowledge <= 1'b0;
    else acknowledge <= request;
  end

  // Trial under test and its decision
  assign waiting = trial == 4'd0;
  assign trial_bit = trial & (~trial + 4'd1);
  assign decided = (trial & ~trial_bit) | (CMP ? trial_bit : 4'd0) | (trial_bit >> 1);
  assign finish = HOLD & count[0];

  // Sequencer
  // The trial register stays at 0000 while the ramp settles, and the MSB
  // trial is set at the last falling edge before the first trial. The count
  // runs 0 to 7 over the settling cycles and wraps to 0 as that trial begins. In a trial it runs 0 and 1 over the two plain ramps, and in
  // the held cycle it only marks the LSB trial, after which the search ends.
  always_ff @(posedge CKL or negedge search_clear_n) begin
    if (!search_clear_n) begin
      TRIM  <= 1'b0;
      HOLD  <= 1'b0;
      count <= 3'd0;
    end else if (!TRIM) begin
      TRIM  <= start;
      count <= 3'd0;
    end else if (HOLD) begin
      HOLD  <= 1'b0;
      TRIM  <= ~count[0];
      count <= 3'd0;
    end else if (!waiting && count == 3'd1) begin
      HOLD  <= 1'b1;
      count <= {2'b00, trial_bit[0]};
    end else begin
      count <= count + 3'd1;
    end
  end

  // Trial register, on the falling edge
  always_ff @(negedge CKL or negedge trial_clear_n) begin
    if (!trial_clear_n) trial <= 4'd0;
    else if (HOLD) trial <= decided;
    else if (waiting && count == LastWaitCount) trial <= MsbTrial;
  end

  // Kept code and done flag
  // The kept code is stored as its difference from the reset code, so every
  // flop clears to zero. That is also the state Verilator starts from in
  // d_cosim, so a deck that never pulls RESET_N low still begins at 1000.
  always_ff @(posedge CKL or negedge RESET_N) begin
    if (!RESET_N) begin
      kept_offset <= 4'd0;
      TRIM_DONE   <= 1'b0;
    end else if (finish) begin
      kept_offset <= trial ^ ResetCode;
      TRIM_DONE   <= 1'b1;
    end else if (TRIM) begin
      TRIM_DONE <= 1'b0;
    end
  end

  // Outputs
  assign kept = kept_offset ^ ResetCode;
  assign CODE = TRIM ? trial : kept;
  assign RUN  = EN & ~TRIM;

endmodule
