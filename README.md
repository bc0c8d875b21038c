# frostbuck

frostbuck is a synchronous PWM buck converter macro on SKY130 for the always-on 0.9 V rail of a transceiver's management controller. It runs from 1.62 to 1.98 V, delivers 0 to 20 mA, switches at the 1 MHz system clock, and its controller is meant to draw at most 1.2 uA. Every controller block runs in weak inversion from a 20 nA reference current.

The heart of the controller is a clock-synchronized PWM comparator, after "Design of buck converter circuits operating in weak-inversion region" (section II, Fig. 9). Its first stage is a push-pull OTA and its second stage is class-AB with an adaptive load current. Reset switches driven by the ramp clock put both stages into the not-fired state at the start of every cycle, so only the rising edge has to be fast. A 4-bit successive-approximation search in SystemVerilog trims the ramp's MIM array against VREF and keeps its code through power-down, so a wake-up never runs a search.

```
 VOS ──► fb_divider ──FB──► fb_preset ──FBA──► fb_ea ──VC──► fb_pwm_core ──CMP──► fb_deadtime ──► fb_driver ──► fb_power_stage ──► LX
              │                ▲ PWM              ▲            ramp, cap array,        ▲  PWM latch     VDDP         unit array
              └─► fb_softstart ──SS, VREF─────────┘            comparator              │
                  (PARK, PRESET, POWER, SSDONE)                                        │
 CLK ──► fb_clock ──RST (reset pulse)──────────────────────────────┴────────────────────┘
              └──CKL (logic clock, only while a search is requested or running)
 IBIAS ──► fb_bias ──► 20 nA unit currents
 EN, TRIM_START, RESET_N, CKL, CMP, SSDONE ──► fb_trim_logic ──► CODE[3:0], TRIM, HOLD, RUN, TRIM_DONE, PENDING
```

A cycle starts at the rising clock edge. fb_clock makes a reset pulse of about 20 ns a few nanoseconds later, which discharges the ramp, resets the comparator and sets the PWM latch. The ramp rises at about 1 V/us, and when it crosses VC the comparator fires, the latch resets and the low side turns on after the dead time.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA | supply | Controller supply, 1.62 to 1.98 V |
| VDDP | supply | Drivers and power stage, same rail as VDDA |
| VSS | supply | Ground |
| LX | output | Switching node, to the 10 uH coil |
| VOS | input | Output sense, to the divider |
| VREF | input | 0.6 V reference |
| IBIAS | input | 20 nA sourced into the pin from a source with little capacitance of its own; opened in power-down |
| CLK | input | 1 MHz system clock |
| EN | input | High to run, low for power-down |
| TRIM_START | input | Each rising edge while EN is high requests one trim search |
| RESET_N | input | Low sets the kept trim code to 1000 |
| TRIM_DONE | output | High once a search has completed |

## Modes

| Mode | Entered by | Behaviour |
|---|---|---|
| Power-down | EN low | Bias cut and IBIAS opened, both power FETs off, soft-start and VC discharged, clock gated. The trim code is kept. |
| Start-up | EN rising, or the end of a search | For 5 us after RUN, VC is parked at a third of VOS and SS follows FB (PARK). Once the comparator has fired, the PWM latch runs with both FETs off, and the amplifier sets VC so that the latch's duty matches VOS over VDDA (PRESET, until about 20 us after RUN). |
| Soft-start | POWER | Both FETs switch in forced conduction from the first cycle, and SS rises from the output's own level, never more than about 45 mV ahead of FB. |
| Run | SSDONE (SS above VREF) | Forced continuous conduction at the clock's frequency, slew boost off. |
| Search | TRIM_START rising with EN high | Served once SSDONE is high. Power FETs off, VC replaced by VREF, 8 of the 13 ramp sources in use, four SAR decisions on a held ramp, then soft-start. |

## Results

Every figure below is a schematic figure: the core is drawn (see below), but its extraction does not work yet, so the models configuration still simulates every block from its schematic. They come from one run of `.ci/run` on a fresh clone of f786b84 with an empty HOME, which ended SIGNOFF OPEN for both configurations, and the bench and corner are named with each. A run that prints no figure is listed as such, with the reason that benches/settling.py gave.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Output at 10 mA | 0.882 to 0.918 V | 0.9010 V | 0.9010 V | 0.9009 V | regulate |
| Switching frequency at 10 mA | 0.99 to 1.01 MHz | 1.000 MHz | 1.000 MHz | 1.000 MHz | regulate |
| Controller current at 10 mA | at most 1.2 uA | 0.857 uA | | | regulate |
| Divider current (reported) | | 1.074 uA | | | regulate |
| DC output at 2 and 20 mA | 0.882 to 0.918 V | 0.9009 V | 0.9008 to 0.9010 V | 0.9009 V | regulate |
| Efficiency at 20 mA (stretch) | at least 85 % | 90.8 % | | | regulate |
| Power-down current | at most 200 nA | 3.49 nA | 2.26 nA | 14.5 nA | powerdown |
| Power stage and driver leakage (reported), with the output still charged; several times larger with the output discharged | | 44.7 nA | 0.10 nA | 13.8 uA | powerdown |
| Bias outputs settled after EN | at most 10 us | 4.15 us | | 5.55 us (slowest) | bias |
| Wake-up time from 0 V, 10 mA | at most 120 us | 136.7 us (unmet) | no figure, still moving 0.236 % (unmet) | 132.7 us (unmet) | wake |
| Wake-up overshoot from 0 V, 10 mA | at most 3 % | 0.70 % | no figure (unmet) | 42.1 % (unmet) | wake |
| Wake-up time from 0.6 V, 10 mA | at most 120 us | 80.9 us | 88.5 us | 79.6 us | wake |
| Wake-up overshoot from 0.6 V, 10 mA | at most 3 % | 0.92 % | 0.10 % | 1.24 % | wake |
| Dip from 0.6 V, 10 mA (reported) | | 7.0 % | 7.4 % | 6.0 % | wake |
| Wake-up time from 0.9 V, 0 mA | at most 120 us | 58.1 us | 62.1 us | 0 us | wake |
| Wake-up overshoot from 0.9 V, 0 mA | at most 3 % | 3.97 % (unmet) | 3.98 % (unmet) | 1.51 % | wake |
| Dip from 0.9 V, 0 mA | at most 3 % | 0.87 % | 0.049 % | 0.024 % | wake |
| Output offset, 3 sigma of 40 samples | within 12 mV | -7.0 to 7.0 mV | | | offset |
| Ramp peak after the search | 0.96 to 1.04 V | 1.0218 V | 1.0218 V | 0.9941 V | trim |
| Ramp peak before the search (reported) | | 0.999 V | 0.864 V | 1.142 V | trim |
| Ramp peak drift over five cycles (reported) | | 0.39 mV | 0.06 mV | 0.47 mV | trim |
| Ramp peak after the search, core alone | 0.96 to 1.04 V | 0.9974 V (code 1000) | 1.0214 V (code 0010) | 0.9935 V (code 1111) | trim_core |
| Same, 20 mismatch samples | 0.96 to 1.04 V | 0.949 to 1.041 V, 3 outside (unmet) | | | trim_core |
| Undershoot, 2 to 12 mA step | at most 50 mV | 19.1 mV | 20.9 mV | 16.3 mV | step |
| Recovery to 1 % | at most 100 us | 18.1 us | 16.1 us | 21.0 us | step |
| Logic bench failures, unknowns after reset | 0 | 0, 0 | | | logic |

Every ff_hot run now settles: its wander came from the simulator's time step, not from the circuit (doc/design_notes.md). The empty start is too slow at every corner and overshoots by 42 % at ff_hot, where the slew boost latches on, and the charged start from 0.9 V at 0 mA overshoots by about 4 % at tt and ss_cold. The start from 0.9 V at 10 mA fails too at tt. Four repairs of the charged start were tried and each broke another start; the design notes keep them.

The wake-up figures hold for an IBIAS source with little capacitance, as in the benches, which have none. Capacitance on IBIAS charges to the source's compliance in power-down and cuts the start-up sequence short at EN.

The drawn core (layout/fb_pwm_core.tcl, doc/fb_pwm_core_layout.png) passes DRC and LVS in signoff/fb_pwm_core.toml in the same CI run, but its comparator's wiring is too heavy for 40 nA and it never fires once extracted, so that configuration's row fails (SIGNOFF OPEN, pending). The loop model, the trim logic's flow and the planted faults are not built yet; their rows fail, and signoff/pending says so. The block benches at the crossings of the ranges are in doc/crossings.md.

## Block currents

Each block's supply current at tt, 1.8 V and 27 C, from its own bench (`signoff sim signoff/frostbuck.toml BENCH --corner tt` on 7bc83bb, whose circuits and benches are those of the run named under Results; these benches carry no row, so CI does not run them), against its share of the 1.2 uA controller budget.

| Block | Bench | Current | Budget |
|---|---|---|---|
| fb_bias, with the 20 nA reference | bias | 0.01 nA besides the reference | 40 nA |
| fb_ea | amplifier | 105 nA | 100 nA |
| fb_comparator | comparator | 129.7 nA | 120 nA |
| fb_pwm_core (ramp, trim array, comparator) | ramp | 449 nA | 390 nA |
| fb_clock | clock | 180 nA | 150 nA |
| fb_softstart, fb_preset, fb_deadtime, trim logic | none of their own | not measured alone | 10, none, 120, 5 nA |

The whole controller draws 0.857 uA at 10 mA (regulate, tt, in the run named under Results), 29 % inside the 1.2 uA limit, although the comparator and the clock are over their budgets.

## Building and checking

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Verilator, Icarus Verilog, Yosys, Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failing item on the list in signoff/pending, and is not a sign-off.

```
make                                   # d_cosim library of the trim logic, its kit-cell netlist, the core's GDS
make check                             # tests of the project's own measurement code
signoff run signoff/frostbuck.toml     # every bench at tt, ss_cold and ff_hot, and the limits
signoff run signoff/fb_pwm_core.toml   # the drawn core: DRC, LVS, extraction and its own row
```

While designing, one bench runs at one corner with `signoff sim signoff/frostbuck.toml BENCH --corner tt`. `.ci/run` installs what the project adds (Python packages from requirements.txt and `make`), builds, runs every configuration in signoff/ whole, prints signoff/pending and runs `make check`. On a fresh clone of f786b84 with an empty HOME it took 47 minutes on 8 cores, against the 35 that the run-time budget allows, and ended SIGNOFF OPEN for both configurations, with 28 tests passed.

## Documents

- doc/design_notes.md: each design failure met, with its cause and fix.
- doc/design_review.rst: the faults found in the plan and the first cut, and the run that covers each.
- doc/crossings.md: the block benches at the crossings of the ranges (`make crossings`, outside CI).
- doc/fb_pwm_core_layout.png: the drawn core, from layout/fb_pwm_core.tcl.
