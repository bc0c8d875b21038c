Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases
through it by hand and with small averaged loop models (R1 to R11). The first
cut was then simulated block by block and as a whole circuit, and its faults
were read from the waveforms (R12 to R17). Two more readings of the plan, again
without simulation, added R18 to R26. R27 and R28 came later, from runs of the
whole-circuit benches. Each line gives the failing case, how bad it is, what
was done, and the bench, row or test that covers it. Where the covering run
does not pass yet, or the part is not built, signoff/pending says so under the
key named here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 0.3 uS of input transconductance, Rz of 3 Mohm and Cc of 10 pF, VC
       slews at 2 mV/us against the 13 mV/us that soft-start asks, and the loop
       settles in 240 to 400 us.
     - Breaks wakeup_time at every corner
     - The input pair runs at about 0.6 uS, Cc is 5 pF with Rz near 4 Mohm, and
       a slew boost adds current while the error is large. Soft-start takes
       about 40 us.
     - wake bench (wakeup_time); amplifier bench (slew); the loop model's phase
       margin is not built (pending: model)
   * - R2
     - A restart into a charged output with SS and VC at 0 V lets the low side
       conduct for most of the cycle and pulls a 0.6 V output towards 0 V.
     - Breaks wakeup_time after power-down under load
     - Both FETs stay off until VC has been preset to the output's own duty,
       and SS starts from FB (see R18).
     - wake bench at vout0 = 0.6 V (wakeup_time, wakeup_overshoot)
   * - R3
     - A SAR that keeps the largest code that still trips leaves the peak up to
       one step above the trip point.
     - Breaks ramp_trimmed
     - With 8 of 13 sources during the search the trip point sits about half a
       step below 1.0 V.
     - trim bench (ramp_trimmed)
   * - R4
     - At 40 nA the comparator cannot decide within 15 ns on a ramp of 1 V/us,
       so a decision sampled in a running ramp is 30 to 90 mV late.
     - Breaks ramp_trimmed
     - Each decision is made on a held ramp. HOLD steers the sources away and
       suppresses one reset pulse, and CMP is sampled at the falling clock edge
       of the held cycle.
     - trim bench; logic bench (logic_bench)
   * - R5
     - A comparator reset that acts on the output only fights a fully-on first
       stage, and CMP rises again as soon as RST ends.
     - Breaks function, dc_output and iq
     - RST resets both stages, each switch sized against its stage's current.
     - regulate bench (function_tt, iq); comparator bench (spurious_v)
   * - R6
     - 6 mV of systematic offset at the output leaves mean plus 3 sigma at
       15 mV against 12 mV.
     - Breaks output_offset
     - Systematic offset at most 2 mV at the output, and the input pair and the
       load mirror sized for matching.
     - offset bench, 40 samples (output_offset)
   * - R7
     - d_cosim draws no supply current, so the trim logic's leakage is missing
       from the power-down figure.
     - Hides part of the powerdown row
     - The powerdown bench uses the synthesized netlist in kit cells
       (ip/fb_trim_logic_cells.spice, written by make) with the kit's cell
       SPICE in place of d_cosim.
     - powerdown bench (powerdown)
   * - R8
     - IBIAS tied to VSS in power-down still sinks the bench's 20 nA, and the
       logic needed about 20 flip-flops.
     - Breaks the power-down budget
     - IBIAS is opened by a series switch, the bench source is clamped as a
       mirror output would be, and the logic has 16 flip-flops.
     - powerdown bench (powerdown)
   * - R9
     - EN falling during a search stops the logic clock, so a synchronous abort
       never runs and the search resumes with a trial code.
     - Breaks ramp_trimmed after an allowed sequence
     - CODE comes through a multiplexer (trial or kept code), and EN low clears
       the search asynchronously.
     - logic bench; trim bench (trim_kept_code)
   * - R10
     - A clock gate on the free-running clock and flip-flops left on it cost
       about 50 nA that d_cosim does not show.
     - Hides part of the iq row
     - fb_clock gives the logic a clock only while TRIM_START, TRIM or a
       pending request is high.
     - regulate bench (iq)
   * - R11
     - The run-time table left out the step bench's block benches and the
       faults, and aimed at 45 minutes.
     - Degrades margin
     - Whole-circuit benches start near their operating point and save only
       the nodes they measure. The CI run time is kept in the README.
     - CI run time in the README
   * - R12
     - Mirror gate nodes parked at VDDA start too slowly. fb_ea's PB node
       (about 330 um2) was still at 1.47 V 11 us after RUN rose, and the
       ramp's gate node needed about 100 us.
     - Breaks function, wakeup_time and every whole-circuit row
     - See the design notes of fb_ea, fb_ramp and fb_bias: a start-up pull
       that ends by itself, and less gate area where matching allows.
     - bias bench (bias_start); amplifier bench (startup_us,
       startup_late_us); ramp bench (startup_us); wake bench (bias_error_mv)
   * - R13
     - Wake and step figures were printed for an output that never regulated
       (settling measured against a final value of 1.77 V).
     - Hides a failed circuit behind met rows
     - The settling, undershoot and recovery figures come from a Python module
       that prints none unless the output ends within 0.882 to 0.918 V and has
       stopped moving.
     - tests/test_settling.py
   * - R14
     - Each ramp source was cut at its drain for a search and every held cycle,
       which kicked the shared gate node, so the peak drifted from cycle to
       cycle and the search decided on a different ramp than Run used.
     - Breaks ramp_trimmed
     - Each unit is steered between the ramp and a dump node, so the gate node
       never moves.
     - ramp bench (kick_mv, drift_mv); trim bench (trim_drift)
   * - R15
     - The offset budget left out the divider, and the amplifier came out at
       twice its planned sigma.
     - Breaks output_offset
     - The input pair and load mirror were enlarged, and the divider is in the
       offset bench.
     - offset bench, 40 samples (output_offset)
   * - R16
     - The comparator drew 202 nA against 120 nA, and fb_clock 182 nA against
       150 nA, leaving about 13 % of margin on iq.
     - Degrades the iq margin
     - Partly repaired. The comparator's matched NMOS devices are now 1 x 1 um
       units, and with a narrower output stage it draws 129.7 nA at tt
       (comparator bench at tt, signoff sim of the file as committed in 7bc83bb). fb_clock still draws
       179.5 nA. A comparator with a single-mirror first stage drew 119 nA,
       and a clock with clocked inverters 128 nA, but the first gave up the
       push-pull first stage and the second moved the ramp's peak by up to
       9 mV from cycle to cycle, so neither was kept (design notes). The
       README keeps a table of each block's current from its own bench.
     - regulate bench (iq); comparator and clock benches (idd_na); pending:
       comparator_current, clock_current
   * - R17
     - The comparator could not fire with VC below the ramp's start, because
       its first stage waited after RST for a ramp-side current.
     - Breaks wakeup_time, wakeup_overshoot and function
     - The first stage is released at the end of RST whatever the inputs.
     - comparator bench (delay_vc0_ns, delay_vc1_ns)
   * - R18
     - At 0 mA with the output still at 0.9 V, VC sits at 0 V when SS passes
       VREF, and SSDONE lets the low side conduct for nearly the whole cycle,
       pulling the output down by about 0.3 V.
     - Breaks the promise that a charged output is never pulled down
     - A preset window after RUN. Both FETs stay off while the PWM latch
       runs, and the amplifier regulates the latch's filtered duty against
       SS, which follows FB, so VC lands where the duty matches the output.
       Both FETs then start together in forced conduction. The dip is
       0.87 % at tt, 0.049 % at ss_cold and 0.024 % at ff_hot (CI run of
       7bc83bb), but the output overshoots by about 4 % at tt and ss_cold,
       because the current left in Rz after PARK moves VC (pending:
       wake_charged_overshoot).
     - wake bench at vout0 = 0.9 V, 0 mA (wake_charged_time,
       wake_charged_overshoot, wake_charged_dip)
   * - R19
     - If the first reset pulse turned the high side on before the ramp and
       comparator were biased, only CMP could end the pulse, and a charged
       output would rise to about 1.08 V.
     - Same as R18
     - A ready latch in fb_deadtime holds both FETs off until CMP has risen
       once after RUN, and the preset window follows.
     - wake bench at vout0 = 0.9 V, 0 mA (wake_charged_overshoot)
   * - R20
     - With the logic clock gated, a TRIM_START edge found by sampling with CKL
       is lost, or EN rising with TRIM_START high starts a search.
     - Loses searches or runs one at wake-up
     - A request flop clocked by TRIM_START itself and cleared by EN low.
     - logic bench; trim bench (trim_wake_search)
   * - R21
     - The 8 of 13 source ratio and the comparator offset are not trimmed out,
       which puts many parts above 1.04 V after trim.
     - Breaks ramp_trimmed under mismatch
     - The ramp units are 40 um2, and fb_bias's outputs now spread by about
       2 % sigma. The comparator's input offset is now about 11 mV sigma
       (unit NMOS devices, scratch trip run of 30 samples), still against the
       2 mV that the budget allows, and 3 of 20 trim_core samples at tt land
       outside the row (0.949 to 1.041 V).
     - trim_core bench under 20 mismatch samples at tt (trim_mismatch), and
       at every corner without mismatch (ramp_trimmed_core); pending:
       trim_mismatch
   * - R22
     - A linear 4-bit array cannot keep every step at 2.5 % over plus or minus
       20 %, and the held ramp's droop and the overrun before the reset were
       left out of the trim budget.
     - Breaks ramp_trimmed
     - Cu is C0 / 37.5, giving steps of 2.6 % to 1.9 % over about -18 % to
       +15 % of peak, built from series plates.
     - ramp bench (step_code0_pct, step_code15_pct, droop_mv); trim bench
   * - R23
     - A search requested soon after EN decides on a ramp whose gate node has
       not settled, so every bit is dropped.
     - Breaks ramp_trimmed after an allowed sequence
     - The ramp has its own start-up pull-down on EN, and the logic serves a
       request only once SSDONE is high.
     - trim bench (trim_served_settled); logic bench (early request case)
   * - R24
     - CKL's enable, latched while the clock is low, misses a short TRIM_START
       pulse inside the high phase, so the request waits for another pulse.
     - Loses a search
     - The logic exports its pending request, and fb_clock runs CKL while
       TRIM_START, TRIM or PENDING is high. RUN stays combinational.
     - logic bench (short pulse case); trim bench (its request is a 300 ns
       pulse in the high phase)
   * - R25
     - Under load a charged output droops until SS overtakes it (64 to 79 mV
       from 0.6 V at 10 mA).
     - Degrades the wake-up; the locked rows still hold
     - SS follows FB from power-down, so soft-start continues from the
       output's level. The FETs stay off through the preset window, though,
       and at 10 mA the output still falls by 6.7 % from 0.6 V (wake, tt).
       The dip is printed for every wake case.
     - wake bench (dip_pct at vout0 = 0.6 V)
   * - R26
     - At 0 mA from 0.9 V, VC cannot catch up within a 3 % dip, because 18 mV
       at FB gives the pair about 10 nA. The wake CPU was also undercounted.
     - Breaks the project's charged-output rows
     - VC is preset by the window of R18, so the loop starts at its
       operating point. The CI run time is in the README.
     - wake bench at vout0 = 0.9 V, 0 mA; pending rows of wake_charged_*
   * - R27
     - Supply currents averaged on a 5 ns grid missed spikes of a few
       nanoseconds, so iq read 0.745 against 0.857 uA (regulate, tt).
     - Hides part of the iq row
     - Trapezoidal means on the simulator's own points
     - test_settling (spike case)
   * - R28
     - With 0.5 pF on IBIAS, charged in power-down, POWER rises 3.9 us after
       EN and a start from 0.6 V overshoots 10 % (wake, tt).
     - Breaks wakeup_overshoot
     - IBIAS source of little capacitance required
     - no bench; the README's pin table states it
