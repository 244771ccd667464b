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
about 0.27 V across it at every corner. Each tank tunes with AC-coupled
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

The table below lists the leaf cells. Currents are from the schematic at tt.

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
