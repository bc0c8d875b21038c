# Design notes

Each design failure met so far, with its cause and the fix. Figures name the bench and corner that showed them.

## Whole circuit

**The first cut did not regulate.** The regulate bench at tt ended at 1.26 V. fb_ea's PB node carried about 330 um2 of gate and was still at 1.47 V 11 us after RUN rose, so the amplifier had no bias. The wake bench from 0.6 V ended at 1.77 V, because the comparator could not fire with VC near 0 V, and both benches still printed settling figures measured against that wrong final value. Fixed block by block below, and the settling figures now come from benches/settling.py, which prints none for an output outside 0.882 to 0.918 V or still moving.

**The slew boost had a second DC state.** The boost sinks current from Y, the node between Rz and Cc, to charge Cc without a step across Rz. At DC that current can only come from X through Rz, which holds X low and the boost on until FB is 10 to 20 mV above REF. The offset bench's sweep up from FB below REF stayed in that state in 7 of 40 samples (17.7 mV at 3 sigma), and in the whole circuit the output settled about 15 mV high (regulate, tt). The boost is now cut by SSDONE, so it helps only during soft-start, and in Run the amplifier is linear (offset bench, tt: 8.6 mV at 3 sigma).

**Trapezoidal integration moves the ramp.** With ngspice's default trapezoidal rule and reltol of 1e-3, the ramp sat 82 mV below VSS after each reset at tt, because the sharp RST edge rings through the comparator's input pair, and the ramp bench read a peak of 0.913 V. Gear's method gives 0.991 V at reltol 1e-3, 1.0005 V at 3e-4 and 1.0000 V at 1e-4 (ramp bench, tt, scratch runs). signoff/frostbuck.toml sets Gear at 3e-4 for every simulation. With a d_cosim instance in the circuit ngspice also cuts trtol from 7 to 1, which makes the whole-circuit benches about 1.7 times as slow (see below).

**Holding the low side off until SSDONE failed every kind of wake.** In the first plan the low side waited for SSDONE, so soft-start ran in discontinuous conduction and forced conduction began with VC wherever the light-load loop had left it. From 0 V at 10 mA the output overshot by 16.7 % (wake, tt), because in discontinuous conduction the plant acts as an integrator and the loop overshoots when the soft-start ramp stops. From 0.9 V at 0 mA, minimum pulses lifted the output to 0.925 V and the release of the low side then pulled it down to 0.19 V (R18). From 0.9 V at 10 mA, the regulate bench's own start, the output fell to 0.34 V.

The start-up now runs in three phases, timed from RUN by two unit currents into MIM capacitors in fb_softstart. Through power-down and the first 5 us after RUN (PARK), VC is parked at the divider's middle node, a third of VOS, which is close to where forced conduction holds the output, and the amplifier's first stage is parked where it balances the second stage. Then, once the comparator has fired (READY), both power FETs stay off until about 20 us while the PWM latch runs (PRESET), and the amplifier's FB input is taken from the latch's duty, scaled by 2/3 and filtered by two poles near 80 kHz, so that it sets VC where the duty equals VOS over VDDA (fb_preset). SS follows FB through all of this. When the FETs start (POWER), both run in forced conduction from the first cycle and soft-start continues from the output's own level. From 0.9 V at 0 mA the output then settles in 55 us with 2.8 % overshoot and a dip of 0.15 % (wake, tt).

**The duty loop wound up on its own filter.** In the first version the filter started from 0 V, so for the first microseconds the amplifier saw a large false error and drove VC up, and at 0.6 V and 10 mA the window ended with VC still 0.1 V too high (wake, tt, scratch run). Both filter nodes now wait at FB while PARK is high.

**The slew boost overshot the duty loop.** With the boost on in the window it latched, VC ran past its target, and at 0.9 V and 10 mA the output rose to 1.3 V when the FETs started (regulate, tt, scratch run). The boost is cut in the window, and SSDONE, which enables the boost and the trim logic, waits for POWER, because SS sits at FB before it and would otherwise pass the detector's threshold at once.

**Releasing VC threw it off by 0.1 to 0.2 V.** While VC is held from outside, the amplifier's Miller loop is open and X drifts, so VC jumped by the difference between X and its balance point when it was let go. A step of SS from 0 V to FB at the same moment pulled X down by 0.3 V through the input device's channel charge. SS now follows FB from power-down on, and X is held at the gate voltage of a copy of the second-stage device that carries 60 nA: the 30 nA load and about as much again that the comparator's reset pumps into VC through TARGET in every cycle (XMcs carried 50 to 86 nA against 34 nA of load in Run, scratch run at tt). A copy at a sixth of the width sat 140 mV lower, because narrow devices fall into another model bin.

**After a search the comparator fires at once.** In the regulate bench, as after a trim search, EN has stayed high, so READY came 0.3 us after RUN, before the amplifier had its bias, and the first version of the preset window started with the amplifier far from balance. The parking phase is now timed from RUN, not from READY.

**Soft-start ran ahead of the loop.** Even in forced conduction, SS rose at 15 mV/us while VC could rise at only 4 mV/us on the 20 nA second-stage load, and the output overshot by 9 % when SS passed VREF (wake from 0.6 V, tt, scratch run). The second stage now carries 30 nA, and until SSDONE a clamp steers the soft-start current away from SS once SS leads FB by about 45 mV, so the loop never lags far behind.

**Open: the empty start is slow.** From 0 V at 10 mA, the minimum on-time of the comparator and the reset pulse (about 15 % duty) lifts the output to about 0.35 V as soon as the FETs start, ahead of SS, and the loop then waits for SS to catch up. After that, soft-start is held to what VC can follow, since the clamp lets SS lead FB by only so much (wake, tt). A wider clamp was tried in scratch runs at tt with trtol at 1. At 16:1 (about 100 mV) the empty start overshot by 6.1 % and had not settled by 160 us, and at 8:1 (about 75 mV) it came within 2 % at 121 us but was still moving at 160 us, while the starts from 0.6 and 0.9 V hardly changed. The clamp stays at 4:1 until the loop model shows how to shape the whole start.

**A loose time step made the output wander.** For a while xtrtol held trtol at 7 in the whole-circuit benches to save run time, which looked harmless over the first 20 us of the regulate bench. Over a whole wake run, though, the output wandered by 2 to 4 mV with a period near 30 us, and the 0.2 % rule refused most settling figures (wake from 0 and 0.6 V at tt, regulate at 10 mA at ss_cold and ff_hot, step at ss_cold). The same deck from 0.6 V at tt settles to 0.9008 V with trtol at 1 (settle_us 81.5) and still wanders with trtol at 3. The benches now run at trtol 1, which ngspice itself chooses when a d_cosim instance is present, and the wake bench sizes each run to its start (150 us from 0.9 V, 160 us from 0.6 V, 200 us from 0 V) to win back part of the 1.7 times longer run (wake from 0.6 V at tt over 130 us: 532 s at trtol 1, 443 s at trtol 2, 321 s at trtol 7, scratch runs with six at once).

**The loop rings because its phase margin is low.** The wander above has the period of a ring, and the ring is the loop's. An averaged loop at tt (fb_ea and fb_divider as transistors, the modulator as VIN over a 1.0 V ramp, the coil with its 2.09 ohm, the 4.7 uF capacitor and 90 ohm of load, a small-signal injection at FB, scratch AC run) crosses over at 25 kHz with 39 degrees of phase margin, before the modulator's delay, against the 50 to 70 degrees of the plan. The amplifier's mid-band gain, gm1 times Rz, is about twice the plan's, so the crossover sits above the filter's 23 kHz resonance with little lead left. In the same run, 7/8 of Rz with 7.5 pF of Cc gives 57 degrees at 21 kHz at tt, and 62 to 76 degrees at the ss_cold and ff_hot supplies and ramp peaks (1.62 V with 0.85 V, 1.98 V with 1.16 V). In the whole circuit (scratch runs at tt, trtol 7) that compensation rings less after a start from 0.6 V (80 us, 0.4 % overshoot, settled) and from 0 V (141 us, 0.6 %), but the charged start from 0.9 V at 0 mA overshoots by 4.9 % and the regulate bench's start by 7.9 %, against 2.2 % and 5 % now. Other mixes of Rz and Cc did the same (2.8 to 5.2 % from 0.9 V at 0 mA), and so did a second tail unit switched in during the preset window. Two mechanisms were found, neither cured yet. The preset loop settles more slowly with a larger Cc, so FB's handover from the filtered duty to the divider steps the amplifier's input by up to 36 mV, and Rz passes that step to VC at once. And while SS sits near VREF, the soft-start device shares the reference side of the pair, so the amplifier's balance point moves by up to nUT ln 2 as SS rises past VREF. Cutting the soft-start device out of the pair at SSDONE made that step sudden and the charged overshoot rose to 4.0 %, and pulling SS to VDDA at SSDONE kicked the first stage through the device's gate and gave 6.4 %. Driving the reference device's gate from SS or VREF through switches, in place of the parallel soft-start device, moved the amplifier's balance point instead, so the preset window ended with the filtered duty 75 mV above VREF and the charged start overshot by 8.6 %. The compensation stays as it is until the loop model and the start-up are reworked together, and signoff/pending says so (loop_stability).

**Halving the amplifier's tail current worsened the charged starts.** A 25 nA tail, tried for phase margin and current, raised the overshoot at 0 mA from 0.9 V to 7 % and at 10 mA from 0.9 V to 10 % (scratch runs at tt), against 2.2 % and 4.9 % with 50 nA. The cause was not traced, and the tail stays at 50 nA.

## fb_ea

**PB's gate area was mostly the boost's limit mirrors.** Twelve 2 x 8 um limit devices sit in triode at zero drain voltage and carry about 5 fF/um2, about 0.9 pF of PB's 1.45 pF, which gave a time constant of 4.3 us that no kick alone could cure. Every PMOS mirror is now built from one 1 x 4 um unit at 5 nA and the limits are single short devices, so PB carries about 80 um2. A kick on RUN rising brings PB down, and a one-unit timer into 9 fF ends it. The tail settles 3.6 us after RUN at tt, 3.8 us at ss_cold and 3.2 us at ff_hot (amplifier bench).

**The first kick left a gate floating in power-down.** An inverter powered from RUN left the kick's gate at 0.59 V while RUN was low, and power-down current rose to 58 nA. The kick is now a static NOR of the timer node and RUNB.

**A lower second-stage current moved the zero.** Cutting the load from 30 to 20 nA for the current budget moved the zero from 13 to 18.5 kHz, because Rz also cancels 1/gm of the common-source device. Rz went from 4.1 to 4.8 Mohm, which put the zero back at 13.1 kHz (amplifier, tt).

**The bleed lost to the sensor's leakage at ff_hot.** With the bleed at l = 4 um, 5.4 nA of bleed met 5.5 nA of sensor leakage at ff_hot, the boost turned half on and FB moved by 15 mV. The bleed is now l = 2 um.

## fb_comparator

**The first stage waited for a ramp-side current.** After RST the first stage stayed held until a copy of the ramp-side current had discharged a node, and that current is only a keep-alive while the ramp is above VC. With VC at 0 V it never fired. The loads are now shorted together during RST, so each cycle starts balanced whatever the inputs, and the bench fires with VC at 0 V (delay_vc0_ns) and at 1.0 V (delay_vc1_ns).

**A large pair on a tail-tied well starved.** The pair was grown to 60 um2 for matching, and with its well on the tail the 40 nA tail could not follow the ramp. The wells are now on VDDA.

**Current-sink loads collapsed the target side.** Sink loads, tried against mirror offset, let the target-side node fall to 0 V while the ramp is below VC, and it then recovered over microseconds at 10 mV of overdrive, which breaks the held decision of a search. Dropped, as were lead capacitors driven from the ramp, which fired early on the search's plain ramps.

**Output reset fights and a deadlock.** The output reset fought the second-stage pull-down at every reset. The pull-down is now opened by RST and the output reset waits until x is high. That first deadlocked against the decision latch, which the inverted RST now opens.

**Leakage of a short low-threshold device.** The lvt second-stage device at l = 0.5 um leaked 35 nA at ff_hot, which fired the held-low case and added 35 nA in power-down. It is now l = 1 um (2.8 nA).

**Narrow devices match worse than their area.** The kit scales nfet_01v8 mismatch up by 1.85 at w = 0.42 um and l = 1 um, so the input offset comes out at 19.5 mV sigma (40 samples of a scratch DC trip run at tt), dominated by the 10.5 mV of each load diode, against the 2 mV that the trim budget wants. Not repaired (see signoff/pending, trim_mismatch).

## fb_ramp

**The plain diode is far too slow.** With 14 devices of 40 um2 the gate node has a time constant of 5.5 us at tt and the diode alone took 71 us to settle. No timed pull-down lands within 2 to 3 mV, so the start-up is a closed loop: a unity-gain buffer drives the gate from IB during a window after EN, first with the diode on IB alone, then with the diode's gate on the shared node.

**Buffer loops rang.** A source follower and then an OTA driving the gate node inside the diode loop rang or limit-cycled, because the node has a 2 pF pole and the 40 um2 reference diode's drain is pulled hard whenever the gate moves fast. The buffer now stays outside the loop in the first phase, and the loop closes only in the second phase from a small error, with 0.1 pF of damping on IB.

**Buffer offset and its turn-off landed on the gate.** The buffer's offset and the fall of its tail coupled onto the gate node at the join. The second phase is offset-free, and the buffer is cut from both nodes before its tail turns off. About -1.5 mV remains at the join and decays with the diode's time constant (settle_drift_mv, ramp bench).

**The timer kicked the gate late.** The timer's PMOS entered triode as its capacitor finished charging and moved the gate by about 1.7 mV, 8 us after EN at ss_cold. The timer now completes at once when it trips, and its gate is cut from the shared node first.

**Unit drains swung negative at start-up.** While the gate is pulled down, the forming channels draw charge from the drains, which reached -4 V without a cascode and -1.6 V at ff_hot with one. A clamp on each drain node now stops them near -0.45 V.

**The peak bent near 1 V.** Without a cascode, the steering node changed from held to tracking the ramp near 1 V. The cascode, whose gate is on the shared node, holds the unit drains still, so the dump goes straight to VSS.

**Floating middle plates drifted.** The middle nodes of the series plates sat below VSS, their junctions clamped the start of each ramp, and the peak drifted by about 1.6 mV per cycle. They are now reset on every RST.

**Shared plate nodes made bit 0 weak.** With one set of nodes per bit, the 1 fF wire load of each node made bit 0 about 10 % weak. Every unit now has its own nodes and switches, at the cost of about 12 fC per cycle on RST.

## Trim under mismatch

**The comparator's offset moves the trimmed peak out of range.** The trim_core bench runs the search on fb_pwm_core with fb_bias, fb_clock and the logic, in about a minute a sample against ten for the whole circuit, and agrees with the trim bench at tt to 0.4 mV (0.9977 V against 0.9980 V, both at code 1000). Over 20 mismatch samples at tt, 3 ended outside 0.96 to 1.04 V (0.957 to 1.101 V, signoff sim of trim_core). In the sample at 1.101 V the comparator had not fired by the sample point with the held ramp 46 mV above VREF, so the search kept code 1000 and dropped every later bit. In the sample at 0.957 V it tripped 14 to 26 mV below VREF. In that sample the 8 of 13 ratio of the held ramp was only 0.16 % off (scratch run). The comparator's matching is the repair (see fb_comparator).

**The bias mirrors spread the untrimmed peak twice as far as planned.** The untrimmed peak spread over those samples with a sigma of 6 % (0.923 to 1.109 V). It follows fb_bias's IB_RAMP output, which has a sigma of 7.5 % over 10 samples of a scratch DC run of fb_bias alone, with 1 x 4 um output mirrors, and the peak's residual spread after that is 1.65 %. The trim array's range assumes about 3 %, so a 3-sigma bias sample at a capacitance corner can run past its ends. Not repaired yet.
