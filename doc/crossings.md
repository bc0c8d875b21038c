# Block benches at the crossings

CI runs every bench at tt, ss_cold and ff_hot, where supply, temperature and the passives move together with the transistors. The specification also asks for each block's shortest bench once at the crossings of its ranges, outside CI. We run the amplifier, ramp, clock and comparator benches there. fb_bias has no crossing run of its own, but it biases the whole ramp and clock benches and the start-up cases of the amplifier and comparator benches.

## What was run

`make -j2 crossings` runs each bench once at each corner of benches/crossings.toml through `signoff sim`, one core a run and two runs at a time, and the comparator only after every other bench. Each run's log in build/crossings/ starts with the sha256 of the deck and of every block file, because blocks change between runs. The make target then writes doc/crossings_table.md with every figure as the benches printed it.

| Corner | Process | VDDA and VDDP | Temperature | res_high_po, cap_mim_m3_1 |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 V | 0 C | high |
| ff_hot_low | ff | 1.62 V | 70 C | low |
| ss_passives_low | ss | 1.62 V | 0 C | low |
| ff_passives_high | ff | 1.98 V | 70 C | high |

The runs below were made on 28bfc6b with BUILD set to a scratch folder, and with the benches' bias source moved to benches/reference.inc (the same four lines as before, not yet committed). The comparator ran as ip/fb_comparator.spice with sha256 81016dc64c115abb62e0cf566425286557abffdebcd86fff92b3f11699b8439f, which is also the copy inside fb_pwm_core in the ramp bench. For comparison, the same four benches were run at tt, ss_cold and ff_hot with `signoff sim signoff/frostbuck.toml BENCH --corner tt,ss_cold,ff_hot` on the same files.

## Results

None of these benches has a row in the specification's limits, so each figure is read against what its block needs in the architecture: every unit current settled within 10 us of EN, the reset pulse at least 5 ns after the clock edge, a comparator that fires for any VC from 0 V to the ramp peak and decides a held ramp 10 mV from VREF within 500 ns, and power-down currents well inside the 60 nA that the analog blocks share. Figures with no such need are reported only. The tables below were written by hand from those logs, with values rounded to four digits, and doc/crossings_table.md has every figure as printed. Every run exited with status 0 and printed every figure.

### amplifier

| Figure | Need | ss_cold_high | ff_hot_low | ss_passives_low | ff_passives_high | tt / ss_cold / ff_hot | Met |
|---|---|---|---|---|---|---|---|
| startup_us | at most 10 | 6.651 | 6.451 | 2.955 | 6.651 | 5.203 / 3.563 / 6.034 | yes |
| startup_late_us | at most 10 | 4.922 | 5.377 | 5.100 | 5.223 | 5.088 / 5.119 / 5.211 | yes |
| bias_us | at most 10 | 4.891 | 5.378 | 4.295 | 4.809 | 2.676 / 2.665 / 4.027 | yes |
| offset_mv (at FB) | at most 1.33, 2 mV at the output | 0.5415 | 0.5869 | 0.5394 | 0.5913 | 0.5473 / 0.5394 / 0.5913 | yes |
| vc_slew_up_mv_us | at least 15, the soft-start rate | 19.61 | 24.37 | 22.73 | 20.40 | 26.09 / 18.23 / 24.94 | yes |
| pd_na | inside the 60 nA share | 0.06728 | 0.07413 | 0.04946 | 0.0934 | 0.0642 / 0.04946 / 0.0934 | yes |
| idd_na | 100 at tt only | 105.8 | 104.7 | 102.9 | 107.4 | 105.1 / 102.9 / 107.4 | reported |
| gain_db | reported | 86.15 | 86.45 | 86.08 | 86.51 | 86.41 / 86.08 / 86.51 | |
| zero_hz | reported | 9400 | 20450 | 20700 | 8877 | 12900 / 9542 / 19820 | |
| ugf_hz | reported | 502000 | 73010 | 116700 | 414400 | 317900 / 472000 / 108700 | |
| phase_25k_deg | reported | -25.29 | -40.92 | -40.87 | -25.46 | -31.32 / -25.68 / -40.27 | |
| windup_us | reported | 80.54 | 40.27 | 90.33 | 26.85 | 58.12 / 81.58 / 40.16 | |

The zero follows Rz, so it sits near 9 kHz with the resistors high and near 20 kHz with them low, whatever the transistors do. At ss_passives_low the zero is at 20.7 kHz with the slow transistors' gain, a pairing that the averaged loop run behind the pending loop_stability row did not cover.

### ramp

| Figure | Need | ss_cold_high | ff_hot_low | ss_passives_low | ff_passives_high | tt / ss_cold / ff_hot | Met |
|---|---|---|---|---|---|---|---|
| startup_us | at most 10 | 5.052 | 7.770 | 12.29 | 5.457 | 4.653 / 9.592 / 2.933 | **no** at ss_passives_low |
| peak_code0_v | above 1.0 V, so the search reaches it | 1.168 | 1.248 | 1.204 | 1.210 | 1.219 / 1.077 / 1.365 | yes |
| peak_code15_v | below 1.0 V | 0.776 | 0.9339 | 0.8984 | 0.7977 | 0.8526 / 0.7298 / 0.9916 | yes |
| step_code0_pct | about 2.6, the trim budget's step | 3.218 | 1.831 | 1.875 | 3.361 | 2.638 / 2.784 / 2.416 | **no** with cap high at 1.98 V |
| step_code15_pct | about 1.9 | 2.444 | 1.659 | 1.769 | 2.370 | 2.060 / 2.108 / 1.907 | **no** with cap high at 1.98 V |
| drift_mv | a few mV at most | 2.008 | 0.197 | 0.09 | 0.6869 | 0.0078 / 0.4592 / 1.466 | yes |
| held_repeat_mv | a few mV at most | -0.7997 | -0.0441 | -1.229 | -0.1232 | 0.094 / -0.1432 / -1.354 | yes |
| idd_pd_na | inside the 60 nA share | 0.1106 | 2.740 | 0.07934 | 3.072 | 0.1184 / 0.07934 / 3.072 | yes |
| peak_v (code 1000) | reported | 0.9254 | 1.058 | 1.010 | 0.9563 | 0.9955 / 0.8526 / 1.143 | |
| held_ratio | reported, 8/13 is 0.615 | 0.6054 | 0.6209 | 0.6248 | 0.6053 | 0.6122 / 0.6175 / 0.6122 | |
| settle_drift_mv | reported | -5.146 | 7.048 | 18.06 | -5.947 | -0.2036 / 10.38 / -4.307 | |
| return_mv | reported | -4.689 | 8.991 | 17.36 | -6.668 | 0.8739 / 10.46 / -5.794 | |
| idd_na | 390 at tt only, with the comparator | 464.0 | 434.4 | 422.2 | 472.0 | 448.8 / 426.7 / 468.9 | reported |

### clock

| Figure | Need | ss_cold_high | ff_hot_low | ss_passives_low | ff_passives_high | tt / ss_cold / ff_hot | Met |
|---|---|---|---|---|---|---|---|
| rst_first_us | first pulse within 10 us of EN | 1.109 | 1.417 | 2.116 | 1.106 | 1.133 / 1.576 / 1.107 | yes |
| rst_start_ns | at least 5 | 11.63 | 7.343 | 12.76 | 6.453 | 9.291 / 12.75 / 6.459 | yes |
| rst_width_ns | about 20, reported | 31.14 | 18.62 | 33.38 | 17.12 | 24.44 / 33.34 / 17.13 | |
| rst_glitch_v, rst_held_v, rst_off_v | near 0 V | below 1e-6 | below 1e-6 | below 1e-6 | below 1.1e-6 | below 1.1e-6 | yes |
| rst_after_hold_v | at VDDA | 1.989 | 1.634 | 1.631 | 1.991 | 1.81 / 1.631 / 1.991 | yes |
| ckl_run_v, ckl_after_v | near 0 V | 0.0002692 | 0.0001549 | 0.0001193 | 0.0002912 | below 0.0003 | yes |
| ckl_trim_v | at VDDA | 1.997 | 1.636 | 1.642 | 1.998 | 1.818 / 1.642 / 1.998 | yes |
| idd_off_na | inside the 60 nA share | 1.049 | 2.790 | 0.9956 | 3.751 | 1.035 / 0.9956 / 3.751 | yes |
| idd_na | 150 at tt only | 191.9 | 170.5 | 158.3 | 220.7 | 179.5 / 158.4 / 220.9 | reported |

### comparator

| Figure | Need | ss_cold_high | ff_hot_low | ss_passives_low | ff_passives_high | tt / ss_cold / ff_hot | Met |
|---|---|---|---|---|---|---|---|
| held_hi_v | at VDDA, ramp held 10 mV above VREF | 1.980 | 0.2538 | 1.620 | 1.980 | 1.80 / 1.62 / 1.98 | **no** at ff_hot_low |
| held_lo_v | near 0 V, ramp held 10 mV below VREF | -3.086e-05 | 0.02104 | -2.649e-05 | 0.02447 | 0.0002764 / -2.65e-05 / 0.02447 | yes |
| delay_vc0_ns | fires with VC at 0 V | 132.7 | 128.7 | 137.2 | 123.3 | 131.5 / 137.3 / 123.2 | yes |
| delay_vc1_ns | fires with VC at 1.0 V | 217.8 | 234.0 | 252.7 | 212.8 | 229.7 / 252.7 / 212.8 | yes |
| wake_fire_us | fires within 10 us of EN | 2.619 | 4.022 | 4.515 | 2.365 | 3.293 / 4.338 / 2.542 | yes |
| spurious_v | near 0 V | -4.084e-05 | 0.005757 | -5.079e-05 | 0.006452 | below 0.0065 | yes |
| pd_na | inside the 60 nA share | 0.02878 | 2.548 | 0.02249 | 2.834 | 0.0478 / 0.02249 / 2.834 | yes |
| delay_ns | reported | 178.8 | 184.7 | 191.8 | 172.6 | 183.9 / 191.8 / 172.6 | |
| idd_na | 120 at tt only | 163.3 | 151.6 | 144.3 | 172.8 | 156.3 / 144.1 / 173.1 | reported |

After these runs the comparator was redesigned (every matched first-stage NMOS a 1 x 1 um unit, see the design notes), and its bench was run again at the four crossings with `signoff sim benches/crossings.toml comparator --corner ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high`. held_hi_v then reads 1.980 V at ss_cold_high, 1.620 V at ff_hot_low, 1.620 V at ss_passives_low and 1.980 V at ff_passives_high, so the held decision holds at every crossing; held_lo_v reads -0.0005, 0.0787, -0.0004 and 0.1223 V, delay_ns 206.6, 179.1, 223.6 and 166.9, and idd_na 134.3, 126.6, 121.0 and 140.9. The other comparator figures of that run were not tabulated here.

ss_passives_low and ss_cold give the same comparator and clock figures, and ff_passives_high and ff_hot nearly so, because neither block has a resistor or a MIM plate of its own in those cases.

## Failures

Three needs were missed at the crossings; the first is met by the redesigned comparator (see above), the other two stand. The scratch figures below come from copies of the run decks with one block changed, simulated by ngspice alone with the same header, and none of these changes is in ip/.

**The comparator lost the held decision at ff_hot_low (before its redesign).** With the held ramp 10.15 mV above VREF, OUT was still at 0.2538 V 500 ns into the held cycle, where the trim logic samples it. In a scratch run of the same case, x fell only from 1.61 to 1.49 V between 4.06 and 4.55 us, so the first stage never reached the output latch. Two things add up. The first stage's systematic offset moves with the corner, from -5.6 mV at ss_cold_high and -4.5 mV at ss_cold to +1.3 mV at tt, +4.1 mV at ff_hot and +6.0 mV at ff_hot_low (input at which OUT fires on a 1 mV/us ramp, scratch runs), so only about 4 mV of the 10 mV overdrive is left at ff_hot_low. And the first stage is slow at a few millivolts of net overdrive. The offset moves because the pull-down XM7 (w = 0.8 um) falls in another model bin than its diode XMDB (w = 0.42 um), and the pull-up copies the ramp side through the stacked pair XM16A and XM16B. With both inputs at 0.6 V and x held at VDDA/2, XM7 carried 2.05 times the current of XMDB at ss_cold, 1.87 at tt and 1.62 at ff_hot_low, and XM4 carried 0.50 of XMDA at ss_cold and 0.55 to 0.57 at ff (scratch DC runs).

The repair proposed was to build the pull-down and the pull-up from the unit device only: XM7 as two w = 0.42 um, l = 1 um devices in parallel, and a fifth pull-up branch made of two pfet_01v8 units in series beside XM15A to XM15D. In scratch runs this narrows the offset's spread over five corners from 11.6 to 2.9 mV (-0.3 mV at tt, -1.0 mV at ss_cold, -3.2 mV at ff_hot, -1.5 mV at ff_hot_low, -2.8 mV at ss_cold_high). On the comparator bench it fires the held-high case at ff_hot_low (1.62 V) and keeps the held-low case low at all seven corners (0.036 V at most), for 4 to 6 nA more supply current. It does not finish the repair, though, because with the offset centred the held-high case at ss_cold and ss_passives_low reads 0.50 V. The first stage therefore also needs more speed at small overdrive before the held decision holds at 10 mV everywhere. Two other ratios were tried. XM7 as two units with four pull-up units fires every held-high case and keeps every held-low case below 0.11 V, but its offset of -7.2 to -10.1 mV would move every trimmed peak down by about 1.4 %. XM7 as one unit plus a stacked pair gives +5.6 to +8.8 mV. Without mismatch the trim still lands inside its row at every crossing (trim_core with the comparator as run: 1.0004 V at ss_cold_high, 1.0088 V at ff_hot_low, 0.9895 V at ss_passives_low, 1.0060 V at ff_passives_high), but the 11.6 mV spread of the offset is about 19 mV at the peak, which the trim budget's 4 mV of systematic error does not hold.

**The ramp's unit current settles in 12.29 us at ss_passives_low.** The architecture asks for 10 us after EN, and ss_cold itself reads 9.592 us. The start-up timer's second phase, in which the buffer closes the loop around XMD, ends too early at slow, cold corners at 1.62 V. FIRST and DONE are thresholds of two inverters on the same 34 fF timer plate, and these thresholds move towards each other there, while cap low shrinks the plate by 11.5 %. DONE came 0.66 us after FIRST at ss_passives_low and 0.72 us at ss_cold, against 1.44 us at tt and 2.92 us at ff_hot, and left GATE 6.6 mV above its final 0.5764 V (4.0 mV at ss_cold, while at tt it was 0.3 mV below). The rest settles on the diode's own time constant, so the unit current was 18.76 nA at 8 us against 20.80 nA at 44 us, and the peak still rose by 18.06 mV from 14 to 19 us. Doubling the timer plate (w = l = 5.6 um) in a scratch run brings startup_us to 6.014 us at ss_passives_low, 6.380 us at ss_cold, 5.009 us at tt and 2.932 us at ff_hot. It moves the later drift, though: settle_drift_mv goes from -4.307 to -8.192 at ff_hot and from -0.2036 to -2.559 at tt, and drift_mv at ss_passives_low rises from 0.09 to 3.492. The proposed repair ends the second phase by its own unit-current timer, started at FIRST, rather than by a second threshold on the shared plate, and checks the peak drift at ff_hot with it. The doubled plate alone is not proposed.

**The ramp's trim step is larger with cap high at 1.98 V.** The step at code 0 is 3.218 % at ss_cold_high and 3.361 % at ff_passives_high, against the 2.6 % on which the trim budget counts half a step (13 mV), and 2.784 % at ss_cold. Half of 3.361 % is about 17 mV, which takes the budget's 37 mV to about 41 mV against 40 mV. The step grows by about 0.5 points from 1.62 to 1.98 V and by about 0.9 points from cap low to cap high, which the MIM ratio alone does not explain. The cause is not traced yet.

## Not run

fb_bias's own bench and the blocks without a bench of their own (fb_softstart, fb_preset, fb_deadtime, fb_driver, the power stage and the divider) were not run at the crossings, and neither were the whole-circuit benches. Mismatch samples were not run at any crossing. The proposed comparator and ramp changes were simulated only in scratch copies, and the comparator proposal was not run through trim_core.
