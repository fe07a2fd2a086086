# Control logic and clock generator

pbp_ctrl turns the enable pin into the power-down, reset and clock-enable signals of the filter, and pbp_clkgen turns the gated clock into the two non-overlapping phases, their delayed copies and the inverses of all four. pbp_ctrl is SystemVerilog (`rtl/pbp_ctrl.sv`) that is synthesised onto sky130_fd_sc_hd. Its kit cells are simulated at transistor level in the power-down bench and in two short benches of pbp_ctrl with pbp_clkgen, and its synthesised netlist runs event-driven in every other whole-filter transient (see below). pbp_clkgen is an xschem leaf (`cells/pbp_clkgen.sch`) of 1.8 V kit transistors.

## Sequence

en is asynchronous to clk. The clock is ANDed with en in the first gate of pbp_ctrl, so while en is low no flip-flop and no node of pbp_clkgen toggles, even though clk keeps running. pd is en through an inverter. Every flip-flop is cleared or set directly by en, so pd, rst and clk_en act within a few nanoseconds of en falling.

When en rises, a two-flop synchroniser raises clk_en on the second rising edge of the gated clock. A three-bit counter then counts N_RST = 8 clock periods with the phases running and the integrators still shorted, and rst falls at the eighth rising edge. If en rises while clk is high, the gated clock rises with en, and that edge counts as the first.

| Mode | en | pd | clk_en | rst | p1, p1d | p2, p2d |
|---|---|---|---|---|---|---|
| Power-down | low | high | low | high | held high | held low |
| Synchronising (up to 2 edges) | high | low | low | high | held high | held low |
| Flushing (8 periods) | high | low | high | high | high while clk is high | high while clk is low |
| Active | high | low | high | low | high while clk is high | high while clk is low |

rst_b is always the inverse of rst, and p1_b, p1d_b, p2_b and p2d_b are the inverses of their phases. clk_en rises at a rising clk edge, while p1 is already high, so the first phase that runs is a whole φ1.

## pbp_ctrl

| Port | Direction | Description |
|---|---|---|
| clk | input | 50 kHz clock, may run while en is low |
| en | input | Enable, active high |
| pd | output | Power-down, inverse of en |
| rst | output | Integrator reset, high while en is low and for 8 periods after clk_en |
| rst_b | output | Inverse of rst |
| clk_en | output | Runs the phases of pbp_clkgen |
| clk_gated | output | clk AND en, the clock of pbp_clkgen |

Synthesis (`python3 scripts/synth_ctrl.py`) runs Yosys with the typical Liberty and writes `build/ctrl/pbp_ctrl.v` and `build/ctrl/pbp_ctrl.spice`. The SPICE subcircuit is `.subckt pbp_ctrl clk en pd rst rst_b clk_en clk_gated vdd vss`, with each cell's pins in the order of the kit's SPICE netlist. The script stops if the design needs more than six flip-flops. Power-management cells (lpflow), probe cells and tie cells are excluded. The first synchroniser stage samples en rather than a constant, so the netlist contains no tie cell.

| Cell | Count | Use |
|---|---|---|
| sky130_fd_sc_hd__and2_0 | 1 | Clock gate, en AND clk |
| sky130_fd_sc_hd__clkinv_1 | 2 | pd and rst_b |
| sky130_fd_sc_hd__dfrtp_1 | 5 | Synchroniser (2) and counter (3), reset by en |
| sky130_fd_sc_hd__dfstp_1 | 1 | rst, set by en |
| sky130_fd_sc_hd__nand2_1, nand3_1, nand4_1 | 3 | Counter enables |
| sky130_fd_sc_hd__xnor2_1 | 3 | Counter increment |
| sky130_fd_sc_hd__a41oi_1 | 1 | Reset release at the terminal count |

## pbp_ctrl in whole-filter transients

The gain, THD, wake and supply benches include `build/ctrl/pbp_ctrl_cosim.spice` in place of the kit-cell netlist. It defines `pbp_ctrl` with the same ports, so `cells/pbp_filter.spice` is unchanged, and holds one instance of `pbp_ctrl_events` from `build/ctrl/pbp_ctrl_events.spice`. There the synthesised netlist `build/ctrl/pbp_ctrl.v`, the one the flow places, runs in Icarus through ngspice's d_cosim with the kit's functional Verilog models (`primitives.v` and `sky130_fd_sc_hd.v`). `make build` runs `scripts/ctrl_cosim.py`, which writes a wrapper with one input and one output vector, compiles it with `iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.001` into `build/ctrl/pbp_ctrl.vvp`, and writes both subcircuits. The first node of each bracketed list in the deck is the vector's most significant bit.

Bridges sit only at pbp_ctrl's own pins. Every value in the chain below is read from the kit's Liberty by the script, and each parameter line of the generated file names its source.

| Stage | Element | Value | Liberty source |
|---|---|---|---|
| Input pins | capacitor to vss | en 28.0 fF, clk 1.6 fF at tt | sum of the input pin capacitances that each net drives |
| Input threshold | adc_bridge | vdd/2, 1 ps | input_threshold_pct_rise and _fall (50 %) |
| Logic | d_cosim | 1 ps, and 1 ps per flip-flop in the functional model | none, kept short so that the arcs below carry the delay |
| Delay | d_buffer, or d_inverter for pd and rst | each output's own arc at the table's smallest load (0.5 fF) | cell_rise, cell_fall |
| Edge | dac_bridge from 0 to vdd | the arc's transition at the smallest load, 20 to 80 % scaled to full swing | rise_transition, fall_transition |
| Drive | series resistor | delay slope over the four largest loads, rise and fall averaged, divided by ln 2 | cell_rise, cell_fall |
| Output pins | capacitor to vss | the input pins inside pbp_ctrl on each output net | capacitance |

The input transition of every lookup on en or clk is the table's largest (1.5 ns), because the benches' 10 ns edges (6 ns from 20 to 80 %) lie beyond it. The flip-flops' clock transition is that of and2_0 loaded by their six clock pins. The Liberty corner follows the supply, because a deck sees only vdd and the temperature: ss_n40C_1v60 below 1.71 V (ss_cold), ff_100C_1v95 above 1.89 V (ff_hot) and tt_025C_1v80 between. The kit has no library at 0 C and 1.62 V or at 70 C and 1.98 V, so ss_cold takes a colder and ff_hot a hotter library than the corner.

| Output | Edge | Arc | tt (ns) | ss_cold (ns) | ff_hot (ns) | Drive tt, ss, ff (kΩ) |
|---|---|---|---|---|---|---|
| pd | rise, fall | clkinv_1 A to Y | 0.127, 0.118 | 1.350, 0.984 | 0.001, 0.121 | 9.1, 14.4, 7.2 |
| clk_gated | rise, fall | and2_0 B to X | 0.201, 0.571 | 1.378, 2.717 | 0.019, 0.359 | 10.8, 20.5, 8.0 |
| clk_en | rise | and2_0, then dfrtp_1 CLK to Q | 0.657 | 2.336 | 0.340 | 6.8, 12.6, 5.0 |
| clk_en | fall | dfrtp_1 RESET_B to Q | 0.693 | 3.067 | 0.438 | |
| rst | rise | dfstp_1 SET_B to Q | 0.887 | 3.463 | 0.500 | 6.9, 13.0, 5.1 |
| rst | fall | and2_0, then dfstp_1 CLK to Q | 0.697 | 2.362 | 0.373 | |
| rst_b | rise, fall | rst, then clkinv_1 A to Y | 0.775, 1.000 | 2.497, 3.702 | 0.428, 0.579 | 6.8, 12.2, 5.3 |

At ff_hot the Liberty gives the inverter of pd a negative rise delay (-0.025 ns) for the slow input edge, and the script takes 1 ps, the least that XSPICE accepts.

d_cosim holds every output at 0 through the operating point and until Icarus first reports. pd and rst therefore leave the wrapper inverted and are inverted back in the subcircuit, so the filter starts in power-down (pd and rst high, rst_b, clk_en and clk_gated low) from t = 0. ngspice then prints two warnings that an output was scheduled with an impossible delay, when Icarus reports its first values at the first time step. They change no output. Some edges also print that the XSPICE time is behind the co-simulation by less than 1 ps, because a flip-flop of the functional model switches 1 ps after its clock. Neither message counts as an error.

Two things are left out. The output bridges drive from ideal levels, so pbp_ctrl's own supply current and the charge into its output loads do not flow in vdd. The supply bench therefore misses the pbp_ctrl share, 0.004 µA at tt in `benches/clkgen_check.sp`, and the charge into the clock input of pbp_clkgen, under 1 nA, which is less than 0.1 % of the 12 µA limit. The bridges also drive against ground, so vss must be the ground node, which it is in every bench.

ngspice lowers trtol to 1 for the whole circuit whenever an XSPICE device is present, which roughly doubles the time points. `[spice] init` in `signoff/potbandpass.toml` sets `xtrtol` to keep the usual value (see Simulation time).

## pbp_clkgen

Port order is `vdd vss clk clk_en p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b`, where clk is pbp_ctrl's clk_gated. A NAND of the inverted clock and clk_en makes the φ1 request, which is therefore high whenever clk is high or clk_en is low, and an inverter makes the φ2 request. Each phase starts from a NOR of the other phase's request and the other phase's busy signal. The busy signal comes from the delayed phase output (p1d or p2d) through a slow inverter, a 0.42/15 PMOS charging a 4/4 PMOS gate capacitor, so a phase can rise only 100 to 210 ns (ff_hot to ss_cold) after the delayed phase of the other side has fallen. The delayed phases come from a second, shorter delay of the same kind (0.42/4 into 2/2), which acts on the falling edge only. p1d therefore rises within 2 ns of p1 and falls 9 to 20 ns after it, so the summing-side switches open first.

Because the hold state comes from the φ1 request, a clk_en that falls in φ2 also passes through the non-overlap delay before φ1 returns.

Each output has its own inverter, nfet 0.84/0.15 with pfet_01v8_hvt 1.68/0.15. A true phase and its inverse are one small inverter apart, about 0.1 ns. Logic PMOS devices are pfet_01v8_hvt, because pfet_01v8 at L = 0.15 µm leaks about 30 nA per µm of width at ff_hot. The inverters that sense the slow nodes have L = 1 µm to limit the crowbar current during the ramps.

## Testbench

`benches/clkgen_check.sp` runs the synthesised pbp_ctrl, with kit cells at transistor level, into pbp_clkgen. clk (50 kHz) and en are driven through 1 kΩ with 10 ns edges, every phase output is loaded with 100 fF and rst, rst_b and pd with 50 fF. en is low for 217 µs with clk running, rises 2 µs into a low half-period of clk, and falls at 790 µs while clk is high. The deck includes no models or cells. You prepend a header after its title line that sets `.param vdd`, `.temp`, the kit's `.lib` at the corner, and includes `sky130_fd_sc_hd.spice`, `build/ctrl/pbp_ctrl.spice` and `build/netlist/pbp_clkgen.spice`. The clock generator netlist is written by xschem with the kit's xschemrc.

Non-overlap is counted between the last phase of one side to switch off and the first phase of the other side to switch on. A true phase counts as off below 10% of vdd and an inverse as off above 90%, and either counts as on from the same levels, so the figure is conservative. The deck takes the smallest value over five periods after reset and exits non-zero if any measurement fails.

The deck sets `.options reltol=1e-4 chgtol=1e-17` with a 20 ns maximum step. With the default chgtol of 10 fC, which is larger than the gate charge of a small kit cell, ngspice takes time steps of several nanoseconds across a clock edge and the flip-flops pass data on both edges. Those settings are too slow for a 10 ms whole-filter run, so the whole-filter transients run the synthesised netlist event-driven instead.

### Kit cells against the event-driven netlist

`benches/ctrl_sequence.sp` (bench ctrl_sequence in `signoff/potbandpass.toml`) runs two copies of pbp_ctrl side by side, each driving its own pbp_clkgen from the same clock and enable: the kit cells at transistor level and the event-driven netlist of the whole-filter benches. clk and en reach each copy through its own 1 kΩ with 10 ns edges, en rises 3 µs into a low half period at 13 µs, and the run stops at 280 µs, four periods after the release. Phases are loaded with 100 fF and rst, rst_b and pd with 50 fF. The deck sets `reltol=1e-4` and `chgtol=1e-17` in `.option` lines with a 20 ns maximum step, the settings under which the kit cells count right.

`benches/ctrl_sequence.py` prints for each copy the time from en rising to rst falling in clock periods, the rising edges of rst after its release, and the missing and extra rises of p1 and p2, counted half period by half period. Each falling clk edge after clk_en must start exactly one p2 pulse and each later rising edge one p1 pulse, and no phase may rise before. The script exits non-zero when a signal is missing, garbled or never released.

| Figure (kit cells, event-driven) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Release after en (clock periods) | 9.35, 9.35 | 9.35, 9.35 | 9.35, 9.35 |
| rst rising after its release | 0, 0 | 0, 0 | 0, 0 |
| Missing and extra phase pulses | 0, 0 | 0, 0 | 0, 0 |
| clk_en rising (µs) | 40.0053, 40.0057 | 40.0065, 40.0075 | 40.0049, 40.0054 |
| rst falling (µs) | 200.0054, 200.0060 | 200.0066, 200.0079 | 200.0050, 200.0056 |
| First p2 rising (µs) | 50.1581, 50.1577 | 50.2397, 50.2405 | 50.1175, 50.1170 |
| CPU time of the run (s) | 424 | 224 | 278 |

The two copies agree within 1.3 ns on every edge at every corner. These are schematic figures from `signoff sim signoff/potbandpass.toml ctrl_sequence --corner C --samples 0` at each corner. The CPU times were taken with other simulations running on the machine.

## Results

Schematic figures from `benches/clkgen_check.sp` at the project corners.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Non-overlap, φ1 to φ2 (ns) | 136.9 | 209.8 | 100.3 |
| Non-overlap, φ2 to φ1 (ns) | 136.9 | 209.8 | 100.2 |
| p1d fall after p1 fall (ns) | 13.0 | 19.4 | 9.4 |
| Narrowest p1, p2 at 50% (µs) | 9.85 | 9.77 | 9.89 |
| Slowest 10 to 90% edge into 100 fF (ns) | 1.27 | 1.86 | 1.12 |
| en rising to clk_en (µs) | 28.0 | 28.0 | 28.0 |
| en rising to rst falling (µs) | 188.0 | 188.0 | 188.0 |
| en falling to rst, pd, clk_en (ns) | 2.3, 1.9, 1.5 | 3.9, 3.3, 2.7 | 1.8, 1.0, 1.1 |
| Power-down current, pbp_ctrl (nA) | 0.26 | 0.19 | 1.19 |
| Power-down current, pbp_clkgen (nA) | 0.06 | 0.05 | 0.31 |
| Active current, pbp_ctrl (µA) | 0.004 | 0.003 | 0.009 |
| Active current, pbp_clkgen (µA) | 0.109 | 0.095 | 0.132 |

Power-down current is averaged over 100 to 200 µs with en low and clk running, and active current over 445 to 745 µs (15 whole periods after rst falls), each from the block's own vdd pin. Most of the active current charges the 800 fF of phase loads. The leakage comes from the kit's SPICE models, which give about 0.2 nA per flip-flop at ff_hot, well below the Liberty figure.

Two variants of the same deck were run once at ff_hot. With en rising while clk is high, clk_en follows in 18.0 µs and rst falls 178.0 µs after en. With en falling in φ2, φ1 returns 100.8 ns after p2d has fallen.
