# POWQO

POWQO is a 2.4 GHz quadrature LC VCO hard macro in IHP SG13G2 for the radio of
a wireless sensor-node chip. Its main figure is image rejection from the I/Q
gain and phase error at the LO outputs, held across supply (1.14 to 1.26 V) and
temperature (-40 to 105 C) without trim. A test mode brings the I frequency
over 16 and the tank amplitude to pins that a low-frequency tester can read.

## 1 Design

Two complementary LC oscillators, each with an NMOS and a PMOS cross-coupled
sg13_lv pair, are coupled by transistors in parallel with each pair at a
coupling ratio of 0.5. Each coupling gate is driven through a poly resistor
into its own gate capacitance, a lag of about 55 degrees at 2.44 GHz, which
makes the Q-leading mode unstable. Each oscillator draws its current through
its own PMOS tail, 1.6 mA at tt, mirrored from the 50 uA reference. The PMOS
pair and coupling gates are AC-coupled and biased from a replica (vpg). For
11 to 15 ns after en the replica is held off, so the gate nodes ride the
tanks' common-mode step on their coupling capacitors instead of being kicked
above vpg, and the tail leaves its linear region within a few nanoseconds.
Each tank tunes with AC-coupled inversion-mode sg13_lv_pmos varactors and a
3-bit binary cap_cmim bank. Self-biased, AC-coupled inverter buffers carry
the four phases to the mixer's gate load, each inverting its tank node.

```
            band[2:0]  vtune
                |        |
 iref -> bias --+--> qvco_core --ip,in--> lo_buffer x2 --> lo_ip, lo_in
 en   ->  |     |   (I and Q  --qp,qn--> lo_buffer x2 --> lo_qp, lo_qn
 test_en->|     |    tanks)
          |     |   inductor x2 (lumped, outside the drawn core)
          |     +-- ip,in --> tap_buffer x2 --> div16 --> div_out
          |         qp,qn --> tap_buffer x2 --> dummy divider input
          +-------- ip,in --> peak_det --> det_out, det_ref
                    qp,qn --> peak_det (dummy)
```

The circuit is hand-written SPICE in `spice/`, one block a file. `qvco_rf`
holds everything that touches a tank, and `powqo` adds the divider.

The table below lists the leaf cells.

| Cell | Function |
|---|---|
| qvco_core | both oscillators: tails, NMOS and PMOS pairs, lagged coupling pairs, varactors, bank with switch drivers |
| bias | iref mirrors, tail gate line, pair-gate replica, CML and detector bias, en and test_en decode |
| inductor | 3.0 nH lumped model, Q = 10 at 2.44 GHz, 25 fF to substrate at each port |
| lo_buffer | cap_cmim input, self-biased first inverter with split feedback, chain to one mixer load |
| tap_buffer | the same input stage, smaller, clocks the CML divider |
| cml_div2 | CML master-slave divide-by-2, 4:1 hold-to-sense clock pairs |
| cml2cmos | CML to rail-to-rail converter |
| cmos_div2 | static transmission-gate divide-by-2 |
| peak_det | AC-coupled NMOS peak followers and a replica built of the same 1 um finger, each in an isolated p-well tied to its source, held nodes at vss while en is low, switched to the pins by test_en |
| mixer_load | two sg13_lv_nmos gates, W = 8 um, L = 0.13 um, and 20 fF of wire (bench side) |

### 1.1 Pins

The macro has the pins below. Digital inputs are 1.2 V CMOS levels from the chip's logic, and every level is referred to vss.

| Pin | Direction | Domain | Level or range | Function |
|---|---|---|---|---|
| vdd | supply | | 1.14 to 1.26 V (1.20 typical) | every block |
| vss | ground | | 0 V | every block, and substrate |
| iref | current input | vdd | 50 uA drawn out of the pin, with no tolerance, pin near vdd - 0.62 V | reference of every bias, a sink to vss in the chip's bias block |
| en | input | vdd | CMOS, 0 or vdd | oscillator on; low, every block draws leakage only |
| test_en | input | vdd | CMOS, 0 or vdd | divider and detector on, with en high |
| band0, band1, band2 | input | vdd | CMOS, 0 or vdd | bank code, band0 the LSB; 0 is the highest band and 7 the lowest |
| vtune | analog input | vdd | 0.2 to 0.9 V | tuning voltage from the loop filter; Kvco is negative, so the frequency falls as vtune rises |
| lo_ip, lo_in, lo_qp, lo_qn | output | vdd | rail to rail | LO phases, I leading Q by 90 deg, each drives one mixer_load |
| div_out | output | vdd | CMOS | I frequency over 16 with test_en high, static otherwise, drives 50 fF |
| det_out, det_ref | analog output | vdd | 0 to vdd | detector reading, amplitude is det_out - det_ref, each drives 2 pF |

### 1.2 Layout

The core, qvco_core without its inductors, is drawn by `layout/qvco_core.py` from the kit's own PCells, each made through KLayout's Python module and placed by gdstk. The I oscillator sits on the left and Q is its mirror image. In each oscillator the caps are at the top under two TopMetal2 spines, one per tank node, which run from the inductor ports on the top edge down to the pair rows. Below the caps come the varactors in their own well on vtune, the bank switches, the NMOS and PMOS pairs in common-centroid rows (ABCDDCBA twice, with a dummy at each end), the tails, the poly resistors and the bank drivers. Every net but the tank nodes reaches its devices through Metal3 tracks above and below each row and one Metal4 bus. The enable inverter sits under the centre line, and the shared nets leave both oscillators on Metal3 straps along the bottom edge, where the ports are labelled.

![Drawn core](doc/plots/qvco_core_layout.png)

The script prints the series resistance of each tank node from its inductor port to the farthest of its caps, at the extraction deck's high-end sheet resistance. The figures below come from the layout script's printout and the extraction in the `.ci/run` of commit 2877a30, which gave the same figures as the GDS of commit 2602403.

| Figure | Value |
|---|---|
| Size | 219.2 x 354.7 um (77,757 um2 of drawn area) |
| Tank node series resistance, inductor port to farthest cap | 0.286 ohm a side (10 um spine, 132 um) |
| Wiring capacitance of a tank node (ip, in) | 165 and 182 fF (20 fF estimated on the schematic) |
| Wiring capacitance of the core, all nets | 2.88 pF |
| Transistors as Magic extracts them, and joined into the schematic's units | 1186, 159 |

Magic extracts capacitance only, so the inductor model holds the leads from the core's top edge to the spiral (50 um of TopMetal2 a side). It also gives every finger its own transistor, which would make every bench several times slower, so `tools/merge_fingers.py` joins the fingers on each set of four nets and splits them into as many instances as the schematic has there, so that each draws its own mismatch as the schematic's units do. It keeps every capacitor, and gives inner nets their schematic paths back (xi.t), so that benches probe the same vectors on both. Both configurations simulate that netlist through their `extracted` key.

### 1.3 Model

The Python model in `model/` gives the frequency, the I/Q error and the
small-signal start-up gain of the core from the coupled-tank equations.
Each tank is the inductor, a fixed capacitance that holds the extracted
wiring, the devices and every load on the tank, the bank capacitance of the
code, and the varactor branch (coupling cap in series with the varactor),
whose capacitance is averaged over the swing by balancing the charge on
both at every instant of a cycle. With Q = -j I, each tank obeys

    Y_L(w) + G + jwC - k gm + j (k Yc + Yf) = 0

where gm is the main pairs' transconductance, Yc the coupling pairs'
transadmittance with its lag, Yf the coupling that no device drives, and k
the ratio of the running to the small-signal transconductance. The real
part sets k, and its inverse at small signal is the start-up gain. The
imaginary part sets the frequency, which lies above the tank's own
resonance by about m cos(phi)/(1 + m sin(phi))/(2Q). The amplitude follows
from k with a pair transconductance that falls as
g/sqrt(1 + (pi g A/(4 I))^2). The same equations, solved for both tanks
together with a mismatch in capacitance, loss, main or coupling
transconductance, give the I/Q gain and phase error.

Every parameter comes from block runs at the same corner, made by the model
bench (`python3 -m model.bench`) on the RF section with the extracted core.

| Parameter | Block run |
|---|---|
| L, its series R and port capacitance | AC of the inductor cell, 2.0 to 3.0 GHz |
| fixed capacitance and coupling cap | AC of the RF section at its bias point, I tank driven and Q tank held, vtune swept from -0.3 to 1.3 V, line fit of tank capacitance against the varactor gate's divider ratio |
| varactor C-V curve | the same sweep, Cv = Cc (1 - k)/k |
| bank capacitance and loss of every code | the same AC at each code, vtune 0.55 V |
| gm, tank loss without transconductance | the same AC with the pair and coupling gates cut from the tanks for AC |
| coupling transadmittance and lag | current into the held Q tank |
| tail current | operating point |

`model/frequency_table.txt` holds the frequency of every code at the
self-test's vtune of 0.55 V at each corner, for the sequencer's testbench.
It is written by `model/table.py` from `model/parameters.json`, the
parameters that the model bench printed at each corner (`make model-table`).
The model bench fails its row model_table when its own block runs no longer
give those frequencies, and then skips its transistor points.

### 1.4 Self-test

The self-test sequencer in `logic/powqo_seq.sv` is synthesisable
SystemVerilog that sits in the chip's logic beside the macro and runs on the
32 MHz reference. The tester holds en high and vtune at 0.55 V, writes the
range of a good count and pulses start. The sequencer raises test_en and
busy, and for each code from 0 to 7 drives band, waits 32 reference cycles
for the tank and divider to settle, then counts rising edges of div_out over
512 cycles (16 us). A count is then the tank frequency in MHz. A code fails
its range when the count is zero or lies outside count_min to count_max, and
its order when the count is not below that of the code before it. After
code 7 test_en and busy fall and done rises, 4360 cycles (136 us) after
start. fail_code, fail_range and fail_order hold the first failing code and
why, and count holds the last window's count, so a tester with a
low-frequency channel reads the verdict from done and fail alone.

The counter runs on div_out, constrained at 200 MHz (3.2 GHz over 16). It
is never cleared. Its Gray code is sampled in the reference domain through
two flip-flops, and each window's count is the difference of the samples at
its two ends, so a static div_out reads zero and fails its code instead of
showing the previous window's count. The count saturates at 4095, so a fast
free-running divider can never wrap into the range. The window, settle time
and code step are parameters (WINDOW_CYCLES, SETTLE_CYCLES, CODE_STEP), which
the selftest bench shortens to run the same RTL against the transistor macro.

The table below lists the sequencer's ports.

| Port | Direction | Function |
|---|---|---|
| clk | input | 32 MHz reference |
| rst_n | input | asynchronous reset, active low, released through a synchroniser in each clock domain |
| start | input | a rising edge starts a self-test while idle |
| div_clk | input | div_out of the macro |
| count_min[11:0], count_max[11:0] | input | range of a good count, static during a self-test |
| band[2:0], test_en | output | drive the macro's band0 to band2 and test_en |
| busy | output | high from start to the end of code 7 |
| done | output | high after a self-test, until the next start |
| fail | output | a code failed |
| fail_code[2:0] | output | first failing code |
| fail_range, fail_order | output | why that code failed |
| count[11:0] | output | count of the last window |

Three benches check the sequencer. seq_tb is a self-checking Icarus
testbench (`logic/powqo_seq_tb.sv`) that runs it around the model's
frequency table at each of the four corners, with a divider model that runs
only while test_en is high and a range of 2000 to 2750. Its cases are a good
part, code 0 above the range, code 7 below it, bank bits 0 and 1 swapped, a
dead code with div_out static at code 0 and at code 3, a dead code whose
divider free-runs at the rate that the div bench measured with a dead tank
(`logic/dead_tank.txt`, where the fastest corner's rate stands in at
ss_cold, whose divider stays static), and a static dead code in a second
self-test right after a good one. A reset test asserts rst_n before any
clock edge and again in the middle of a self-test, and counts every unknown
output bit. selftest runs the same RTL through ngspice's d_cosim and Icarus
against the whole macro with the extracted core at every corner. Its
reference runs at 250 MHz, so that two windows fit into 254 ns of transistor
simulation, with CODE_STEP 7 (codes 0 and 7), 9 cycles of settling and a
window of 20 cycles (80 ns), the shortest in which the two codes differ by
two counts at every corner. The reference is a sine, whose crossings the
input bridge takes as edges, because the corners of a pulse are breakpoints
that cut the analog step. Each count must lie within one count
of the tank frequency that the same run measures over the same window, once
the run shows the window settled. seq_flow takes the sequencer through the
kit's stock OpenROAD flow (`logic/flow/`) with clk at 31.25 ns, div_clk at 5
ns, the Gray bus into the reference domain bounded to one div_clk period,
and a 5 % derate, then times the routed design at slow and fast Liberty, one
corner at a time.

The step from code 0 to code 7 in selftest is the largest that the bank can
take. At ss_hot the I tank's amplitude nearly collapses for about 12 ns and
div_out stops, and the bias nodes settle about 5 ns before the code 7
window opens. The reference runs above div_out there, so the counter moves
at most once between two samples, while seq_tb keeps the product's 32 MHz. The product's sequencer steps one code at a time with 32
cycles (1 us) to settle.

## 2 Using it

The project needs `signoff`, the sign-off tool of this flow, with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. The sequencer's benches also need Icarus Verilog (with ngspice's d_cosim code model for Icarus), Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`. signoff supplies the kit's device models, the corner, temperature, supply and mismatch seed, and the netlists of the leaf cells to every bench, so the decks in `benches/` include only the parent subcircuits. `make test` also needs the system tools that `.ci/run` installs (patch and make). The Makefile installs the Python packages that its scripts import (numpy, matplotlib, gdstk, KLayout's module and pytest) when they are missing. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, the one list of open items, which also names each part of the specification that is not built yet.

The commands below cover the work.

| Command | What it does |
|---|---|
| `make sim` | the whole circuit at typical through the top bench, about 9 minutes, printing each code's lines and the table of rows; it draws and extracts the core first when that is missing |
| `make bench BENCH=tune CORNER=ss_hot` | one bench at one corner |
| `make test` | the sizing tables and the gm/ID plot into `build/`, the unit tests, the drawn core and its extraction (`make layout`), `signoff run` on every configuration in `signoff/`, and `signoff/pending` |
| `make crossed` | the benches top, tune, loops, div and det at the four crossed corners of `studies/crossed.toml`, outside CI |
| `make irr-seed SEED=7 CORNER=ss_hot` | image rejection over another draw of 16 mismatch samples |
| `make push-split` | supply pushing split by block supply at tt and ss_cold (about 40 CPU minutes a run) |
| `make startup-gain CORNER=ss_hot` | small-signal start-up gain of the core at its bias point |
| `make model-table` | runs the model bench at the four corners and rewrites `model/parameters.json` and `model/frequency_table.txt` from its block runs |
| `make seq-tb` | the sequencer's testbench in Icarus around the model's table, about 20 s |
| `make seq-flow` | the stock OpenROAD flow on the sequencer into `build/seq_flow/`, about 3 CPU minutes |
| `make dead-tank-table` | runs div at the four corners and rewrites `logic/dead_tank.txt`, the dead-tank rates that the testbench uses |
| `make layout` | draws the core into `build/layout/qvco_core.gds`, extracts it and joins its fingers |
| `make layout-plot` | rewrites `doc/plots/qvco_core_layout.png` |
| `make doc-plots` | rewrites `doc/plots/gmid.png` |
| `make datasheet RUN_NAME="..."` | writes the results tables of this README and `doc/datasheet.rst` from the sign-off run in `build/signoff` and draws the datasheet's curves into `doc/plots`; with `SUPPLY_RUN=build/supply` and `SUPPLY_RUN_NAME` it also writes the supply-current table |
| `make supply` | the supply bench (`benches/supply.sp`) at the four corners in each state of en, test_en and iref, outside CI (configuration `studies/supply.toml`) |

`.ci/run` installs what the checks use and calls `make test`. `make tables` writes the gm/ID and delay tables into `build/tables/` at the four corners.

## 3 Results

The rows of `signoff/powqo.limits.toml` and the project's own rows are given below at the four corners, worst over codes, vtune ends or samples as each row states. Transistor figures come from the whole macro with the extracted core (the drawn qvco_core with its wiring capacitance, every other block from its schematic with estimated wire loads), except where the last column names the schematic blocks alone. The model rows come from the model with its parameters fitted to block runs on the same extracted RF section, and the phase noise is a Leeson estimate from the model. seq_tb and seq_flow run once, so the sequencer's rows are held at tt alone. Stretch rows gate nothing. The datasheet (`doc/datasheet.rst`) holds the same tables with the main curves.

<!-- generated: results-powqo -->
Every row of the whole macro is listed below with its figure at each corner and its margin to the limit, negative where the limit is missed, as generated by tools/results_tables.py from the .ci/run of commit aa07368.

| Row | Unit | Limit | tt | ss_cold | ss_hot | ff_cold | Worst at | Margin | Simulated on |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| `lo_swing_tt` (tt only) | % | ≥ 90 | 105.57 | — | — | — | tt | 15.57 | extracted core, other blocks from schematic |
| `lo_swing` | % | ≥ 90 | 105.57 | 106.83 | 100.03 | 105.00 | ss_hot | 10.03 | extracted core, other blocks from schematic |
| `tune_low` | GHz | ≤ 2.3 | 2.163 | 2.088 | 2.088 | 2.247 | ff_cold | 0.053 | extracted core, other blocks from schematic |
| `tune_high` | GHz | ≥ 2.58 | 2.7124 | 2.6593 | 2.6395 | 2.7882 | ss_hot | 0.0595 | extracted core, other blocks from schematic |
| `tune_overlap` | MHz | ≥ 0 | 31.00 | 40.05 | 26.31 | 31.94 | ss_hot | 26.31 | extracted core, other blocks from schematic |
| `image_rejection` (worst of 16 samples) | dB | ≥ 26 | 38.09 | 33.05 | 35.74 | 38.38 | ss_cold, sample 13 | 7.05 | extracted core, other blocks from schematic |
| `startup_time` | ns | ≤ 100 | 30.40 | 33.51 | 68.95 | 20.73 | ss_hot | 31.05 | extracted core, other blocks from schematic |
| `quadrature_order` | deg | 85 to 95 | 90.09 | 90.16 | 90.14 | 90.18 | ff_cold | 4.82 | extracted core, other blocks from schematic |
| `pushing` | MHz/V | ≤ 40 | 10.01 | 21.67 | 5.907 | 17.06 | ss_cold | 18.33 | extracted core, other blocks from schematic |
| `divider_ratio` |  | 15.99 to 16.01 | 16 | 15.9999 | 16.0002 | 16 | ss_hot | 0.0098 | schematic blocks alone |
| `power` (tt only) | mW | ≤ 10.5 | 9.747 | — | — | — | tt | 0.753 | extracted core, other blocks from schematic |
| `model_frequency` | % | ≤ 1.5 | 0.2166 | 0.1613 | 0.0713 | 0.4084 | ff_cold | 1.0916 | model against extracted core |
| `buffer_startup` | ns | ≤ 100 | 25.52 | 29.52 | 63.47 | 17.00 | ss_hot | 36.53 | extracted core, other blocks from schematic |
| `buffer_stability` | deg | ≥ 45 | 61.91 | 57.33 | 60.22 | 64.84 | ss_cold | 12.33 | schematic blocks alone |
| `phase_noise` (stretch) | dBc/Hz | ≤ -112 | -115.95 | -115.7 | -112.16 | -118.44 | ss_hot | 0.16 | Leeson estimate from the model |
| `detector_error` (stretch) | % | ≤ 15 | -12.13 | -13.96 | 11.19 | -13.22 | ss_cold | 1.04 | extracted core, other blocks from schematic |
| `sequencer_failures` (tt only) |  | ≤ 0 | 0 | — | — | — | tt | 0 | RTL in Icarus |
| `sequencer_cases` (tt only) |  | ≥ 3 | 33 | — | — | — | tt | 30 | RTL in Icarus |
| `sequencer_reset_unknowns` (tt only) |  | ≤ 0 | 0 | — | — | — | tt | 0 | RTL in Icarus |
| `sequencer_setup_slack` (tt only) | ns | ≥ 0 | 2.093 | — | — | — | tt | 2.093 | routed sequencer, stock flow |
| `sequencer_hold_slack` (tt only) | ns | ≥ 0 | 0.078 | — | — | — | tt | 0.078 | routed sequencer, stock flow |
| `sequencer_route_violations` (tt only) |  | ≤ 0 | 0 | — | — | — | tt | 0 | routed sequencer, stock flow |
| `startup_quadrature` | deg | 85 to 95 | 90.08 | 90.11 | 90.15 | 90.14 | ss_hot | 4.85 | extracted core, other blocks from schematic |
| `divider_ratio_top` |  | 15.99 to 16.01 | 16 | 16.0001 | 16.0017 | 16.0001 | ss_hot | 0.0083 | extracted core, other blocks from schematic |
| `divider_range` | GHz | ≥ 3 | 3.2 | 3 | 3.2 | 3.2 | ss_cold | 0 | schematic blocks alone |
| `dead_tank` |  | ≤ 0 | 0 | 0 | 0 | 0 | tt | 0 | schematic blocks alone |
| `model_table` | % | ≤ 0.05 | 0.000197 | 0.000158 | 0.000228 | 0.000221 | ss_hot | 0.049772 | model alone |
| `selftest` |  | ≤ 0 | 0 | 0 | 0 | 0 | tt | 0 | extracted core, other blocks from schematic |

<!-- end: results-powqo -->

The drawn core alone, `signoff run signoff/qvco_core.toml`, gives the row below, besides DRC, LVS and its planted layout fault.

<!-- generated: results-qvco-core -->
Every row of the drawn core alone is listed below with its figure at each corner and its margin to the limit, negative where the limit is missed, as generated by tools/results_tables.py from the .ci/run of commit aa07368.

| Row | Unit | Limit | tt | ss_cold | ss_hot | ff_cold | Worst at | Margin | Simulated on |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| `core_quadrature` | deg | 85 to 95 | 90.07 | 90.06 | 90.06 | 90.05 | tt | 4.93 | extracted core alone |

<!-- end: results-qvco-core -->

The selftest bench's counts are given below, each against the I tank's frequency that the same run measured over the same 80 ns window. The expected count is that frequency over 16 times the window, and a count must lie within one of it. The run steps at up to 20 ps, which reads the tank about 0.7 % below the 10 ps benches, and each count is judged against that same reading.

<!-- generated: selftest-counts -->
The count of each code in the self-test run is listed below at every corner, with the count that its tank frequency predicts and the sequencer's final flags, as generated by tools/results_tables.py from the .ci/run of commit aa07368 on the whole macro with the extracted core.

| Corner | Code 0 tank (GHz) | Code 0 count | Code 0 expected | Code 7 tank (GHz) | Code 7 count | Code 7 expected | Done | Fail |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.5808 | 13 | 12.90 | 2.1611 | 11 | 10.81 | 1 | 0 |
| ss_cold | 2.5256 | 12 | 12.63 | 2.0919 | 10 | 10.46 | 1 | 0 |
| ss_hot | 2.5148 | 12 | 12.57 | 2.0870 | 10 | 10.44 | 1 | 0 |
| ff_cold | 2.6518 | 13 | 13.26 | 2.2435 | 12 | 11.22 | 1 | 0 |

<!-- end: selftest-counts -->

The sequencer synthesises to 763 cells and is routed in 222 x 222 um at 39 % utilisation, in the same run. Its worst setup slack lies on the carry of the div_clk counter (edges[0] to edges[13]) at 200 MHz, and its worst hold slack from the count_min[11] input to the fail_range flip-flop, where the input's minimum delay is taken as zero. The Gray bus into the reference domain keeps 4.45 ns of its 5 ns bound.

Every row is met at the four corners, the stretch rows included. The figures below come from the same run. Both band edges keep more than 2 % margin (tune_low 2.247 GHz at ff_cold, tune_high 2.639 GHz at ss_hot). Image rejection keeps 1.0 dB over the 32 dB design target, and pushing meets its 25 MHz/V target at every corner. startup_time keeps 11.1 ns to its 80 ns target at ss_hot. Power in test mode is 9.75 mW at tt, 8.07 mW at ss_cold, 8.00 mW at ss_hot and 11.47 mW at ff_cold (top), so the 9.5 mW design target at tt is missed by 0.25 mW. The two detectors, the I one and its dummy on Q, draw 0.16 mW of it at tt through their sinks and gate bias dividers whenever en is high. The tail keeps 0.25 to 0.39 V 20 ns after en (top). quadrature_order reads 90.09 to 90.18 deg, 25 ns after the bank step from code 7.

The detector reads -12.1 % at tt, -14.0 % at ss_cold, +11.2 % at ss_hot and -13.2 % at ff_cold, worst over five tanks from 0.133 V peak (code 7, vtune 0.9 V, ss_hot), the smallest of the macro, to 0.410 V (code 3 with 80 uA of reference, ff_cold). It reads high at the smallest tank and low at the larger ones, because the followers conduct over a narrower angle at a higher peak current as the amplitude grows and fall further short of the peak. At ss_cold and code 0 the tank's upper peak, which the followers see, also stands 4 % below half its peak-to-peak swing, which the bench takes as the amplitude (RF section with the extracted core, a run outside CI on the circuits of commit 47dd5e0). The 15 % limit is met, with 1.0 point to spare at ss_cold, and the 5 % aim is missed at every corner.

The model runs 0.07 to 0.41 % from the transistors at every corner, inside the 0.5 % aim. Its small-signal start-up gain is lowest at code 7, where it is 1.37 at tt, 1.33 at ss_cold, 1.10 at ss_hot and 1.62 at ff_cold. model_table is the rounding of the committed table to 10 kHz. The phase-noise estimate leaves out flicker upconversion and the PMOS gate bias nodes, whose frequency sensitivity the model does not hold, and takes the two tanks' noise as uncorrelated.

The LO swing reads above 100 % of the supply because each output rings 30 to 50 mV beyond both rails at its edges, where the last stage's input edge couples into the mixer gates through its gate-drain capacitance. The figure is the smallest peak-to-peak swing of any LO output in any single tank cycle between 92 and 112 ns of the run, where en rises at 1 ns.

The 10 ps trapezoidal step reads the oscillation frequency about 0.19 % low against a 5 ps step (measured on the first cut at tt, code 0), so tune_high is read pessimistically and tune_low optimistically by about that much. irr, det, core and selftest step at up to 15 or 20 ps (section 5).

## 4 Crossed corners

Each block's bench was run once outside CI at the crossings that the specification's ranges allow, with `make crossed` (configuration `studies/crossed.toml`). The table gives the figures, all from the schematic. top, div and loops ran on commits 07b2520 (top at ss_hot_bcs and div) and 27a2a1c (top at the other three and loops at ss_hot_bcs), and tune on commit 75df53e. Since then the CML stages that load the taps gained larger loads and tail capacitors, and the detector changed (`doc/failures.rst`, entry 44), which moved the band by about 0.04 % at the four corners. The crossed corners were not rerun after either change.

| Figure | ss_cold_hv | ff_hot_lv | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| process, res and cap, vdd, temp | ss, wcs, 1.26 V, -40 C | ff, bcs, 1.14 V, 105 C | ss, bcs, 1.14 V, 105 C | ff, wcs, 1.26 V, -40 C |
| tune_low, tune_high (GHz) | 2.090, 2.695 | 2.264, 2.831 | 2.275, 2.879 | 2.078, 2.658 |
| tune_overlap (MHz) | 41.2 | 16.8 | 39.1 | 31.5 |
| startup_time (ns) | 26.7 | 32.1 | 38.6 | 25.9 |
| lo_swing (%) | 107.0 | 103.8 | 103.6 | 104.9 |
| divider ratio at codes 0 and 7 | 16.0000, 16.0000 | 16.0000, 16.0000 | 15.9998, 16.0000 | 15.9999, 16.0000 |
| div f_max (GHz) | 3.2 | 3.2 | 3.0 | 3.2 |
| buffer_stability (deg) | 58.0 | 67.1 | 60.9 | 64.9 |
| power (mW) | 10.39 | 9.48 | 8.11 | 11.21 |

Before commit 07b2520 the divider stopped at ss_hot_bcs, code 0 (2.88 GHz). Each CML tail ran at about half its current there and, with the load resistors at their low extreme, the CML swing was too small for the converter. The div bench then still divided 3.0 GHz, because it drove the taps with ss_hot's tank and without the tank's common-mode ripple. It now takes each corner's tank from top, the crossed corners' through their params in `studies/crossed.toml`, and with the old CML stage it gives f_max 2.58 GHz at ss_hot_bcs. The CML stage now has larger loads and tail capacitors (`doc/failures.rst`, entry 29). Every figure holds its limit. The detector of that time gave no error_pct at the crossed corners.

## 5 Benches

Each bench is a plain ngspice deck in `benches/`, except five commands. model and pnoise are Python commands that write their own decks from `model/decks/`, and selftest writes its deck from `benches/selftest.sp` and compiles the sequencer with Icarus. seq_tb runs the Icarus testbench and seq_flow the stock OpenROAD flow, once each. The RF section holds about 450 PSP transistors, 159 of them in the extracted core with its 1004 wiring capacitors, and `[spice]` sets reltol to 1e-3.

### 5.1 Time step

Every bench runs with a largest time step of 10 ps except four. Each of the four was moved only after runs at the four corners gave every figure within its resolution against 10 ps. The table below gives those figures, at 10 ps from the `.ci/run` of commit 53c6284 and at the longer step from the `.ci/run` of commit fb67790, both on the extracted core.

| Bench | Largest step | 10 ps: tt, ss_cold, ss_hot, ff_cold | Longer step: tt, ss_cold, ss_hot, ff_cold | Resolution |
|---|---|---|---|---|
| irr | 15 ps | 37.96, 33.01, 35.69, 38.39 dB | 37.95, 33.01, 35.68, 38.42 dB | every sample below 45 dB moved by 0.04 dB or less, and two ff_cold samples run at 5 ps agreed with both within 0.03 dB |
| det | 20 ps | -3.598, -3.535, 11.87, -7.706 % | -3.607, -3.523, 11.86, -7.768 % | each pin may still move 2 mV, 0.5 % of the reading, over a settled window |
| core | 15 ps | 90.053, 90.058, 90.067, 90.025 deg at code 0, 90.063, 90.054, 90.052, 90.054 at code 7 | 90.049, 90.062, 90.065, 90.024 and 90.063, 90.055, 90.050, 90.053 deg | a settled reading may still move 0.1 deg over 10 ns |
| selftest | 20 ps | no failure at any corner | no failure at any corner | each count is judged against the tank frequency that the same run reads |

The det bench has since grown from three tanks in 200 ns to five in 430 ns (section 3). Checked again at 10 ps outside CI, on the RF section with the extracted core of commit 2706c5d, whose detector bias divider drew twice today's current, each window's error moved by at most 0.08 points at ff_cold and 0.02 at ss_cold and ss_hot.

The selftest deck also sets xtrtol to 7, because ngspice cuts trtol from 7 to 1 wherever an XSPICE device sits, and it drives the reference as a sine, whose crossings are no breakpoints. With both, one run took 3.5 to 4.5 CPU minutes, against 7.0 to 12.0 before. The other benches moved by more at a longer step and keep 10 ps. At 20 ps top read t90 36.6 ns against 30.4 ns at tt and code 7, core did not settle at ss_hot and code 7 within 120 ns, and irr read the ff_cold samples up to 4.6 dB high. At 15 ps mode read 90.19 deg against 91.25 deg at ff_cold, and push read 14.6 against 10.1 MHz/V at tt and 30.1 against 22.6 MHz/V at ss_cold, since its search lands on another vtune. tune and the model's nine points keep 10 ps, since their frequencies already read about 0.19 % low there. These trial runs were made outside CI on the circuits of commit 53c6284.

### 5.2 CPU time

The table below gives the CPU minutes of one run at each corner, with irr's 16 samples added up, in two `.ci/run`s on clean clones on the same day. That of commit 53c6284, before the changes of section 5.1, was sampled from outside every 3 to 10 s while other simulations shared the machine. The final one, of commit fb67790, was sampled every second by `make signoff` (`tools/cpu_runs.py`), which prints the table at the end of each run. The longest run is the longest time from start to end of any one run of the bench in the final run, and the time-out is the bench's `minutes`.

| Bench | Runs | 53c6284: tt, ss_cold, ss_hot, ff_cold | fb67790: tt, ss_cold, ss_hot, ff_cold | Longest run (min) | Time-out (min) |
|---|---|---|---|---|---|
| top | whole macro from en, codes 0 and 7, 112 ns each | 8.6, 8.5, 7.8, 9.2 | 7.4, 7.0, 6.6, 7.9 | 9.8 | 40 |
| mode | RF section, forced Q-leading start and bank step, codes 0 and 7 | 4.2, 4.1, 3.6, 4.4 | 4.7, 4.5, 4.3, 5.0 | 5.2 | 20 |
| tune | RF section, one ladder over 8 codes and both vtune ends, 341 ns | 9.5, 9.0, 8.5, 10.3 | 8.4, 8.0, 7.3, 8.6 | 10.3 | 50 |
| irr | RF section at code 3, 16 samples of 19 ns each | 9.1, 7.6, 7.6, 10.4 | 6.0, 4.5, 4.3, 5.8 | 0.5 | 5 |
| push | RF section, codes that reach 2.44 GHz | 7.8, 9.8, 8.6, 6.1 | 8.5, 10.3, 9.2, 6.1 | 10.7 | 60 |
| div | taps and div16 from a tank model, three frequencies and a dead tank | 1.1, 1.0, 1.0, 1.3 | 1.1, 1.1, 1.1, 1.1 | 1.2 | 15 |
| loops | AC loop gain of both self-biased stages | under 0.1 | under 0.1 | under 0.1 | 5 |
| det | RF section at three reference currents, 200 ns | 4.9, 4.9, 4.1, 4.8 | 2.8, 2.5, 2.2, 2.8 | 2.9 | 25 |
| model | block runs on the RF section (35 operating points with AC), then the RF section from en over nine points, 240 ns | 6.5, 6.2, 6.0, 6.7 | 6.5, 6.3, 5.8, 6.6 | 6.9 | 50 |
| pnoise | .noise of the RF section at one bias point and over 10 kHz to 10 MHz, Leeson estimate | 0.1, 0.2, 0.2, 0.1 | 0.2, 0.2, 0.2, 0.2 | 0.2 | 5 |
| selftest | .noise of the whole macro, then the macro with the sequencer through d_cosim, 254 ns | 8.1, 7.9, 7.0, 12.0 | 3.6, 3.6, 3.5, 4.5 | 4.5 | 40 |
| seq_tb | the sequencer in Icarus, 33 cases over the four corners' tables, once | not sampled | 0.2 | 0.2 | 5 |
| seq_flow | stock OpenROAD flow on two threads and two timing runs, once | 2.3 | 2.2 | 2.1 | 30 |
| core | RF section from en, codes 0 and 7, read once settled (configuration qvco_core) | 4.2, 3.3, 4.4, 4.1 | 2.8, 2.5, 2.9, 2.7 | 4.4 | 25 |
| faults | div_stage3_clock (div at four corners), inductor_value (the model's block runs), seq_order_direction (seq_tb), coupling_wrong_tank (LVS) | 4.2, 1.9, not sampled, 0.1 | 3.8, 1.7, 0.2, under 0.1 | 1.1 | |
| DRC | the drawn core, one thread | 0.3 | 0.3 | 0.2 | |

The final `.ci/run`, of commit fb67790 on a clean clone with an empty HOME, took 31.6 minutes and 213.4 CPU minutes (user 212.3 and system 1.1), and gave SIGNOFF PASS for both configurations. The `.ci/run` of commit a71358b, whose self-test still integrated with trtol 1, took 34.4 minutes and 201.7 CPU minutes shortly before, and that of commit 53c6284 took 57.5 minutes and 269.8 CPU minutes beside other simulations. The machine's speed moved between the runs. top, tune, mode, push, div and model, whose decks did not change, took 149.7, 120.5 and 143.6 CPU minutes in the runs of 53c6284, a71358b and fb67790, and top at tt alone 8.6, 6.2 and 7.4 minutes (6.6 in the run of commit f766475). At the speed of the final run the changes of section 5.1 saved about 45 CPU minutes, 17 % of the run: 13 in irr, 8 in det, 4 in core and 18 in selftest.

The det bench has since grown to five tanks in 430 ns. In the `.ci/run` of commit aa07368, on a clean clone with an empty HOME, it took 4.6, 4.6, 4.2 and 5.9 CPU minutes at tt, ss_cold, ss_hot and ff_cold, and its longest run 6.0 minutes, so its time-out is now 25 minutes. That run took 25.8 minutes and 178.3 CPU minutes (user 177.3 and system 1.0) and gave SIGNOFF PASS for both configurations, but the machine ran fast. top, tune, mode, push, div and model took 107.5 CPU minutes against 143.6 in the run of fb67790, so at that run's speed det would take about 26 CPU minutes against 10.3 before, and the whole run about 238, which on two cores comes to about 119 minutes, at CI's 120.

signoff starts the runs in the order of the rows that read them, so selftest, whose row is the project's own, starts last. In the final run it started 23.6 minutes in and ended 5.3 minutes later. From minute 25 on fewer than five cores were busy (4.9, 3.9, 2.9 and 1.2 in the four minutes before the faults), and the faults took the last 2.1 minutes on one to four cores. On eight cores or more `make signoff` runs the two configurations side by side, so the core's four runs overlap the macro's instead of adding to the wall time. On fewer it runs them one after the other, so that no run shares a core and each stays far inside its time-out. Every time-out is at least three times the longest run of the final `.ci/run`, and of that of a71358b, whose selftest run at ff_cold took 11.2 minutes.

The target is 160 CPU minutes (goal 120) for the whole `.ci/run` and 30 minutes on eight cores, and the final run missed both. The five benches that keep 10 ps hold 139 of its 213 CPU minutes: push 34, tune 32, top 29, model 25 and mode 19. Three more attempts gave nothing. Looser Newton tolerances (vntol 1e-5 or 1e-4, abstol 1e-10, reltol 2e-3) cut irr's iterations by 3 to 6 % only. irr's window moved to start at 5 or 7 ns left the amplitude moving by 2.6 to 2.9 %, and 14 of 16 ss_cold samples failed their check. top's start at code 0, carried on into the self-test to save a start of the whole macro, lost a count (`doc/failures.rst`, entry 45). On a two-core machine at that speed the run of fb67790 would have taken about 110 minutes, just inside CI's 120.

## 6 Open items

`signoff/pending` lists every row that is not met, with its best figure, and every part not built yet. It is empty, since every row of both configurations is met and every part of the specification is built. Outside the rows, these design targets of the plan are not met: the core's small-signal start-up gain at ss_hot and code 7 is 1.10 against 2 on the extracted core (model bench), 1.15 on the schematic (`make startup-gain`), the PMOS gate nodes settle 30 ns after en at ss_cold against 20 ns (schematic), power at tt is 9.75 mW against 9.5, the detector misses its 5 % aim at every corner, and the CI run takes about 238 CPU minutes at the speed of the run of fb67790, against the budget of 160 (section 5.2), so a two-core machine at that speed would need about 119 of CI's 120 minutes. The crossed corners of section 4 were run on the schematic only, before either detector change (`doc/failures.rst`, entries 44 and 46). The supply current of the datasheet comes from `make supply`, outside CI. The design failures met so far are in `doc/failures.rst` and the review findings with their runs in `doc/design_review.rst`. The sizing tables in `build/tables/` are written by `tools/sizing_tables.py` at the four corners, and `doc/plots/gmid.png` by `tools/plot_gmid.py` through `make doc-plots`.
