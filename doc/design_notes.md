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

Two more attempts at the empty start were made in scratch trees at tt with trtol at 1. These trees also carried a comparator that was being redesigned at the time (see fb_comparator), so their figures are indications only. Earlier start-up timers, with the first timer on a whole unit and a 0.25 pF second plate, brought POWER 4.7 us earlier (23.1 us after EN) and the empty start within 2 % at 129.5 us, but the charged start from 0.9 V at 0 mA then overshot by 3.85 % against 2.86 % with the timers as they are, so they were not kept. A feedforward into Cc (below) brought the empty start to 109 to 114 us and overshot. The empty start at 10 mA stays unmet at tt (wakeup_time in signoff/pending).

**Feedforward into Cc sped up the empty start but overshot.** VC must rise at about 12 mV/us while the output follows soft-start, and the pair gives only about 27 nA, 5.5 mV/us on Cc, at the 45 mV that the soft-start clamp allows. A copy of the clamp's steering pair, fed from PB and switched on from POWER to SSDONE, charged Cc as the slew boost does, in proportion to the soft-start current, and a device on REF took its current away below REF. With 60 nA and the REF device winning about 50 mV below REF, the empty start came within 2 % at 114 us but overshot by 8.2 %, and the start from 0.6 V by 6.4 %. With 40 nA and the REF device winning about 120 mV below REF, the empty start took 109 us with 2.5 % overshoot and the start from 0.6 V 80 us with 2.9 %. In both, FB ran ahead of SS by up to 25 mV, because the steering pair gives the most current when SS lags FB, which is where the feedforward should give the least. The charge put into Cc during the ramp also carries the coil's resistive drop at about 100 mA of charging current, which the amplifier must take back once SS stops. SS itself rose at only 8 to 10 mV/us, not 15, because the amplifier's soft-start device adds about 0.3 pF to the 0.66 pF plate. The feedforward is not in the design.

**A loose time step made the output wander.** For a while xtrtol held trtol at 7 in the whole-circuit benches to save run time, which looked harmless over the first 20 us of the regulate bench. Over a whole wake run, though, the output wandered by 2 to 4 mV with a period near 30 us, and the 0.2 % rule refused most settling figures (wake from 0 and 0.6 V at tt, regulate at 10 mA at ss_cold and ff_hot, step at ss_cold). The same deck from 0.6 V at tt settles to 0.9008 V with trtol at 1 (settle_us 81.5) and still wanders with trtol at 3. The benches now run at trtol 1, which ngspice itself chooses when a d_cosim instance is present, and the wake bench sizes each run to its start (150 us from 0.9 V, 160 us from 0.6 V, 200 us from 0 V) to win back part of the 1.7 times longer run (wake from 0.6 V at tt over 130 us: 532 s at trtol 1, 443 s at trtol 2, 321 s at trtol 7, scratch runs with six at once).

**The loop rings because its phase margin is low.** The wander above has the period of a ring, and the ring is the loop's. An averaged loop at tt (fb_ea and fb_divider as transistors, the modulator as VIN over a 1.0 V ramp, the coil with its 2.09 ohm, the 4.7 uF capacitor and 90 ohm of load, a small-signal injection at FB, scratch AC run) crosses over at 25 kHz with 39 degrees of phase margin, before the modulator's delay, against the 50 to 70 degrees of the plan. The amplifier's mid-band gain, gm1 times Rz, is about twice the plan's, so the crossover sits above the filter's 23 kHz resonance with little lead left. In the same run, 7/8 of Rz with 7.5 pF of Cc gives 57 degrees at 21 kHz at tt, and 62 to 76 degrees at the ss_cold and ff_hot supplies and ramp peaks (1.62 V with 0.85 V, 1.98 V with 1.16 V). In the whole circuit (scratch runs at tt, trtol 7) that compensation rings less after a start from 0.6 V (80 us, 0.4 % overshoot, settled) and from 0 V (141 us, 0.6 %), but the charged start from 0.9 V at 0 mA overshoots by 4.9 % and the regulate bench's start by 7.9 %, against 2.2 % and 5 % now. Other mixes of Rz and Cc did the same (2.8 to 5.2 % from 0.9 V at 0 mA), and so did a second tail unit switched in during the preset window. Two mechanisms were found, neither cured yet. The preset loop settles more slowly with a larger Cc, so FB's handover from the filtered duty to the divider steps the amplifier's input by up to 36 mV, and Rz passes that step to VC at once. And while SS sits near VREF, the soft-start device shares the reference side of the pair, so the amplifier's balance point moves by up to nUT ln 2 as SS rises past VREF. Cutting the soft-start device out of the pair at SSDONE made that step sudden and the charged overshoot rose to 4.0 %, and pulling SS to VDDA at SSDONE kicked the first stage through the device's gate and gave 6.4 %. Driving the reference device's gate from SS or VREF through switches, in place of the parallel soft-start device, moved the amplifier's balance point instead, so the preset window ended with the filtered duty 75 mV above VREF and the charged start overshot by 8.6 %. The compensation stays as it is until the loop model and the start-up are reworked together, and signoff/pending says so (loop_stability). A later averaged run with the signoff kit models and the core's own load on VC, the 1 pF plate on TARGET behind its switch, gives 57 degrees at 23 kHz at tt, 61 degrees at 24 kHz at ss_cold and 50 degrees at 22 kHz at ff_hot, so that earlier run had left out the pole that lowers the crossover. The output's failure to settle at ff_hot came from the boost sensor's leakage instead (see fb_ea).

**The wander at ff_hot was the simulator's.** In the CI run of 0072ec7 the output at ff_hot, once settled, wandered by 3 to 5 mV with a period of 20 to 30 us in the regulate, step and charged wake runs, so those runs printed no settling figure. The duty there jumped between 0.46 and 0.48 from cycle to cycle (standard deviation 0.7 %, against 0.01 % at tt and ss_cold, regulate runs of that CI run), while VC held still to 0.1 mV. Saving every node of the modulator in a scratch regulate run at ff_hot showed why: in some cycles the PWM latch in fb_deadtime flipped 10 to 20 ns before CMP had moved past 0.3 V, with both its inputs still and its supply steady. A buffer with a 1 V threshold between CMP and the latch did not change that, so it was dropped. With time steps of at most 2 ns, or with reltol at 1e-4, the latch falls with CMP in every cycle and the duty moves smoothly (scratch runs to 48 us); at 5 ns the flips are fewer but still there. The regulate, wake and step decks now cap the step at 2 ns, which costs about a third more run time (166 s against 125 s for the 48 us scratch run; 185 s at reltol 1e-4).

**Halving the amplifier's tail current worsened the charged starts.** A 25 nA tail, tried for phase margin and current, raised the overshoot at 0 mA from 0.9 V to 7 % and at 10 mA from 0.9 V to 10 % (scratch runs at tt), against 2.2 % and 4.9 % with 50 nA. The cause was not traced, and the tail stays at 50 nA.

## fb_ea

**PB's gate area was mostly the boost's limit mirrors.** Twelve 2 x 8 um limit devices sit in triode at zero drain voltage and carry about 5 fF/um2, about 0.9 pF of PB's 1.45 pF, which gave a time constant of 4.3 us that no kick alone could cure. Every PMOS mirror is now built from one 1 x 4 um unit at 5 nA and the limits are single short devices, so PB carries about 80 um2. A kick on RUN rising brings PB down, and a one-unit timer into 9 fF ends it. The tail settles 3.6 us after RUN at tt, 3.8 us at ss_cold and 3.2 us at ff_hot (amplifier bench).

**The first kick left a gate floating in power-down.** An inverter powered from RUN left the kick's gate at 0.59 V while RUN was low, and power-down current rose to 58 nA. The kick is now a static NOR of the timer node and RUNB.

**A lower second-stage current moved the zero.** Cutting the load from 30 to 20 nA for the current budget moved the zero from 13 to 18.5 kHz, because Rz also cancels 1/gm of the common-source device. Rz went from 4.1 to 4.8 Mohm, which put the zero back at 13.1 kHz (amplifier, tt).

**The boost sensor leaked into the first stage at ff_hot.** The regulate, wake and step benches printed no figure at ff_hot in the CI run of 9ef21f7, because the output still moved by 0.3 to 0.9 % at the end. An averaged loop of fb_ea and fb_divider on transistors (scratch AC run at ff_hot) showed why. The sensor XMsense, a short low-threshold PMOS whose source is D, carried 4.8 nA out of D with X 70 mV above D, so the first stage ran 10 mV off balance and the output settled near 0.885 V in the AC run. In the transient this leakage follows X and D, and the output crept for tens of microseconds. XMsensesw now opens the sensor's drain once SSDONE is high. In the same AC run the output then sits at 0.9009 V. In a scratch tree with an earlier fb_bias the regulate bench at ff_hot then printed settled figures at all three loads (0.9016, 0.9019 and 0.8992 V) and the step bench 18.5 mV and 20.1 us, but in the CI run of 0072ec7 the output at ff_hot still wandered (see the whole-circuit notes).

**The bleed lost to the sensor's leakage at ff_hot.** With the bleed at l = 4 um, 5.4 nA of bleed met 5.5 nA of sensor leakage at ff_hot, the boost turned half on and FB moved by 15 mV. The bleed is now l = 2 um.

**Parked VC leaves Y behind, and the charged start meets the soft-start knee.** While PARK holds VC at the divider's middle node and X at XR, Y follows X only through Rz and Cc, a 20 us time constant, and at ff_hot the boost sensor also pulls Y down to 0.09 V (NB at 0.35 V). When PARK falls, the current in Rz, some 40 nA at tt, moves VC by 60 mV in the first 2 us of the preset window (0.306 to 0.367 V, scratch wake from 0.9 V at 0 mA at tt, saving every node of fb_ea), and the preset loop has not recovered when the power FETs start; that, not the LC, is the charged start's 3.62 % overshoot at tt. Four repairs were tried in scratch trees with the wake bench, none kept (the comparator in these trees was the earlier one). (1) A switch shorting Rz and a third boost cut, both while PARK is high: the preset loop now settled, but on the balance point that the soft-start device lowers by nUT ln 2 while SS equals VREF, so the charged start dipped by 6.27 % (overshoot 1.58 %, tt); the empty start at ff_hot still rose to 1.24 V. (2) With (1), SS released from FB at RUN, so the clamp's current lifts it ahead of FB through the window: the charged start met every row at tt (0 us, 0.35 %, dip 1.49 %) and ss_cold (0.36 %, dip 0.64 %) and the empty start at tt took 130.7 us, but FB fell while the FETs were off and SS led by 170 mV at POWER from 0.6 V, the boost slammed VC up and the output rose to 1.52 V at ff_hot and overshot by 6.0 % at ss_cold, and the charged start at ff_hot dipped by 3.4 %. (3) SS released at the end of PARK instead: 3.46 % overshoot from 0.6 V at tt and 29.7 % from 0 V at ff_hot. (4) With (1), SS held to POWER as now but the soft-start device at a quarter of the reference device's W/L and the clamp at 1:1, so SS leads by a fixed nUT ln 4: 8.3 % from 0.6 V at tt, charged dip 5.5 % at ff_hot. A fifth version, which releases SS only when it is already near VREF, so that only a charged output gets the lead, could not be checked before this run. The charged rows at tt and the empty start at ff_hot stay open (wake_charged_overshoot, wakeup_overshoot).

## fb_bias

**Small mirrors spread the unit currents.** With 1 x 4 um output devices the five outputs had sigmas of 5.4 to 7.4 % over 20 mismatch samples at tt (bias bench), against the 3 % that the ramp's trim range assumes. Every output is now a 1 x 20 um device, long enough to sit in moderate inversion, and the reference diode is four such units, two in series and two in parallel, so it keeps the unit's W/L with four times its area. The sigmas are now 1.7 to 2.6 % (IB_RAMP 2.0 %, bias bench, 20 samples at tt).

**More gate area made the start slow.** Without help, the 20 nA reference brought the larger diode node up in about 26 us. A one-shot now pulls DIODE up from EN rising and stops itself once a copy of the mirror has emptied a 9 fF plate, which happens as DIODE nears its level. A first version with a 1 uA pull overshot to seven times the final current and took 9 us to settle. With a long, weak pull the outputs are within 2 % 4.2, 4.9 and 5.6 us after EN at tt, ss_cold and ff_hot (bias bench), and the pull draws nothing after its window or in power-down.

**The bench's reference is 21.2 nA.** The 1 Gohm in parallel with the 20 nA source adds about 1.2 nA. The old short mirrors read 3 to 4.5 % above that, the new ones 0.1 to 1 %, so the ramp's unit current fell by 3 % and its untrimmed peak with it.

## fb_comparator

**The first stage waited for a ramp-side current.** After RST the first stage stayed held until a copy of the ramp-side current had discharged a node, and that current is only a keep-alive while the ramp is above VC. With VC at 0 V it never fired. The loads are now shorted together during RST, so each cycle starts balanced whatever the inputs, and the bench fires with VC at 0 V (delay_vc0_ns) and at 1.0 V (delay_vc1_ns).

**A large pair on a tail-tied well starved.** The pair was grown to 60 um2 for matching, and with its well on the tail the 40 nA tail could not follow the ramp. The wells are now on VDDA.

**Current-sink loads collapsed the target side.** Sink loads, tried against mirror offset, let the target-side node fall to 0 V while the ramp is below VC, and it then recovered over microseconds at 10 mV of overdrive, which breaks the held decision of a search. Dropped, as were lead capacitors driven from the ramp, which fired early on the search's plain ramps.

**Output reset fights and a deadlock.** The output reset fought the second-stage pull-down at every reset. The pull-down is now opened by RST and the output reset waits until x is high. That first deadlocked against the decision latch, which the inverted RST now opens.

**Leakage of a short low-threshold device.** The lvt second-stage device at l = 0.5 um leaked 35 nA at ff_hot, which fired the held-low case and added 35 nA in power-down. It is now l = 1 um (2.8 nA).

**Narrow devices match worse than their area.** The kit scales nfet_01v8 mismatch up by 1.85 at w = 0.42 um and l = 1 um, so the input offset comes out at 19.5 mV sigma (40 samples of a scratch DC trip run at tt), dominated by the 10.5 mV of each load diode, against the 2 mV that the trim budget wants. Not repaired (see signoff/pending, trim_mismatch).

**A single-mirror first stage matched well but was not push-pull.** Switching on the mismatch of one device group at a time (30 samples of a slow-ramp trip run at tt, 16.4 mV sigma in all) gave 11.0 and 10.0 mV for the two load diodes, 5.5 mV for the stacked copy of the ramp side, 5.3 mV for the pull-down, 4.9 mV for the pull-up mirror's input, 2.7 mV for the pull-up and 1.8 mV for the input pair. Enlarging those devices in place put 100 to 200 fF on the first stage's nodes, the copies lagged, and the comparator no longer fired at 1 V/us. A first stage that compares both sides through one NMOS mirror on one node, with a replica-biased floor under that node, reached 3.6 mV of offset sigma and 119 nA (comparator bench, tt), and all 20 mismatch samples of the trim_core bench landed within 0.966 to 1.005 V. It drops the push-pull first stage of the comparator that sets this design apart, though, so it was not kept, and the comparator's current and offset stay open (comparator_current, trim_mismatch).

**Unit NMOS devices halved the offset and cut the current.** The first stage's loads, pull-down and stacked copy are now identical 1 x 1 um NMOS units, so their ratios come from unit counts and no width sits in another model bin; at w = 0.42 um the kit scales threshold mismatch by 1.85, at w = 1 um by about 1.2. With a narrower output device, a seventh-size adaptive load and short reset devices the comparator bench reads 129.7 nA at tt (156.3 nA before) and 140.9 nA at ff_hot, with 193.9 ns of delay at tt (183.9 ns before). Thirty comparators with mismatch in one scratch run, INN at 0.6 V and INP rising at 50 mV/us, gave an offset sigma of 11.0 and 10.6 mV for two seeds (16.8 and 21.5 mV before), and the held decision at 10 mV of overdrive fires 376 ns into the held cycle at tt (488 ns before). Twenty trim_core samples at tt still put 3 outside 0.96 to 1.04 V (0.949 to 1.041 V). At 20 nA the loads stay in weak or moderate inversion even at l = 20 um, so each device's input-referred offset squared times its gate capacitance stays near 40 fF mV2 whatever its shape, and 2 mV in all would need about 100 fF on each first-stage node, too slow for the held decision.

**Three faster variants failed.** A pull-down of the ramp-side load driven from OUT collapsed both loads at reset, since XMEQ shorts them, and the delay rose to 293 ns. Feedback from x lifting the pull-up mirror's gate kept that gate at VDDA through the reset, and the next cycle fired before the crossing. Units of 1 x 2 um matched to 6.4 to 7.7 mV but fired 228 ns after the crossing at 1 V/us and decided 10 mV held ramps near or past 500 ns.

## fb_ramp

**The plain diode is far too slow.** With 14 devices of 40 um2 the gate node has a time constant of 5.5 us at tt and the diode alone took 71 us to settle. No timed pull-down lands within 2 to 3 mV, so the start-up is a closed loop: a unity-gain buffer drives the gate from IB during a window after EN, first with the diode on IB alone, then with the diode's gate on the shared node.

**Buffer loops rang.** A source follower and then an OTA driving the gate node inside the diode loop rang or limit-cycled, because the node has a 2 pF pole and the 40 um2 reference diode's drain is pulled hard whenever the gate moves fast. The buffer now stays outside the loop in the first phase, and the loop closes only in the second phase from a small error, with 0.1 pF of damping on IB.

**Buffer offset and its turn-off landed on the gate.** The buffer's offset and the fall of its tail coupled onto the gate node at the join. The second phase is offset-free, and the buffer is cut from both nodes before its tail turns off. About -1.5 mV remains at the join and decays with the diode's time constant (settle_drift_mv, ramp bench).

**The timer kicked the gate late.** The timer's PMOS entered triode as its capacitor finished charging and moved the gate by about 1.7 mV, 8 us after EN at ss_cold. The timer now completes at once when it trips, and its gate is cut from the shared node first.

**Unit drains swung negative at start-up.** While the gate is pulled down, the forming channels draw charge from the drains, which reached -4 V without a cascode and -1.6 V at ff_hot with one. A clamp on each drain node now stops them near -0.45 V.

**The peak bent near 1 V.** Without a cascode, the steering node changed from held to tracking the ramp near 1 V. The cascode, whose gate is on the shared node, holds the unit drains still, so the dump goes straight to VSS.

**Floating middle plates drifted.** The middle nodes of the series plates sat below VSS, their junctions clamped the start of each ramp, and the peak drifted by about 1.6 mV per cycle. They are now reset on every RST.

**The untrimmed peak fell with the bias.** fb_bias's longer mirrors hand out 3 % less current than the old ones (see fb_bias), and the untrimmed peak at code 1000 fell from 0.993 to 0.958 V (ramp bench, tt). The fixed plate is now 6.89 um square instead of 7.2 um, which brings it back to 0.996 V (ramp bench, tt, scratch tree). The trimmed peak does not depend on it, since the search trips on VREF with 8 of 13 units, but the codes used at the corners stay centred in the array.

**Shared plate nodes made bit 0 weak.** With one set of nodes per bit, the 1 fF wire load of each node made bit 0 about 10 % weak. Every unit now has its own nodes and switches, at the cost of about 12 fC per cycle on RST.

## fb_clock and the logic's drivers

**Short PMOS devices leaked at ff_hot.** Off at ff and 70 C, pfet_01v8 at l = 0.15 um leaks about 30 nA per um of width, and some 50 times less at l = 0.18 um. fb_clock, fb_deadtime and the output drivers of the d_cosim wrapper used 0.15 um PMOS devices, which with fb_softstart's detector (below) gave 527 nA in power-down at ff_hot (CI run of 9ef21f7). Every PMOS in those blocks is now at least 0.18 um long, which costs about 6 % of drive.

**A leaner clock moved the ramp's peak.** A version of fb_clock whose slow delay nodes feed clocked inverters, so that no crossbar current flows on the slow edges, drew 128 nA against 179 nA (clock bench, tt). With it, though, the ramp's peak moved by up to 9 mV from one cycle to the next (ramp bench, tt, peaks of five cycles 0.988 to 0.997 V, against 0.995 to 0.996 V with the kept clock), which the trim search would read as noise on its decisions. It was not kept, and the clock's current stays over its budget (clock_current).

## fb_softstart

**The done detector conducted in power-down.** SS follows FB through power-down and a search, so the detector's first inverter sat mid-swing and drew 166 nA at ff_hot. A header on RUNB now cuts its pull-up while RUN is low. POWERB would also cut it, but DONEB could then still be low when POWER rises and glitch SSDONE. The powerdown bench with the trim logic as kit cells reads 16.0 nA at ff_hot (scratch tree with the kept clock), against 200 nA.

## Trim under mismatch

**The comparator's offset moves the trimmed peak out of range.** The trim_core bench runs the search on fb_pwm_core with fb_bias, fb_clock and the logic, in about a minute a sample against ten for the whole circuit, and agrees with the trim bench at tt to 0.4 mV (0.9977 V against 0.9980 V, both at code 1000). Over 20 mismatch samples at tt, 3 ended outside 0.96 to 1.04 V (0.957 to 1.101 V, signoff sim of trim_core). In the sample at 1.101 V the comparator had not fired by the sample point with the held ramp 46 mV above VREF, so the search kept code 1000 and dropped every later bit. In the sample at 0.957 V it tripped 14 to 26 mV below VREF. In that sample the 8 of 13 ratio of the held ramp was only 0.16 % off (scratch run). The comparator's matching is the repair (see fb_comparator).

**The bias mirrors spread the untrimmed peak twice as far as planned.** The untrimmed peak spread over those samples with a sigma of 6 % (0.923 to 1.109 V). It follows fb_bias's IB_RAMP output, which has a sigma of 7.5 % over 10 samples of a scratch DC run of fb_bias alone, with 1 x 4 um output mirrors, and the peak's residual spread after that is 1.65 %. The trim array's range assumes about 3 %, so a 3-sigma bias sample at a capacitance corner could run past its ends. fb_bias's outputs now spread by about 2 % (see fb_bias).

## fb_pwm_core layout

**The first array lost a quarter of the ramp's peak.** layout/fb_pwm_core.tcl first drew the trim units in two long rows with their switches in channels above and below, and the extracted ramp peaked at 0.784 V at code 1000 against 0.984 V for the schematic (core bench, tt). Each unit's middle node carried 5 to 12 fF of wiring against the schematic's 1 fF, so an open unit no longer came near zero, and RAMP carried about 44 fF, 25 fF of it a 110 um metal4 bus over the substrate. The array is now eight rows of two units on either side of one metal4 RAMP line, with each unit's switches under its own plate, so a middle node is its plate plus about 2.4 um of metal2 (1.9 fF extracted, plus the 0.94 fF that Magic gives every kit MIM plate), and RAMP in fb_ramp alone carries 28.5 fF. The extracted ramp then peaks 7.6 % below the schematic at tt with the comparator from its schematic, and 9.3 % below it with the whole core extracted (0.8925 V). XC0 at 5.8 um a side in place of 6.89 um would bring the extracted peak back to 0.985 V (edit of the extracted netlist only); it is not made, because the other benches still simulate the schematic.

**The drawn comparator never fires.** In the extracted core, CMP peaks at 0.27 V in the core bench at tt and every trim search ends at code 0000, so signoff/fb_pwm_core.toml fails its ramp_trimmed_core row at every corner (0.940 to 1.127 V). The row-and-channel wiring that suits the ramp put 55 fF on x, 38 to 39 fF on da and db, 49 fF on CMP and 46 fF on rstb, where the schematic assumes 1 fF, and at 40 nA those nodes cannot move within a cycle. Removing only those capacitors from the extracted netlist makes CMP fire again. The comparator needs a compact layout with local wiring. At ss_cold the drawn ramp peaks at 0.940 V even at code 0000, the top of the trim range, so the search cannot reach 0.96 V there even with a comparator that fires.

**Small drawing faults.** The smallest vias lacked the kit's 0.085 um enclosure on two sides and the 0.15 um gate contacts fell under the metal1 minimum area, which DRC caught; every via now sits on a metal1 pad and the gate pads grow away from the diffusion. Tracks that ran within 1.34 um of a MIM plate broke capm.11 and were moved. A gate line that ended under its via row left CODE3 two gates short in LVS, and XCTARGET placed across a channel shorted TARGET to VSS; both were redrawn.
