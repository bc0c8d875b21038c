`timescale 1ns / 1ps

// Self-checking testbench of fb_trim_logic around a model of the ramp and comparator

module fb_trim_logic_tb;

  // Model constants
  localparam real PeriodNs = 1000.0;
  localparam real ResetDelayNs = 5.0;
  localparam real ResetWidthNs = 20.0;
  localparam real StepNs = 1.0;
  localparam real TripV = 0.6;
  localparam real FullPeakV = 1.0;
  localparam real UnitCapF = 9.2e-15;
  localparam real FixedCapF = 196.4e-15;
  localparam real NominalCapF = FixedCapF + 8.0 * UnitCapF;
  localparam int SearchCycles = 20;
  localparam int Trials = 4;
  localparam int SearchLimit = 200;

  logic       clk = 1'b0;
  logic       gated = 1'b0;
  logic       gate_enable = 1'b0;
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

  // System clock and logic clock
  // The gated CKL follows the clock block: the enable is latched while the
  // clock is low, so CKL only ever gives whole pulses.
  always #(PeriodNs / 2.0) clk = ~clk;

  always @(clk or EN or TRIM_START or TRIM or PENDING) begin
    if (!clk) gate_enable = EN & (TRIM_START | TRIM | PENDING);
  end

  assign CKL = gated ? (clk & gate_enable) : clk;

  // Soft-start
  // SS is discharged while RUN is low and SSDONE rises a number of clock
  // cycles after RUN, as the soft-start capacitor charges.
  int soft_start_cycles = 12;
  int run_cycles = 0;

  always @(posedge clk or negedge RUN) begin
    if (!RUN) run_cycles = 0;
    else if (run_cycles < soft_start_cycles) run_cycles++;
  end

  assign SSDONE = RUN && run_cycles >= soft_start_cycles;

  // Ramp reset pulse, suppressed while HOLD is high
  logic ramp_reset = 1'b0;

  always @(posedge clk) begin
    #(ResetDelayNs);
    if (!HOLD) begin
      ramp_reset = 1'b1;
      #(ResetWidthNs);
      ramp_reset = 1'b0;
    end
  end

  // Ramp and comparator
  // The ramp rises from the end of the reset pulse to the next clock edge, so
  // its slope is set by the peak over that interval. The comparator has a
  // delay of 60 ns, which a decision on a moving ramp would show.
  real spread = 1.0;
  real ramp = 0.0;
  logic above_trip;

  function automatic real run_peak(input real part_spread, input int code);
    return part_spread * FullPeakV * NominalCapF / (FixedCapF + code * UnitCapF);
  endfunction

  function automatic real slope(input real part_spread, input int code, input logic trim);
    return run_peak(part_spread, code) * (trim ? 8.0 / 13.0 : 1.0) /
        (PeriodNs - ResetDelayNs - ResetWidthNs);
  endfunction

  initial begin
    #(StepNs / 4.0);
    forever begin
      #(StepNs);
      if (ramp_reset) ramp = 0.0;
      else if (!HOLD) ramp = ramp + slope(spread, CODE, TRIM) * StepNs;
    end
  end

  assign above_trip = ramp > TripV;
  assign #60 CMP = above_trip;

  // Expected result: the largest code whose held peak is still above the trip
  function automatic logic [3:0] expected_code(input real part_spread);
    logic [3:0] best = 4'd0;
    for (int code = 0; code < 16; code++) begin
      if (run_peak(part_spread, code) * 8.0 / 13.0 > TripV) best = code[3:0];
    end
    return best;
  endfunction

  // Monitors
  int failures = 0;
  int checks = 0;
  int trim_edges = 0;
  int hold_pulses = 0;
  int trial_errors = 0;
  int hold_width_errors = 0;
  int ckl_edges = 0;
  int searches_started = 0;
  int unsettled_starts = 0;
  realtime hold_rise_time;
  logic [3:0] target = 4'd0;

  always @(posedge CKL) begin
    ckl_edges++;
    if (TRIM) trim_edges++;
  end

  always @(posedge TRIM) begin
    searches_started++;
    if (!SSDONE) unsettled_starts++;
  end

  // At each HOLD rise the bits below the trial bit are clear, and those above
  // it already hold the expected result.
  always @(posedge HOLD) begin
    logic [3:0] trial_mask;
    logic [3:0] upper_mask;
    trial_mask = 4'b1000 >> (hold_pulses % Trials);
    upper_mask = ~(trial_mask | (trial_mask - 4'd1));
    if ((CODE & ~upper_mask) != trial_mask || (CODE & upper_mask) != (target & upper_mask))
      trial_errors++;
    hold_pulses++;
    hold_rise_time = $realtime;
  end

  always @(negedge HOLD) begin
    if (EN && RESET_N && $realtime - hold_rise_time != PeriodNs) hold_width_errors++;
  end

  // Checks
  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0.0f ns: %s (CODE=%b TRIM=%b HOLD=%b RUN=%b TRIM_DONE=%b)", $realtime,
               what, CODE, TRIM, HOLD, RUN, TRIM_DONE);
    end
  endtask

  // Stimulus is changed 250 ns after a rising clock edge, away from every CKL edge
  task automatic cycles(input int count);
    if (count > 0) begin
      repeat (count) @(posedge clk);
      #(PeriodNs / 4.0);
    end
  endtask

  task automatic clear_monitors(input logic [3:0] expected);
    trim_edges = 0;
    hold_pulses = 0;
    trial_errors = 0;
    hold_width_errors = 0;
    searches_started = 0;
    unsettled_starts = 0;
    target = expected;
  endtask

  task automatic check_search(input string name, input logic [3:0] expected);
    check(CODE == expected, $sformatf("%s: code %b, expected %b", name, CODE, expected));
    check(!TRIM && !HOLD && RUN && TRIM_DONE, {name, ": idle and done after the search"});
    check(trim_edges == SearchCycles, $sformatf("%s: TRIM high for %0d cycles", name,
                                                trim_edges));
    check(hold_pulses == Trials, $sformatf("%s: %0d HOLD pulses", name, hold_pulses));
    check(trial_errors == 0, {name, ": trial register sequence"});
    check(hold_width_errors == 0, {name, ": HOLD lasts exactly one cycle"});
    check(unsettled_starts == 0, {name, ": started only with SSDONE high"});
  endtask

  // Waits until a search has started and ended
  task automatic finish_search(input string name);
    int waited = 0;
    while (!(searches_started > 0 && !TRIM) && waited < SearchLimit) begin
      cycles(1);
      waited++;
    end
    check(waited < SearchLimit, {name, ": search started and ended"});
    cycles(1);
  endtask

  // Waits until soft-start has finished
  task automatic settle;
    int waited = 0;
    while (!SSDONE && waited < SearchLimit) begin
      cycles(1);
      waited++;
    end
  endtask

  // One full search with TRIM_START high for high_cycles cycles
  task automatic search(input string name, input real part_spread, input int high_cycles);
    logic [3:0] expected;
    spread = part_spread;
    expected = expected_code(part_spread);
    clear_monitors(expected);
    TRIM_START = 1'b1;
    cycles(high_cycles);
    TRIM_START = 1'b0;
    finish_search(name);
    check_search(name, expected);
  endtask

  // No search may start over a number of cycles
  task automatic check_no_search(input string name, input int count, input logic [3:0] code);
    searches_started = 0;
    cycles(count);
    check(searches_started == 0 && !TRIM, {name, ": no search"});
    check(CODE == code, $sformatf("%s: code %b kept", name, CODE));
  endtask

  logic [3:0] kept_code;
  logic gated_cases[2] = '{1'b0, 1'b1};

  initial begin
    // Reset
    RESET_N = 1'b0;
    EN = 1'b0;
    TRIM_START = 1'b0;
    #(PeriodNs / 10.0);
    check(CODE == 4'b1000 && !TRIM && !HOLD && !RUN && !TRIM_DONE, "reset state");

    // Wake-up without a clock edge
    gated = 1'b1;
    cycles(1);
    RESET_N = 1'b1;
    cycles(1);
    ckl_edges = 0;
    EN = 1'b1;
    #1;
    check(RUN && !TRIM, "RUN follows EN at wake-up");
    check_no_search("wake-up", 5, 4'b1000);
    check(ckl_edges == 0, "no CKL edge at wake-up");

    // Full searches, free-running CKL
    gated = 1'b0;
    search("free 0.85", 0.85, 4);
    search("free 1.00", 1.00, 25);
    search("free 1.30", 1.30, 1);
    search("free 0.68", 0.68, 30);
    search("free 1.12", 1.12, 3);
    search("free 0.93", 0.93, 22);

    // Full searches, gated CKL
    gated = 1'b1;
    search("gated 1.05", 1.05, 2);
    search("gated 0.72", 0.72, 25);
    search("gated 1.20", 1.20, 8);
    search("gated 0.78", 0.78, 21);
    search("gated 1.15", 1.15, 30);
    search("gated 0.88", 0.88, 5);
    search("gated 1.08", 1.08, 40);

    // TRIM_START held for 40 cycles, then low and high again
    search("held 40 cycles", 0.85, 40);
    check(gate_enable == 1'b0, "CKL stopped after TRIM_START falls");
    search("second edge", 1.15, 40);

    // Aborted search keeps the previous code, with either clock
    foreach (gated_cases[i]) begin
      gated = gated_cases[i];
      settle();
      kept_code = CODE;
      spread = 0.72;
      TRIM_START = 1'b1;
      cycles(13);
      TRIM_START = 1'b0;
      cycles(1);
      check(TRIM && CODE != kept_code, "abort: search under way with a trial code");
      EN = 1'b0;
      #1;
      check(!TRIM && !HOLD && !RUN, "abort: search cleared at once by EN low");
      check(CODE == kept_code, "abort: kept code at once");
      check_no_search("abort, EN low", 5, kept_code);
      EN = 1'b1;
      #1;
      check(RUN && !TRIM_DONE, "abort: RUN at wake-up, no TRIM_DONE");
      check_no_search("abort, wake-up", 25, kept_code);
    end

    // EN rising while TRIM_START is still high starts no search
    gated = 1'b1;
    settle();
    kept_code = CODE;
    spread = 1.30;
    TRIM_START = 1'b1;
    cycles(5);
    EN = 1'b0;
    cycles(3);
    EN = 1'b1;
    #1;
    check(RUN, "EN rising with TRIM_START high: RUN");
    check_no_search("EN rising with TRIM_START high", 30, kept_code);
    TRIM_START = 1'b0;
    cycles(2);
    search("edge after EN rising", 1.30, 25);

    // TRIM_START while EN is low is ignored, with either clock
    foreach (gated_cases[i]) begin
      gated = gated_cases[i];
      kept_code = CODE;
      spread = 0.85;
      EN = 1'b0;
      cycles(2);
      TRIM_START = 1'b1;
      check_no_search("TRIM_START while EN low", 5, kept_code);
      TRIM_START = 1'b0;
      check_no_search("TRIM_START while EN low, after", 3, kept_code);
      check(TRIM_DONE, "TRIM_DONE kept through power-down");
      EN = 1'b1;
      check_no_search("wake-up after TRIM_START pulse", 25, kept_code);
    end

    // An edge that arrives during a search is served when it ends
    gated = 1'b1;
    settle();
    spread = 1.20;
    clear_monitors(expected_code(1.20));
    TRIM_START = 1'b1;
    cycles(5);
    TRIM_START = 1'b0;
    cycles(5);
    TRIM_START = 1'b1;
    #1;
    check(TRIM && PENDING, "edge during a search: request pending");
    cycles(SearchCycles + soft_start_cycles + 4);
    check(searches_started == 2 && TRIM, "edge during a search: second search follows");
    cycles(SearchCycles);
    TRIM_START = 1'b0;
    cycles(2);
    check(CODE == expected_code(1.20) && TRIM_DONE && !TRIM,
          "edge during a search: result of the second search");
    check(trim_edges == 2 * SearchCycles && hold_pulses == 2 * Trials && trial_errors == 0,
          "edge during a search: two whole searches");

    // A request soon after wake-up waits for SSDONE, with CKL running meanwhile
    gated = 1'b1;
    soft_start_cycles = 40;
    EN = 1'b0;
    cycles(2);
    EN = 1'b1;
    spread = 0.78;
    clear_monitors(expected_code(0.78));
    cycles(1);
    TRIM_START = 1'b1;
    cycles(1);
    TRIM_START = 1'b0;
    ckl_edges = 0;
    cycles(5);
    check(PENDING && !TRIM && !SSDONE, "early request: pending before SSDONE");
    check(ckl_edges == 5, $sformatf("early request: CKL runs while pending (%0d edges)",
                                    ckl_edges));
    finish_search("early request");
    check_search("early request", expected_code(0.78));
    check(!PENDING && gate_enable == 1'b0, "early request: CKL stopped after the search");
    soft_start_cycles = 12;

    // A TRIM_START pulse of 300 ns inside the high phase of the clock is served
    gated = 1'b1;
    settle();
    spread = 1.12;
    clear_monitors(expected_code(1.12));
    @(posedge clk);
    #(100.0);
    TRIM_START = 1'b1;
    #(300.0);
    TRIM_START = 1'b0;
    check(PENDING && gate_enable == 1'b0, "short pulse: pending, CKL not yet enabled");
    finish_search("short pulse");
    check_search("short pulse", expected_code(1.12));

    // RESET_N when idle and during a search
    check(CODE != 4'b1000, "code before reset differs from 1000");
    RESET_N = 1'b0;
    #1;
    check(CODE == 4'b1000 && !TRIM_DONE && !TRIM && RUN, "reset when idle");
    cycles(2);
    RESET_N = 1'b1;
    search("after reset", 1.05, 25);
    settle();
    TRIM_START = 1'b1;
    cycles(12);
    RESET_N = 1'b0;
    #1;
    check(CODE == 4'b1000 && !TRIM_DONE && !TRIM && !HOLD, "reset during a search");
    cycles(2);
    TRIM_START = 1'b0;
    RESET_N = 1'b1;
    check_no_search("after reset during a search", 5, 4'b1000);
    search("last", 0.93, 25);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog
  initial begin
    #(3000.0 * PeriodNs);
    $display("FAIL: watchdog");
    $fatal(1);
  end

endmodule
