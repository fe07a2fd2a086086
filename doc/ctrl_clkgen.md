# Control logic and clock generator

pbp_ctrl turns the enable pin into the power-down, reset and clock-enable signals of the filter, registers the centre-frequency code fsel and decodes it into the bank enables, and pbp_clkgen turns the gated clock into the two non-overlapping phases, their delayed copies and the inverses of all four. pbp_ctrl is SystemVerilog (`rtl/pbp_ctrl.sv`) that is synthesised onto sky130_fd_sc_hd. Its kit cells are simulated at transistor level in the power-down bench and in two short benches of pbp_ctrl with pbp_clkgen, and its synthesised netlist runs event-driven in every other whole-filter transient (see below). pbp_clkgen is an xschem leaf (`cells/pbp_clkgen.sch`) of 1.8 V kit transistors.

## Sequence

en is asynchronous to clk. The clock is ANDed with en in the first gate of pbp_ctrl, so while en is low no flip-flop and no node of pbp_clkgen toggles, even though clk keeps running. pd is en through an inverter. Every flip-flop is cleared or set directly by en, so pd, rst, clk_en and the bank enables act within a few nanoseconds of en falling.

When en rises, a two-flop synchroniser raises clk_en on the second rising edge of the gated clock. A three-bit counter then counts N_RST = 8 clock periods with the phases running and the integrators still shorted, and rst falls at the eighth rising edge. If en rises while clk is high, the gated clock rises with en, and that edge counts as the first.

| Mode | en | pd | clk_en | rst | p1, p1d | p2, p2d | Bank enables |
|---|---|---|---|---|---|---|---|
| Power-down | low | high | low | high | held high | held low | code 0, every bank engaged |
| Synchronising (up to 2 edges) | high | low | low | high | held high | held low | code 0 |
| Flushing (8 periods) | high | low | high | high | high while clk is high | high while clk is low | loaded from fsel |
| Active | high | low | high | low | high while clk is high | high while clk is low | held |

rst_b is always the inverse of rst, and p1_b, p1d_b, p2_b and p2d_b are the inverses of their phases. clk_en rises at a rising clk edge, while p1 is already high, so the first phase that runs is a whole φ1.

## Code register

fsel is asynchronous and may change at any time. Each bit passes a two-flop synchroniser on the gated clock, cleared while en is low. A two-flop code register, also cleared while en is low, takes the synchronised code only while rst is high, and every load restarts the count of N_RST periods. The banks therefore switch only while every integrating capacitor is shorted, and never at the edge where rst falls. The bank enables are a thermometer decode of the register, each with its inverse:

| Code | bank1 | bank2 | bank3 | Integrating capacitors |
|---|---|---|---|---|
| 0 | 1 | 1 | 1 | fixed part and all three banks |
| 1 | 1 | 1 | 0 | bank 3 dropped |
| 2 | 1 | 0 | 0 | banks 2 and 3 dropped |
| 3 | 0 | 0 | 0 | fixed part alone |

Power-down leaves the register at code 0, so every bank is engaged while en is low, whatever fsel shows. A wake-up at code k loads the register at the third rising edge of the gated clock, when the synchronised code first differs from the cleared register, and rst falls N_RST periods after that load, one period later than at code 0.

When the synchronised code differs from the register while the filter runs, pbp_ctrl raises rst at the next rising clk edge and repeats the wake-up count, loading the new code on the way. Counted in rising clk edges after fsel changes:

| Edge | Action |
|---|---|
| 1 | First synchroniser stage takes the new code |
| 2 | Second stage takes it |
| 3 | rst rises, the count restarts |
| 4 | The register loads and the banks switch |
| 4 + N_RST = 12 | rst falls |

So rst rises 40 to 60 µs after fsel changes and falls 220 to 240 µs after it, and the output then settles as it does after en rises. A code that changes again while rst is high loads three edges after the change and restarts the count, so two bits that arrive a period apart may load one after the other under one reset, which is harmless. When en falls during a code change, the register is cleared with everything else.

## Power-up

en must be low while vdd ramps. The clears and the set of every flip-flop come from en alone, so with en low the power-up state is defined (pd, rst high, clk_en low, code 0).

If en is already high while vdd ramps, the 12 flip-flops start in whatever state the ramp leaves. Most such states still pass through rst, because either rst is already high or a synchroniser stage or the code register differs from fsel, which raises rst within two periods. A start with rst low and the code register and both synchroniser stages already at fsel does not. The filter then runs from integrators that were never emptied, and stays so until fsel changes or en falls once. Such a start equals normal running after a reset, so no change of the logic alone can remove it, and only en low during the ramp avoids it. The reset test enumerates every start and finds 128 of them (see Logic bench and reset test).

## pbp_ctrl

| Port | Direction | Description |
|---|---|---|
| clk | input | 50 kHz clock, may run while en is low |
| en | input | Enable, active high |
| fsel1, fsel0 | input | Centre-frequency code fsel[1:0], asynchronous to clk |
| pd | output | Power-down, inverse of en |
| rst | output | Integrator reset, high while en is low, for 8 periods after clk_en and for 8 periods after each load of the code register |
| rst_b | output | Inverse of rst |
| clk_en | output | Runs the phases of pbp_clkgen |
| clk_gated | output | clk AND en, the clock of pbp_clkgen |
| bank1, bank2, bank3 | output | Bank enables, high where the bank is engaged (see Code register) |
| bank1_b, bank2_b, bank3_b | output | Inverses of the bank enables |

Synthesis (`python3 scripts/synth_ctrl.py`) runs Yosys with the typical Liberty and writes `build/ctrl/pbp_ctrl.v` and `build/ctrl/pbp_ctrl.spice`. The SPICE subcircuit is `.subckt pbp_ctrl clk en fsel1 fsel0 pd rst rst_b clk_en clk_gated bank1 bank1_b bank2 bank2_b bank3 bank3_b vdd vss`, with each cell's pins in the order of the kit's SPICE netlist. The pins follow the port order of the RTL, and the fsel bus is written as one pin per bit, most significant first. The script stops if the pin order differs from this one or if the design needs more than twelve flip-flops. Power-management cells (lpflow), probe cells and tie cells are excluded. The first stage of the enable synchroniser samples en rather than a constant, so the netlist contains no tie cell.

| Cell | Count | Use |
|---|---|---|
| sky130_fd_sc_hd__and2_0 | 1 | Clock gate, en AND clk |
| sky130_fd_sc_hd__clkinv_1 | 5 | pd, rst_b, bank1_b, bank2, bank3 |
| sky130_fd_sc_hd__or2_0 | 1 | bank3_b |
| sky130_fd_sc_hd__dfrtp_1 | 11 | Enable synchroniser (2), code synchronisers (4), code register (2) and counter (3), reset by en |
| sky130_fd_sc_hd__dfstp_1 | 1 | rst, set by en |
| sky130_fd_sc_hd__nand2_1 | 4 | bank1 (1), code compare, load and count (3) |
| sky130_fd_sc_hd__xnor2_1, mux2_1, o21ai_0, a21o_1, a21oi_1, and3_1, and4_1, nor2_1, nor3_1, nor3b_1 | 13 | Code compare, load and count |

The code register's high bit drives bank2_b directly, and Yosys names the net bank2_b throughout the netlist.

## pbp_ctrl in whole-filter transients

The gain, THD, wake and supply benches include `build/ctrl/pbp_ctrl_cosim.spice` in place of the kit-cell netlist. It defines `pbp_ctrl` with the same pins in the same order as the kit-cell subcircuit, and holds one instance of `pbp_ctrl_events` from `build/ctrl/pbp_ctrl_events.spice`, which has that pin order too. There the synthesised netlist `build/ctrl/pbp_ctrl.v`, the one the flow places, runs in Icarus through ngspice's d_cosim with the kit's functional Verilog models (`primitives.v` and `sky130_fd_sc_hd.v`). `make cosim` runs `scripts/ctrl_cosim.py`, which takes the pin order from `build/ctrl/pbp_ctrl.spice`, writes a wrapper with one input vector (clk, en, fsel1, fsel0) and one output vector (the eleven outputs in pin order), compiles it with `iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.001` into `build/ctrl/pbp_ctrl.vvp`, and writes both subcircuits. The first node of each bracketed list in the deck is the vector's most significant bit.

Bridges sit only at pbp_ctrl's own pins. Every value in the chain below is read from the kit's Liberty by the script, and each parameter line of the generated file names its source.

| Stage | Element | Value | Liberty source |
|---|---|---|---|
| Input pins | capacitor to vss | en 49.6 fF, clk 1.6 fF, fsel1 and fsel0 2.0 fF at tt | sum of the input pin capacitances that each net drives |
| Input threshold | adc_bridge | vdd/2, 1 ps | input_threshold_pct_rise and _fall (50 %) |
| Logic | d_cosim | 1 ps, and 1 ps per flip-flop in the functional model | none, kept short so that the arcs below carry the delay |
| Delay | d_buffer, or d_inverter for the outputs that are high in power-down | each output's latest path through the netlist, its last stage at the table's smallest load (0.5 fF) | cell_rise, cell_fall |
| Edge | dac_bridge from 0 to vdd | the last stage's transition at the smallest load, 20 to 80 % scaled to full swing | rise_transition, fall_transition |
| Drive | series resistor | delay slope over the four largest loads of every arc of the driving pin, averaged, divided by ln 2 | cell_rise, cell_fall |
| Output pins | capacitor to vss | the input pins inside pbp_ctrl on each output net | capacitance |

The script walks back from each output edge through the cells that drive it. At a combinational cell it follows the timing sense of each arc, and at a flip-flop it takes the clock arc and the clear or preset arc and keeps the later. Every inner stage is looked up at the pin capacitance that its net drives, with the transition of the stage before it, and the path stops at an input pin. The input transition of every lookup on an input pin is the table's largest (1.5 ns), because the benches' 10 ns edges (6 ns from 20 to 80 %) lie beyond it. The Liberty corner follows the supply, because a deck sees only vdd and the temperature: ss_n40C_1v60 below 1.71 V (ss_cold), ff_100C_1v95 above 1.89 V (ff_hot) and tt_025C_1v80 between. The kit has no library at 0 C and 1.62 V or at 70 C and 1.98 V, so ss_cold takes a colder and ff_hot a hotter library than the corner.

| Output | Latest path | Rise, fall at tt (ns) | ss_cold (ns) | ff_hot (ns) | Drive tt, ss, ff (kΩ) |
|---|---|---|---|---|---|
| pd | clkinv_1 | 0.127, 0.118 | 1.350, 0.984 | 0.001, 0.121 | 9.1, 14.4, 7.2 |
| clk_gated | and2_0 (A for rise, B for fall) | 0.206, 0.571 | 1.378, 2.717 | 0.060, 0.359 | 10.8, 20.5, 8.0 |
| clk_en, bank2_b | and2_0, dfrtp_1 CLK to Q | 0.803, 0.842 | 2.651, 3.067 | 0.475, 0.496 | 6.2, 10.8, 4.7 |
| rst | and2_0, dfstp_1 CLK to Q | 0.979, 0.842 | 3.463, 2.676 | 0.556, 0.507 | 7.6, 15.0, 5.4 |
| rst_b | rst, clkinv_1 | 0.956, 1.157 | 2.873, 3.842 | 0.590, 0.680 | 6.8, 12.2, 5.3 |
| bank1 | code register, nand2_1 | 0.966, 0.930 | 3.403, 2.909 | 0.584, 0.558 | 8.1, 15.6, 5.8 |
| bank1_b | bank1, clkinv_1 | 0.978, 1.021 | 2.995, 3.508 | 0.591, 0.624 | 6.9, 12.2, 5.3 |
| bank2 | code register, clkinv_1 | 0.945, 0.932 | 3.366, 2.911 | 0.566, 0.565 | 6.8, 12.2, 5.3 |
| bank3_b | code register, or2_0 | 0.975, 1.097 | 2.991, 3.746 | 0.591, 0.656 | 11.4, 21.3, 8.4 |
| bank3 | bank3_b, clkinv_1 | 1.160, 1.043 | 3.867, 3.127 | 0.696, 0.639 | 6.9, 12.2, 5.3 |

At ff_hot the Liberty gives the inverter of pd a negative rise delay (-0.025 ns) for the slow input edge, and the script takes 1 ps, the least that XSPICE accepts. Taking the later of the clock and the clear or preset arc delays the edges that en falling causes by at most 0.15 ns (clk_en at tt), which is negligible against the 20 µs period.

d_cosim holds every output at 0 through the operating point and until Icarus first reports. pd, rst, bank1, bank2 and bank3 therefore leave the wrapper inverted and are inverted back in the subcircuit, so the filter starts in power-down (pd, rst and the bank enables high, their inverses, clk_en and clk_gated low) from t = 0.

Every run prints two warnings that an output was scheduled with an impossible delay, at the first time step (0.1 ns). They are harmless, and you can ignore them. d_cosim in ngspice 45 passes the inputs to Icarus at t = 0 but runs it only once the first time step has been accepted. Icarus then settles the netlist from its initial x and reports twice: at 0 ps, with most outputs still x, and at 1 ps, after the unit delays of the functional models, with all eleven at 0. d_cosim can't schedule these reports about 100 ps in the past, so it warns and schedules each 1 ps after the current time. ngspice cuts the step that carries the first report back to the breakpoint that d_cosim sets, which discards that report. The second equals the zeros held since the operating point, so no output changes. The event record (eprint) of the eleven d_cosim outputs shows this in `benches/wake.sp` cut to 0.2 ms at tt, run on the deck that `signoff sim signoff/potbandpass.toml wake --corner tt` writes (12 s): the first entry after t = 0 is pd falling as en rises at 53 µs. A probe module under d_cosim whose first output is 1 at 0 ps and 0 from 1 ps, and whose second is 1 from 0 ps, shows the same at a 1 ns first step. The first output never leaves 0, and the second rises 1 ps after the step. So every value that Icarus settles to at t = 0 reaches the pins one time step late, which is harmless only because no output of the wrapper is high in power-down. Keep it so when you add an output.

Some edges also print that the XSPICE time is behind the co-simulation by less than 1 ps, because a flip-flop of the functional model switches 1 ps after its clock. Neither message counts as an error.

Two things are left out. The output bridges drive from ideal levels, so pbp_ctrl's own supply current and the charge into its output loads do not flow in vdd. The supply bench therefore misses the pbp_ctrl share, 0.008 µA at tt in `benches/clkgen_check.sp`, and the charge into the clock input of pbp_clkgen, under 1 nA, which is less than 0.1 % of the 12 µA limit. The bridges also drive against ground, so vss must be the ground node, which it is in every bench.

ngspice lowers trtol to 1 for the whole circuit whenever an XSPICE device is present, which roughly doubles the time points. `[spice] init` in `signoff/potbandpass.toml` sets `xtrtol` to keep the usual value (see Simulation time).

## pbp_clkgen

Port order is `vdd vss clk clk_en p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b`, where clk is pbp_ctrl's clk_gated. A NAND of the inverted clock and clk_en makes the φ1 request, which is therefore high whenever clk is high or clk_en is low, and an inverter makes the φ2 request. Each phase starts from a NOR of the other phase's request and the other phase's busy signal. The busy signal comes from the delayed phase output (p1d or p2d) through a slow inverter, a 0.42/15 PMOS charging a 4/4 PMOS gate capacitor, so a phase can rise only 100 to 210 ns (ff_hot to ss_cold) after the delayed phase of the other side has fallen. The delayed phases come from a second, shorter delay of the same kind (0.42/4 into 2/2), which acts on the falling edge only. p1d therefore rises within 2 ns of p1 and falls 9 to 20 ns after it, so the summing-side switches open first.

Because the hold state comes from the φ1 request, a clk_en that falls in φ2 also passes through the non-overlap delay before φ1 returns.

Each output has its own inverter, nfet 0.84/0.15 with pfet_01v8_hvt 1.68/0.15. A true phase and its inverse are one small inverter apart, about 0.1 ns. Logic PMOS devices are pfet_01v8_hvt, because pfet_01v8 at L = 0.15 µm leaks about 30 nA per µm of width at ff_hot. The inverters that sense the slow nodes have L = 1 µm to limit the crowbar current during the ramps.

## Testbench

`benches/clkgen_check.sp` runs the synthesised pbp_ctrl, with kit cells at transistor level, into pbp_clkgen. clk (50 kHz) and en are driven through 1 kΩ with 10 ns edges, fsel is held at code 0 through 1 kΩ, every phase output is loaded with 100 fF, and rst, rst_b, pd and the six bank enables with 50 fF each. en is low for 217 µs with clk running, rises 2 µs into a low half-period of clk, and falls at 790 µs while clk is high. The deck includes no models or cells. You prepend a header after its title line that sets `.param vdd`, `.temp`, the kit's `.lib` at the corner, and includes `sky130_fd_sc_hd.spice`, `build/ctrl/pbp_ctrl.spice` and `build/netlist/pbp_clkgen.spice`. The clock generator netlist is written by xschem with the kit's xschemrc.

Non-overlap is counted between the last phase of one side to switch off and the first phase of the other side to switch on. A true phase counts as off below 10% of vdd and an inverse as off above 90%, and either counts as on from the same levels, so the figure is conservative. The deck takes the smallest value over five periods after reset and exits non-zero if any measurement fails.

The deck sets `.options reltol=1e-4 chgtol=1e-17` with a 20 ns maximum step. With the default chgtol of 10 fC, which is larger than the gate charge of a small kit cell, ngspice takes time steps of several nanoseconds across a clock edge and the flip-flops pass data on both edges. Those settings are too slow for a 10 ms whole-filter run, so the whole-filter transients run the synthesised netlist event-driven instead.

### Kit cells against the event-driven netlist

`benches/ctrl_sequence.sp` (bench ctrl_sequence in `signoff/potbandpass.toml`) runs two copies of pbp_ctrl side by side, each driving its own pbp_clkgen from the same clock, enable and code: the kit cells at transistor level and the event-driven netlist of the whole-filter benches. clk, en, fsel1 and fsel0 reach each copy through their own 1 kΩ with 10 ns edges. fsel reads 3 in power-down and drops to 0 at 8 µs, en rises 3 µs into a low half period at 13 µs, and fsel moves to 3 at 205 µs, 5 µs after the release, while clk is high. rst then rises at 260 µs, the register loads at 280 µs and the run stops at 320 µs, two periods after the load. Phases are loaded with 100 fF and rst, rst_b, pd and the bank enables with 50 fF. The deck sets `reltol=1e-4` and `chgtol=1e-17` in `.option` lines with a 20 ns maximum step, the settings under which the kit cells count right.

`benches/ctrl_sequence.py` reads both copies and prints these figures:

| Figure | Meaning |
|---|---|
| COPY_release_periods | Time from en rising to the first fall of rst, in clock periods |
| COPY_rst_rises_after_release | Rising edges of rst after that fall, 1 for the code change of this run |
| COPY_missing_pulses, COPY_extra_pulses | Rises of p1 and p2 missing or extra, counted half period by half period |
| COPY_bank_errors | Bank enables at an undefined level or equal to their inverse in the middle of a half period, wrong in power-down (code 0) or at the end of the run (the code on fsel), and bank edges in power-down or while rst is low |
| level_mismatches | rst and bank enables that differ between the copies in the middle of a half period |
| pulse_errors | Sum of the missing and extra pulses and bank errors of both copies and the level mismatches |

Each falling clk edge after clk_en must start exactly one p2 pulse and each later rising edge one p1 pulse, and no phase may rise before. pulse_errors is the figure that sign-off can hold to 0. The script exits non-zero when a signal is missing or garbled, when rst is never released, when en rises before the first sample, or when the run ends less than five periods after the last code change.

| Figure (kit cells, event-driven) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Release after en (clock periods) | 9.35, 9.35 | 9.35, 9.35 | 9.35, 9.35 |
| rst rising after its release | 1, 1 | 1, 1 | 1, 1 |
| Missing and extra phase pulses, bank errors | 0, 0 | 0, 0 | 0, 0 |
| Level mismatches, pulse_errors | 0, 0 | 0, 0 | 0, 0 |
| clk_en rising (µs) | 40.0054, 40.0059 | 40.0066, 40.0078 | 40.0049, 40.0055 |
| rst falling (µs) | 200.0056, 200.0062 | 200.0069, 200.0084 | 200.0051, 200.0058 |
| rst rising after fsel moves (µs) | 260.0059, 260.0064 | 260.0075, 260.0092 | 260.0054, 260.0058 |
| First and last bank edge (µs) | 280.0058 to 280.0067, 280.0061 to 280.0064 | 280.0073 to 280.0089, 280.0082 to 280.0088 | 280.0053 to 280.0059, 280.0057 to 280.0059 |
| First p2 rising (µs) | 50.1582, 50.1578 | 50.2398, 50.2408 | 50.1176, 50.1171 |
| CPU time of the run (s) | 158 | 192 | 181 |

The two copies agree within 1.7 ns on every edge at every corner. These are schematic figures from `signoff sim signoff/potbandpass.toml ctrl_sequence --corner C --samples 0 -j 1` at each corner, with at most one other simulation running on the machine.

## Results

Schematic figures from `benches/clkgen_check.sp` at the project corners, with the netlist of twelve flip-flops. The deck was run with `signoff sim` under a configuration of kind models that lists pbp_clkgen, includes `build/ctrl/pbp_ctrl.spice` after the title line and sets gear integration, as `scripts/run_crossings.py` writes it. Each run took about 7 minutes of CPU.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Non-overlap, φ1 to φ2 (ns) | 136.9 | 209.8 | 100.3 |
| Non-overlap, φ2 to φ1 (ns) | 136.9 | 209.8 | 100.3 |
| p1d fall after p1 fall (ns) | 12.9 | 19.4 | 9.5 |
| Narrowest p1, p2 at 50% (µs) | 9.85 | 9.77 | 9.89 |
| Slowest 10 to 90% edge into 100 fF (ns) | 1.27 | 1.86 | 1.12 |
| en rising to clk_en (µs) | 28.0 | 28.0 | 28.0 |
| en rising to rst falling (µs) | 188.0 | 188.0 | 188.0 |
| en falling to rst, pd, clk_en (ns) | 2.2, 1.9, 1.5 | 3.9, 3.3, 2.7 | 1.7, 1.0, 1.2 |
| Power-down current, pbp_ctrl (nA) | 0.54 | 0.39 | 2.23 |
| Power-down current, pbp_clkgen (nA) | 0.06 | 0.05 | 0.31 |
| Active current, pbp_ctrl (µA) | 0.008 | 0.007 | 0.015 |
| Active current, pbp_clkgen (µA) | 0.109 | 0.095 | 0.132 |

Power-down current is averaged over 100 to 200 µs with en low and clk running, and active current over 445 to 745 µs (15 whole periods after rst falls), each from the block's own vdd pin. Most of the active current charges the 800 fF of phase loads. The leakage comes from the kit's SPICE models, which give about 0.2 nA per flip-flop at ff_hot, well below the Liberty figure. The six flip-flops of the code logic raised pbp_ctrl's power-down current at ff_hot from 1.19 nA to 2.23 nA.

Two variants of the same deck were run once at ff_hot, with the netlist of six flip-flops that had no code logic. With en rising while clk is high, clk_en followed in 18.0 µs and rst fell 178.0 µs after en. With en falling in φ2, φ1 returned 100.8 ns after p2d had fallen.

## Logic bench and reset test

`python3 benches/logic.py` (bench logic in `signoff/potbandpass.toml`, or `make logic` into `build/logic`) runs two simulations and prints their figures. It exits non-zero when a tool fails or a figure is missing, repeated or garbled.

The RTL bench `benches/logic/pbp_ctrl_tb.sv` runs `rtl/pbp_ctrl.sv` in Verilator with its outputs driving the real-number model `model/pbp_filter_model.sv` (clk_gated, clk_en, pd, rst and bank1 to bank3), at the model's nominal parameters and with its noise off. A reference of the sequence, stepped at every rising edge of clk AND en, gives the expected level of every output, and every output is compared with it just after each clk and en edge. Further checks watch each output edge as it happens:

| Check | Rule |
|---|---|
| clk_en and rst edges | clk_en rises and rst falls only at a rising clk edge, clk_en falls only with en |
| rst rising while en is high | only at a rising clk edge, two to three periods after a change of fsel, and no later than three periods after a change that differs from the banks |
| rst falling | exactly N_RST periods after the last of clk_en rising, rst rising and a load, with the register holding the code on fsel when fsel has been still for more than two periods |
| Bank enables | change only while rst is high, never at the edge where rst rises or falls, and read code 0 whenever en is low |
| Still fsel | after 2·N_RST + 8 still periods with en high, rst is low and the banks hold the code on fsel |
| Output in power-down and reset | stays within 1 mV of its level at the first end of phase 2 while pd or rst is high, whatever the input |
| Quiescent output | near vcm after 30 ms, and within 10 mV of it 4 ms after each wake at vin = vcm |
| Settled gain | 0 dB within 1 dB at 1.36 kHz for code 0 and at 3.85 kHz for code 3, 100 mV peak |
| Rejection at code 0 | the 3.85 kHz tone at least 25 dB below code 3's gain, settled and after each change from code 3 |
| Tone after a wake or a code change | within 0.5 dB of the settled gain, 7 ms after rst falls at code 0 and 3 ms after it at code 3 |

The gain is the amplitude of a least-squares fit of a sine, a cosine and an offset at the tone frequency to the output at the end of every phase 2, over 3 ms at code 0 and 1.5 ms at code 3. The stimulus covers eight offsets of en and of fsel against a rising clk edge (1 ns, 2.5, 5, 9.999, 10.001, 12.5, 15 and 19.999 µs):

| Part | Cases |
|---|---|
| Wakes at vin = vcm | 9 full wakes, 40 en pulses shorter than a period, 8 falls of en during reset |
| Code sequences | 8, each with fsel moving in power-down, a wake at a code other than 0, a change while running, a change under reset, the two bits a period apart, and en falling after a load |
| Tone of 100 mV peak | settled gains, 8 changes from code 0 to 3 and back at 3.85 kHz, 8 wakes at 1.36 kHz |
| Changes around the release | 48, fsel moved 0 to N_RST + 3 periods after rst rose on a change, at four of the offsets, each followed by a still stretch |
| Random walk | 400 steps from a fixed-seed generator, each a change of fsel (75 %), en low for one to four periods (10 %) or a still stretch (15 %), at a random offset |

The reset test `benches/logic/reset_tb.sv` runs the synthesised netlist `build/ctrl/pbp_ctrl.v` in Icarus with the kit's functional models and unit delays, in two copies. The first has en low from time 0 and fsel at code 3. Its outputs are printed after three periods, and any that reads x or z counts in reset_unknowns. It then checks the wake-up sequence, a change to code 2 while running (rst rising at the third edge, the load at the fourth, the release eight periods later) and en falling, and its failures count in bench_failures.

The second copy has en high from power-up, its own clock and its own fsel. For each of the 4 codes, held still, and each of the 4,096 states of the 12 flip-flops, the test loads the state and runs 2·N_RST + 8 (24) clock periods. It samples every flip-flop and output at the start and once per period after the rising edge, which sees every value of rst because rst changes only at that edge. A start whose run never shows rst high counts in en_high_unreset_starts, and the number of starts is printed as en_high_starts. The flip-flops are those of the netlist whose functional model holds state, and they must match the flip-flop and latch cells found by name. `benches/logic.py` writes the listing into `reset_flops.vh` before each run.

Each state is loaded through the flip-flops themselves. D of every flip-flop is forced to its bit and CLK is pulsed, then both are released and every Q is read back. Icarus merges a port with the net outside it, so a forced D also drives that net, and the D of the first enable stage is en itself. The inner reset or set net of each cell is therefore held inactive until en is back high and settled. The run fails when a state does not read back as loaded, when any sample reads x or z, or when en_high_starts is not 4 × 2^12 = 16,384. en_high_unreset_starts states a rule of use, and its row stays a known miss.

| Figure | Value |
|---|---|
| bench_failures | 0 (0 in 537,987 checks of the RTL bench, 0 in 63 gate-level sequence checks) |
| full_wakes, code_changes, tone_checks | 9, 445, 27 |
| release_changes, walk_steps | 48, 400 |
| Settled gain at code 0, 1.36 kHz | +0.032 dB |
| Settled gain at code 3, 3.85 kHz | +0.018 dB |
| Code 0 at 3.85 kHz | -39.72 dB |
| reset_unknowns | 0 (12 flip-flops unknown at time 0) |
| en_high_starts, en_high_unreset_starts | 16,384, 128 (32 at each code: rst low, the code register and both synchroniser stages at fsel, with any count and any state of the enable synchroniser) |

These come from `make logic` on the model with the nominal parameters of the committed plan, which took 24 s with the Verilator build. The reset test took 9 s of it, 7 s of which is the enumeration in vvp. A copy of the netlist whose rst flip-flop is never set by the clock (D of the dfstp_1 tied to 0, so only en low sets rst) gives en_high_unreset_starts = 8,192, every start with rst low, and 14 sequence failures. With the flip-flop cell left out of the kit models' list, the run stops because the flip-flops found by name and by model differ. A copy of the model whose integrators never update fails all 27 tone checks and passes the rest. The planted fault `tests/faults/ctrl_code_loads_at_wake.patch`, in which a change of fsel while running never raises rst, gives bench_failures = 63,970, `tests/faults/ctrl_reset_count_wraps.patch` gives 11,889, and `tests/faults/ctrl_code_loads_at_release.patch`, in which a load at the last count edge takes priority over the release, gives 614. The bench prints its first 200 failures and counts the rest, and a change that never raises rst ends its wait after five periods.
