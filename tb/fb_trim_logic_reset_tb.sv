`timescale 1ns / 1ps

// Reset test of fb_trim_logic: unknown output bits after reset and after a few clocks

module fb_trim_logic_reset_tb;

  localparam real PeriodNs = 1000.0;

  logic       CKL;
  logic       CMP;
  logic       EN;
  logic       TRIM_START;
  logic       RESET_N;
  logic       SSDONE;
  logic [3:0] CODE;
  logic       TRIM;
  logic       HOLD;
  logic       RUN;
  logic       TRIM_DONE;
  logic       PENDING;

  fb_trim_logic dut (
      .CKL       (CKL),
      .CMP       (CMP),
      .EN        (EN),
      .TRIM_START(TRIM_START),
      .RESET_N   (RESET_N),
      .SSDONE    (SSDONE),
      .CODE      (CODE),
      .TRIM      (TRIM),
      .HOLD      (HOLD),
      .RUN       (RUN),
      .TRIM_DONE (TRIM_DONE),
      .PENDING   (PENDING)
  );

  int unknowns = 0;

  task automatic count_unknowns(input string when);
    logic [8:0] outputs;
    int found;
    outputs = {CODE, TRIM, HOLD, RUN, TRIM_DONE, PENDING};
    found = 0;
    foreach (outputs[i]) if ($isunknown(outputs[i])) found++;
    if (found != 0) $display("%0d unknown output bits %s: %b", found, when, outputs);
    unknowns += found;
  endtask

  task automatic clocks(input int count);
    repeat (count) begin
      #(PeriodNs / 2.0) CKL = 1'b1;
      #(PeriodNs / 2.0) CKL = 1'b0;
    end
  endtask

  initial begin
    RESET_N = 1'b0;
    EN = 1'b1;
    TRIM_START = 1'b0;
    SSDONE = 1'b1;
    CMP = 1'b0;
    CKL = 1'b0;

    #(PeriodNs / 10.0);
    count_unknowns("in reset, before any clock");
    clocks(3);
    count_unknowns("in reset, after 3 clocks");

    RESET_N = 1'b1;
    clocks(3);
    count_unknowns("after release and 3 clocks");

    TRIM_START = 1'b1;
    clocks(12);
    count_unknowns("during a search");
    CMP = 1'b1;
    clocks(12);
    TRIM_START = 1'b0;
    count_unknowns("after a search");

    EN = 1'b0;
    #(PeriodNs / 10.0);
    count_unknowns("with EN low");
    EN = 1'b1;
    clocks(3);
    count_unknowns("after wake-up and 3 clocks");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
