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
its own PMOS tail mirrored from the 50 uA reference. The PMOS pair and
coupling gates are AC-coupled and biased from a replica, so the tail keeps
0.23 to 0.30 V across it over the four corners. Each tank tunes with AC-coupled
inversion-mode sg13_lv_pmos varactors and a 3-bit binary cap_cmim bank.
Self-biased, AC-coupled inverter buffers carry the four phases to the mixer's
gate load.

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
| peak_det | AC-coupled NMOS peak followers and a replica, switched to the pins by test_en |
| mixer_load | two sg13_lv_nmos gates, W = 8 um, L = 0.13 um, and 20 fF of wire (bench side) |

## 2 Using it

Two commands cover the work:

| Command | What it does |
|---|---|
| `make sim` | the whole circuit at typical through the top bench, printing its figures |
| `make test` | builds the sizing tables and the gm/ID plot, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

`make bench BENCH=tune CORNER=ss_hot` runs one bench at one corner, and `make tables` writes the gm/ID and delay tables into `build/tables/`. `.ci/run` installs what the checks use and calls `make test`.

The project needs `signoff`, the sign-off tool of this flow, with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, the one list of open items, which also names each part of the specification that is not built yet.

## 3 Results

The table below gives each row of `signoff/powqo.limits.toml` and the project's own rows at the four corners, worst over codes, vtune ends or samples as each row states. Every figure is from the schematic with estimated wire loads, none from an extracted layout, and all come from one `signoff run signoff/powqo.toml` (the `.ci/run` of commit 9863b41, whose circuits and benches are those of this commit). Stretch rows gate nothing.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| lo_swing_tt, lo_swing (%) | at least 90 | 106.8 | 109.0 | 106.0 | 106.5 |
| tune_low (GHz) | at most 2.30 | 2.168 | 2.089 | 2.090 | 2.258 |
| tune_high (GHz) | at least 2.58 | 2.763 | 2.694 | 2.677 | 2.856 |
| tune_overlap (MHz) | at least 0 | 35.4 | 42.6 | 32.8 | 35.3 |
| image_rejection (dB), worst of 16 | at least 26 | 31.6 | 31.0 in 15, sample 6 stops | 28.5 in 15, sample 9 unlocked | 33.4 |
| startup_time (ns) | at most 100 | 50.6 | 57.9 | **112.5** | 29.0 |
| quadrature_order (deg) | 85 to 95 | 89.96 | 90.19 | 90.55 | 89.98 |
| pushing (MHz/V) | at most 40 | 35.1 | **70.7** | 16.7 | 29.7 |
| divider_ratio | 15.99 to 16.01 | 16.0000 | 16.0000 | 15.9997 | 15.9998 |
| power (mW), tt only | at most 10.5 | 7.91 | | | |
| buffer_startup (ns) | at most 100 | 44.2 | 54.0 | 98.0 | 24.6 |
| buffer_stability (deg) | at least 45 | 68.8 | 63.3 | 68.2 | 68.9 |
| startup_quadrature (deg), project row | 85 to 95 | 90.17 | 90.17 | 90.15 | 90.08 |
| dead_tank, project row | at most 0 | 0 | 0 | 0 | 0 |
| detector_error (%), stretch | at most 15 | -73.1 | not read | not read | -79.4 |
| phase_noise, stretch | at most -112 dBc/Hz | not built | | | |
| model_frequency, sequencer rows | | not built | | | |

Figures in bold miss their limit and stand in `signoff/pending`. Power at ss_cold, ss_hot and ff_cold is 6.54, 6.48 and 9.52 mW. At ss_cold sample 6 of image_rejection stops at its operating point, and at ss_hot sample 9 the I and Q tanks run apart (2.124 and 2.340 GHz), so neither gives a figure and the row stays open at both corners.

## 4 Benches

Each bench is a plain ngspice deck in `benches/`. The table gives what it runs and the wall time of one run in the same sign-off run, with eight runs side by side on eight cores, against the CPU budget of the plan. Every bench but loops and div is over its budget. The RF section holds about 450 PSP transistors, and a Newton iteration of it took 3.7 ms (ngspice rusage at tt), so a 2.5 GHz run at 10 ps steps costs 1.1 to 2.5 s of CPU for every nanosecond simulated.

| Bench | Runs | tt | ss_cold | ss_hot | ff_cold | Budget |
|---|---|---|---|---|---|---|
| top | whole macro from en, codes 0 and 7, 135 ns each | 12.3 min | 10.5 | 10.3 | 15.5 | 8 min |
| mode | RF section, forced Q-leading start and bank step, codes 0 and 7 | 7.6 min | 5.3 | 4.9 | 10.4 | 3 min |
| tune | RF section, 8 codes at both vtune ends, 660 ns a ladder | 32.3 min | 24.7 | 24.0 | 49.1 | 3 min |
| irr | RF section at code 3, one sample (16 a corner) | 1.3 min | 0.8 | 0.8 | 1.8 | 1 min |
| push | RF section, two ladders, then supply steps at each code that reaches 2.44 GHz | 18.1 min | 13.5 | 12.2 | 34.5 | 3 min |
| div | two taps and div16 from a 2.58 GHz source, and a dead-tank run | 0.5 min | 0.4 | 0.3 | 0.6 | 1 min |
| loops | AC loop gain of both self-biased stages | under 1 s | 1 s | 1 s | under 1 s | 0.2 min |
| det | RF section at three reference currents | 4.6 min | 3.5 | 3.2 | 7.4 | 2 min |

The whole `.ci/run` of commit 9863b41 took 69.5 minutes on eight cores (382 minutes of CPU), against an aim of 30 minutes, and the spec check took 4100 s of it.

The integration method is trapezoidal with a 10 ps step. Against a 5 ps trapezoidal run it reads the oscillation frequency 0.19 % low (2.8054 against 2.8107 GHz at tt, code 0), so tune_high is read pessimistically and tune_low optimistically by about that much.

## 5 Open items

`signoff/pending` lists every row that is not met, with its best figure, and every part not built yet: the Python model, the phase-noise estimate, the self-test sequencer with its flow, the drawn core with its configuration of kind analog, the datasheet, and the faults that come with those parts. The sizing tables in `build/tables/` are written by `tools/sizing_tables.py` at the four corners, and `doc/plots/gmid.png` by `tools/plot_gmid.py`.
