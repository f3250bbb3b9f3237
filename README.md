# hake-sense

hake-sense is a mutual-capacitance touch and proximity channel for SKY130, designed at transistor level. It measures the capacitance between a drive electrode (TX) and a sense electrode (RX), 0.3 to 2.9 pF behind up to 10 pF of sense-line parasitic, and turns it into a first-order delta-sigma bitstream. At power-up a five-step search nulls the untouched electrode with a 5-bit capacitor array, so the modulator only converts the residual, in steps of 500 fF / N, about 3.9 fF over 128 cycles. It runs from 1.62 to 1.98 V and -40 to 85 C at a 1 MHz clock.

The integrator is a parasitic-insensitive correlated-double-sampling circuit: CF2 holds the summing node G through the hold phase, so the sense line sees almost no voltage change between phases and its parasitic drops out of the reading. A StrongARM comparator closes the loop through a 250 fF feedback capacitor, and a SystemVerilog controller runs the search and counts the ones.

```
 VREF, VDC --+--> TX drive (PMOS to VREF, NMOS to VDC) --> TX ---CX--- RX --+-- G --+-- amplifier --+-- O --> StrongARM --> BIT
             |                                                             |       |   (VTRIP)     |      comparator        |
             +--> baseline array, 5 bits of 100 fF units ------------------+       +---- CF1 ------+      against VTRIP     |
             +--> feedback plate, CFB = 250 fF ---------------------------+       +---- CF2 ------+                        |
 CLK ------> phase generator: phases, strobe, plate drives, reset <------ INTRST, CODE[4:0] <---- hake_ctrl (search, ones) <--+
 IBIAS ----> cascode bias mirror
```

## Blocks

| block | source | contents |
|---|---|---|
| hake_tgate | cells/hake_tgate.sch | minimum transmission gate; the channel no longer uses it, the benches switch electrode cells with it |
| hake_amp | cells/hake_amp.sch | single-ended telescopic cascode, NMOS input in weak inversion, trip-point replica at 1:8 |
| hake_bias | cells/hake_bias.sch | cascode mirror from the 5 uA IBIAS |
| hake_comparator | cells/hake_comparator.sch | StrongARM latch with input filters and a set-reset latch |
| hake_phases | cells/hake_phases.sch | non-overlapping phases, strobe, plate drives, INTRST resampled on the falling clock edge, set latch |
| hake_array | cells/hake_array.sch | 31 units of 100 fF (two 50 fF MIM cells each), binary, PMOS and NMOS plate drivers |
| hake_integrator | spice/hake_integrator.spice, layout/hake_integrator.tcl | amplifier, CF1, CF2, CFB and the switches at the summing node; drawn in Magic |
| hake_txdrive | spice/hake_txdrive.spice | TX drive: a 48 um PMOS to VREF in its own well and an 8 um NMOS to VDC, each behind an inverter |
| hake_channel | spice/hake_channel.spice | the whole channel with the array's rail resistors, input buffers and wire loads |
| hake_ctrl | rtl/hake_ctrl.sv | start-up search and ones counter, run in ngspice through d_cosim and Icarus |

The reading of a conversion of N cycles with code C and a count of ones is 100 fF x C + 250 fF x (2 ones - N + 1) / N, in units of the on-chip 50 fF cell. The benches build their electrodes from the same cell, so every reading is a ratio to it.

## Results

All figures below come from `bash .ci/run` on a clean clone of commit 93887f2 with an empty HOME (35 min 54 s on 8 cores, 29 min of it in the spec check of signoff/hake.toml, and 236 min 46 s of processor time, the user plus system time of `time bash .ci/run`, over the 150 minutes allowed for CI and listed in signoff/pending as ci_time), and doc/datasheet.md gives every row of that run with its corner and source. The channel benches (channel, charge, convert, parasitic, cal, supply) and the stability bench simulate the drawn integrator from its extracted netlist and every other block from its schematic; signoff's table calls such a mixed run "schematic" because not every cell is drawn. The block benches simulate schematics, the model bench runs the Python model beside the transistors, and the logic rows come from Icarus and the routed controller. Each row is the worst value over the corners it runs at: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). The bench's drive and sense lines and cp are kit resistors and capacitors, so at ss_cold the electrode's RC is about 1.35 times the specification's, and the ss_cold rows are judged on that harsher electrode.

| row | limit | worst | where | status |
|---|---|---|---|---|
| function_tt: 128-cycle code after the search, 1.55 pF | within +/-10 fF | -1.17 fF | tt | met (drawn integrator) |
| function: the same at every corner | within +/-10 fF | -1.17 fF | every corner | met (drawn integrator) |
| charge_linearity: fit residual of the step at five inputs | at most 3 fF | 0.103 fF | ff_hot | met (drawn integrator) |
| conversion: 96 cycles at the cal point plus 100 fF | within +/-10 fF | -1.56 fF | every corner | met (drawn integrator) |
| conversion_range (own row): the same at 0.35 and 2.85 pF | within +/-10 fF | +3.65 fF | ss_cold, 2.85 pF | met (drawn integrator) |
| parasitic_shift: 10 pF behind 2 kOhm against none | within +/-8 fF | -6.27 fF | tt | met (drawn integrator); the tt figure is a simulation artefact, see below |
| cal_time and cal_residual at 1.55 pF | 100 us; -25 to 125 fF | 90.5 us; 50 fF | every corner | met (drawn integrator) |
| cal_time_ends and cal_residual_ends at 0.35 and 2.85 pF | 100 us; -25 to 125 fF | 90.5 us; 50 fF | tt | met (drawn integrator) |
| cal_residual_mismatch (own row): 8 mismatch samples at 1.55 pF | -25 to 125 fF | 50 fF in every sample | tt | met (drawn integrator) |
| cal_residual_overload (own rows): 2.35 pF, and 4 mismatch samples at ss_cold | -25 to 125 fF | 50 fF in every run | every corner | met (drawn integrator) |
| amp_gain_lv, 40 samples at -40 and 85 C | at least 60 dB | 66.6 dB | ss_cold, 85 C | met (schematic) |
| amp_swing_lv, 40 samples at -40 and 85 C | at least 0.5 V | 0.563 V | ss_cold, 85 C | met (schematic) |
| pm_phase1, hold phase | at least 55 deg | 92.0 deg | ss_cold | met (drawn integrator) |
| pm_phase2, integrate phase | at least 55 deg | 101.6 deg | ss_cold | met (drawn integrator) |
| supply_current at 1 MHz | at most 100 uA | 83.3 uA | tt | met (drawn integrator) |
| model_agreement: five-point step, model against transistors | at most 4 fF | 0.938 fF | tt | met (model) |
| noise_256 (stretch): 256-cycle conversion, estimated from .noise | at most 1 fF | 0.096 fF | tt | met (model) |
| logic_bench and logic_reset | 0 failures; 0 unknown outputs | 0; 0 | Icarus | met (RTL) |
| flow_setup, flow_hold, flow_violations | slack at least 0 ns; no violation | 2.709 ns; 0.251 ns; 0 | slow and fast views | met (routed) |
| parasitic_30p (stretch) | within +/-8 fF | -44.5 fF | tt | missed, gates nothing |

The conversion readings are quantized in steps of 5.2 fF (twice CFB over 96 cycles), so most corners give the same value; an earlier run of this design read one step lower at tt and 1.55 pF. Runs of the same circuits also differ slightly from one clean clone to the next: three earlier CI runs with the same circuits and benches, of commits 63842ad, c2ec911 and 0eeae95, gave charge_linearity 0.113, 0.102 and 0.100 fF, parasitic_shift 2.05, 2.02 and 2.03 fF (at ff_hot), the stretch row parasitic_30p -53.1, -44.6 and -44.5 fF, and model_agreement 0.939 fF each time; every other figure of the table was the same in all four runs. The tt figure of parasitic_shift in the run of 93887f2 comes from the simulation, not the circuit. In the cycle from 119.0 us of that bench the integrator reset R stayed high through phase 1 with INTRST low, the trapezoidal-rule event of the hake-sense design review (Design failures met on the way, "Spurious integrator reset under the trapezoidal rule"), and that cycle's step read 9 % high. The same deck, run by hand in the compatibility mode that signoff's runs select (ngbehavior=hsa, which gives -6.27 fF again with the trapezoidal rule), read 1.08 fF with gear integration and had no extra reset. The bench's reading also counts the cycle in which the cp switch opens, three quarters of the way through it and after the middle where the setting is read, among the cycles with cp. Without that cycle the shift reads -0.77 fF at ff_hot, -0.88 fF at ss_cold, -0.64 fF at tt with gear and -7.96 fF in the tt run with the extra reset. Neither has been changed yet; both are listed in signoff/pending (spurious_reset, parasitic_switch_cycle). The project's own rows on the block benches are all met in the run of 93887f2: the non-overlap gaps (13.99 to 24.99 ns), the switch order at each phase end and at the end of the reset (at least 0.118 ns), the TX dead time (at least 13.7 ns, with no overlap), the reset timing sweep (no overwritten or unforced decision), the comparator's offset over 20 mismatch samples (9.57 mV worst against 23 mV) and its decision time (5.75 ns at ss_cold, 6.34 ns worst over 20 samples there, against 6.9 ns), its decisions and set input, the bias headrooms and settling, the array's bits against cells of their own kind (within 0.004 fF), the controller's co-simulation, and the routed controller's KLayout DRC and electrical checks. signoff/hake.toml ends in SIGNOFF OPEN: its 49 rows pass, and three of its four planted faults are caught (the VBNC diode at minimum width by amp_swing_lv, the array's bit 1 copied from bit 0 by model_agreement, the controller's keep test written as more than 8 by logic_bench). The amplifier's current source at twice its multiplier is no longer caught by supply_current, because the channel benches take the drawn amplifier and signoff refuses an extraction that does not match the patched schematic; it is listed in signoff/pending, and the same slip is caught by LVS in the integrator's own configuration, which ends in SIGNOFF PASS.

The channel bench took 557 s of analysis at ss_cold on one thread for the circuits of commit cfcd018, over the 4 minutes set for any bench at one corner, and is listed as open with the attempts to shorten it. The crossings of the corners are recorded in doc/crossings.rst.

## Layout

The integrator core is drawn by layout/hake_integrator.tcl, a Magic script that places the kit's device cells and draws the wiring by hand. `make layout` draws it and runs Magic's DRC, KLayout's DRC deck on one thread, netgen LVS against the schematic and a capacitance-only extraction, all into build/layout. The extraction uses a copy of the kit's Magic technology file in which the MIM's plane lies between metal3 and metal4, because the kit's file does not let the top plate shield metal4 from metal3 and counts the metal4 inside every MIM as wiring (4 to 7 % more on CF1, CF2 and CFB), and it joins the fingers of each device into one instance with m. The core measures 124.0 x 100.55 um (12,468 um2, the area figure of signoff/hake_integrator.toml in the CI run of 63842ad). In every amplifier row the replica sits in the middle, and in the input row it is split in two among sixteen units of the input device, with a dummy at each end. The five CFB cells stand in a row with a dummy cell at each end, in alternating orientation, so that bottom-plate stubs face each other on shared plates and top plates face each other across a gap with no metal3 in it. That keeps the wiring between G and FBP to 3.5 fF (1.4 % of CFB), which matters because every reading is in units of CFB. The switches sit directly above the input row's G track and their gates leave upward on metal4, so only spacing separates G from the clock lines (0.63 to 0.73 fF of coupling each in the capacitance-only netlist that `make layout` writes).

![integrator core](doc/integrator_layout.png)

signoff/hake_integrator.toml signs off the drawn core alone: DRC, LVS, the extracted netlist and the hold-phase phase margin on it (92.0 deg worst, at ss_cold). In the CI run of 63842ad it ends in SIGNOFF PASS, with two planted faults caught by LVS (the replica's drains on the main cascode node, and the amplifier's current source at twice its multiplier in the schematic). signoff/hake.toml lists the same extracted netlist, so every channel bench simulates the drawn core.

## Model

model/ is the channel's error and noise model in Python. It steps the modulator cycle by cycle, writing the charge balance at G for each phase with finite amplifier gain (leakage and the parasitic gain error of the capacitance at G), the wiring between G and O, the replica's and the comparator's offsets, the switches' charge, the share of the electrode's and the array's charge still in flight at each phase end, and a seeded noise charge sized from .noise. Every parameter comes from block simulations made in the same call at the same corner: the MIM cells, the amplifier bench, the comparator bench, a .noise run in each phase, and fixed-code runs of the whole channel for the charge in flight and the switches' charge. The model bench then reads the five-point charge step from the model and from the transistors (the charge bench's circuit at the model's code) and prints their worst difference (model_agreement) and the noise of a 256-cycle conversion (noise_256). ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate from .noise. In the CI run of 63842ad the model and the transistors agree within 0.939 fF at tt, and the noise of a 256-cycle conversion is 0.096 fF. The long records run on the model alone: the reading over the residual at 96 and 128 cycles (doc/model_reading.rst), which misses CFB/N by the 1.39 % that CFB's wiring adds and is listed as open, and the search threshold across a code boundary (doc/model_threshold.rst), which is met.

## Controller

hake_ctrl is checked in two ways besides the channel benches, which run it in ngspice through d_cosim. The ctrl bench (`make logic`, benches/logic) compiles it with Icarus against a behavioural channel that keeps the transistor channel's timing: the strobe on the rising clock edge, BIT 20 ns later, INTRST resampled on the falling edge and the first decision after a reset forced to one. The testbench works out its own expected search and counts and checks the search at 1 fF either side of all 31 code boundaries with 0 and +/-23 mV of comparator offset, a sweep of r across the boundaries of codes 16 and 15 in 1 fF steps (the code must flip within 2 fF of r = 0), conversions of 96, 128 and 256 cycles, a start during a conversion, and a reset in every state. The reset test starts from unknown inputs and asserts rst_n again in every state, and counts every output that is not 0 or 1 afterwards. In the CI run of 63842ad it made 1761 checks with no failure, and the reset test found no unknown output.

`make flow` takes hake_ctrl through the stock sky130hd OpenROAD flow into build/flow (flow/run.sh), stopping after the routed and filled block because the flow's own `make lvs` fails as installed. It then counts the router's DRC violations on the final database, antenna violations and unrouted nets, runs the platform's KLayout DRC, and times the routed netlist with OpenSTA one corner at a time (ss at 1.60 V and ff at 1.95 V, both -40 C, the kit's nearest views to the supply range) with a 5 % derate on the clock at 1 MHz. In the CI run of 63842ad the block has 238 logic cells and no violation, with a worst setup slack of 2.709 ns (slow view; 4.363 ns at the fast one) and a worst hold slack of 0.251 ns (fast view; 0.324 ns at the slow one).

![routed controller](doc/hake_ctrl_routed.png)

## Using it

Two commands cover normal use, the first at the typical corner and the second for every check:

    make channel CORNER=tt VDD=1.8 TEMP=27
    make test

`make layout` draws the integrator core and checks it (DRC, LVS and the extracted netlist in build/layout), and `make extract` runs the channel bench at typical on that extracted core; `make all`, `make test` and the bench targets build the layout first, because signoff/hake.toml simulates the drawn integrator. `make channel` runs the channel and charge benches together and prints the charge step at five inputs and one closed-loop code. `make cal CX=1.55p` runs the start-up search alone, and `make mc CORNER=ss VDD=1.62` runs the 40 fixed-seed mismatch samples of the amplifier. A bad CORNER, VDD, TEMP or CX stops with a message.

`make test` runs the short known-answer tests of the project's own measurement code and then `signoff run` on each configuration in signoff/. The `signoff` tool is required: it is the project's sign-off, it runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints.

`make logic` runs the controller's testbench and reset test in Icarus (logs in build/logic), and `make flow` takes the controller through the OpenROAD flow and times it. `make model` runs the error and noise model's bench at typical into build/model: its block simulations, the model and the transistors' five-point charge step, and prints the agreement and the noise of a 256-cycle conversion. `make model_reading` and `make model_threshold` run the model's long records (the reading over the residual, the search threshold across a code boundary) and write their plots and figures into doc/. `make datasheet` writes doc/datasheet.md and its plots from the runs that the last `make test` left in build/signoff, and stops if they are missing.

The tools are those of the machine image: ngspice 45 with its d_cosim libraries for Icarus Verilog, Icarus Verilog 13, xschem with the sky130A kit under PDK_ROOT, Magic, Netgen, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, Python 3 with NumPy, and signoff. The plots of `make datasheet` and of the model's records need matplotlib (`python3 -m pip install matplotlib`); CI does not draw them. `bash .ci/run` installs what is missing and runs the whole check from a clean build.

## Documents

The design review and the notes on design failures are in doc/design_review.rst, the datasheet in doc/datasheet.md, and the runs at the crossings of the corners in doc/crossings.rst.
