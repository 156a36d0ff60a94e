# wraref

wraref is a trimmed bandgap voltage reference for IHP SG13G2, built as a hard macro on the kit's 3.3 V devices (sg13_hv MOS, npn13G2, rhigh and cap_cmim). It gives 1.200 V after a production trim at 27 °C on a buffered output, VREF, that drives 2 pF to 20 pF and sources up to 1 µA. It runs from a 3.0 V to 3.6 V analog supply VDDA and draws about 14 µA from it. EN low stops every current drawn from VDDA. A trim register on the 1.2 V digital supply DVDD reads the chip's fuses at power-up and applies their code through five level shifters, and in production test it takes the trim code directly. DVDD keeps the leakage of the register and of the shifters' low side, which EN does not gate. It is the shared reference of the ADCs and bias generators of a low-power image-sensor chip.

A self-biased ΔVBE/R core with no operational amplifier makes a PTAT current IP. An NMOS clamp pair forces the tops of two diode-connected npn13G2 branches (4 and 96 units, R0 in series with the larger) to the same voltage, and a cascode PMOS mirror closes the loop. The mirrored current flows into a trimmable rhigh resistor R2 above a diode-connected npn13G2 (Q4). A copy of the bias loop's VBE/Rb current IC joins it at tap Y, so R2b below the tap carries IP + IC and R2a above it carries IP alone. The core node VREFC is the scaled bandgap sum VBE(Q4) + IP·R2a + (IP + IC)·R2b, where the kit's first-order zero-TC voltage is only about 1.02 V. The 5-bit trim array sits in R2a just above the tap, so every trim step is a pure PTAT voltage and the production trim at 27 °C sets the slope as well as the voltage. The step is 2.0 mV, which the emitter ratio of 24 allows, because the larger npn arrays halve the untrimmed spread. A two-stage Miller amplifier in unity gain copies VREFC to VREF.

The trim code comes from wraref_trimreg, synthesisable SystemVerilog on the kit's standard cells. After its reset it strobes the fuse block for eight clock cycles, stores FUSE xor 10000b and raises READY, so an unprogrammed part runs at mid-scale. TEST_EN selects TEST_CODE for the production trim. Five static DVDD-to-VDDA shifters (wraref_level) feed the code to the core's trim inverters. Each shifter has a defined power-up state, so with DVDD at 0 V the macro runs at code 16.

The specification's curvature technique, a deliberate mismatch of a mirror device and its bias twin whose channel-length modulation cancels the VBE curvature, is not used. In this kit the twin's lever after trim is 0.015 mV (run E) against the 0.3 mV that the curvature lever row asks for. A weak-inversion mirror of 2000/1 µm devices reaches 1.73 mV but misses the mismatch row (42.7 ppm/°C), and one of 4000/2 µm devices meets the mismatch row with only 0.26 mV of lever (three recorded attempts, design notes, Curvature lever). The twin is held at k = 1, so wraref has no curvature correction. Its bow after trim is the kit's own VBE curvature, 0.47 mV at typical, and the curvature lever row stays listed in `signoff/pending` as unmet with its best figure.

The whole macro is drawn in KLayout from the kit's device cells and the register's routed block, 367.24 x 255.83 um (0.0940 mm²), and passes the kit's DRC and LVS as one cell. Each leaf has its own drawing script and its own configuration with DRC, LVS and extraction. The core holds the bipolars in a common centroid inside a ring of dummy units drawn without emitters, partly under its compensation capacitor, the clamp pair, the cascodes and the mirror in common-centroid rows with dummies, and R0, R2a, R2b, the trim segments and Rb interdigitated in one array of unit resistors, so that Rb and R2b share one centroid. The buffer's input pair and load, and the bias block's mirrors and stacks, are common-centroid with dummies. Every row of the specification is judged with every leaf extracted, and the register is simulated as gates on the kit's standard-cell SPICE. `make lef` writes the abstract for a chip's placement.

![wraref_top layout](doc/wraref_top_layout.png)

The chip's users read the datasheet, `doc/datasheet.rst`, with its electrical characteristics, the production trim procedure, the enable timing and the main curves.

The cascode gates come from stacks that run at half the core current, so the mirror keeps its saturation margin from 1.1 µA per branch at slow_cold to 4.5 µA at fast_hot.

```
VDDA ─┬────────────────┬──────────────────────────┬─────────────────────────────┬────────────────┐
      │ wraref_startup │ wraref_bias              │ wraref_core                 │ wraref_buffer  │
      │ P1, NS, C0,    │ VBE/Rb loop, IC copy,    │ clamp pair and cascodes,    │ PMOS pair on   │
      │ P2S, P2B, P2C, │ VCP stack, VN stack with │ cascode mirror, Cc, Q0:Q1 = │ its own wells, │
      │ EN inverter    │ twin MTW (k = 1)         │ 4:96 units, R0, Q4, R2b,    │ Miller output  │
      │  VNB ─────────►│────── VCP, VN, VNB ─────►│ tap Y, R2a with trim array  │ stage          │
      │                │────── ICT (IC into Y) ──►│                   VREFC ────┼─►          ────┼──► VREF
      │  VGN ──────────┼──────────────────────────┼─► VGN (also into the bias)  │                │
      │  ◄──── VGP ────┼──────────────────────────│ ◄── TRIM[4:0]               │                │
      │                │────── VPB ───────────────┼─────────────────────────────┼─► tail, output │
EN ──►│ ENB ───────────┼──────────────────────────┼─────────────────────────────┼─► off, VREF low│
VSSA ─┴────────────────┴──────────────────────────┴─────────────────────────────┴────────────────┘
```

## Results

Every figure below is from run E, `make configs` (every configuration in `signoff/`, as `make check` runs them) in the working checkout on commit fdd01d7. Every leaf (bias, start-up, core, buffer and level shifters) is drawn and extracted alone by Magic (capacitance only), and the register is simulated as gates in the power-up bench. The rows of `signoff/wraref.toml` run the analog level assembled from these separately extracted leaves, without the routing between them. Only the wraref_top rows run the macro extracted as one cell. The curvature bench alone simulates the bias from its schematic, because its sweep changes the width of the twin MTW. The corners are typical (tt, 3.3 V, 27 °C), slow_cold (ss, wcs passives, 3.0 V, −40 °C) and fast_hot (ff, bcs passives, 3.6 V, 125 °C). Mismatch rows use 30 fixed-seed samples. Every row measures the pin VREF, except the saturation margin, the clamp headroom and the clamp loop, which belong to the core. Every simulation shunts each node with 10 TΩ (design notes, Design failures), which moves VREF by 4.4 µV.

| Figure | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| VREF at 27 °C, 3.3 V, code 16 | 0.95 V to 1.25 V | 1.2002 V | typical | extracted |
| VREF against about 1.2 V (own row) | 1.14 V to 1.26 V | 1.2002 V | typical | extracted |
| clamp-pair VDS (own row) | ≥ 0.2 V | 0.282 V | slow_cold | extracted |
| mirror and cascode VDS − VDSAT (own row) | ≥ 0.1 V | 0.130 V | fast_hot | extracted |
| VREF error after trim, nominal die | ≤ 3 mV | 0.33 mV | fast_hot | extracted |
| TC after trim, box method, −40 °C to 125 °C | ≤ 20 ppm/°C | 3.54 ppm/°C | typical | extracted |
| TC after trim on the nominal die (own row) | ≤ 6 ppm/°C | 3.54 ppm/°C | typical | extracted |
| worst TC of 30 mismatch samples | ≤ 30 ppm/°C | 12.2 ppm/°C | typical sample 6 | extracted |
| mean + 3σ of TC over 30 mismatch samples (own row, unmet) | ≤ 10 ppm/°C | 12.9 ppm/°C | typical | extracted |
| TC at typical (stretch) | ≤ 10 ppm/°C | 3.54 ppm/°C | typical | extracted |
| trim step, codes 0 to 31 at 27 °C (own row) | ≤ 2.3 mV | 2.01 mV | fast_hot | extracted |
| trim code margin inside the range | ≥ 0 LSB | 7.46 LSB | slow_cold sample 9, 30 samples per corner | extracted |
| untrimmed VREF, mean ± 3σ of 30 samples | reported | 1.183 V to 1.220 V | typical | extracted |
| line regulation, 3.0 V to 3.6 V | ≤ 1.5 mV/V | 0.16 mV/V | fast_hot | extracted |
| PSRR at 10 kHz, 2 pF load | ≥ 40 dB | 53.2 dB | slow_cold | extracted |
| PSRR at VREF, codes 0, 16 and 31, 2 pF and 20 pF (own row) | ≥ 46 dB | 53.1 dB | slow_cold, 20 pF | extracted |
| PSRR at VREFC, codes 0, 16 and 31 (own row) | ≥ 50 dB | 53.0 dB | slow_cold | extracted |
| supply current from VDDA at 3.3 V, 27 °C | ≤ 16 µA | 13.98 µA | typical | extracted |
| start-up from a 10 µs supply ramp | ≤ 50 µs | 28.2 µs | typical | extracted |
| start-up with 20 pF on VREF (own row) | ≤ 50 µs | 27.5 µs | fast_hot | extracted |
| start-up overshoot, 2 pF and 20 pF (own row) | ≤ 10 % | 0.071 % | slow_cold, 20 pF | extracted |
| recovery from a supply dip to 0 V, 1.0 V, 1.8 V or 2.5 V (own row) | ≤ 50 µs | 24.4 µs | typical | extracted |
| clamp-loop phase margin | ≥ 50° | 99.0° | fast_hot | extracted |
| buffer phase margin, 2 pF and 20 pF, 0 and 1 µA | ≥ 50° | 62.6° | fast_hot, 20 pF | extracted |
| buffer open-loop gain (own row) | ≥ 80 dB | 105.3 dB | fast_hot | extracted |
| buffer closed-loop output resistance (own row) | ≤ 500 Ω | 21.2 Ω | fast_hot | extracted |
| buffer VDS − VDSAT, drain-end segments and output devices (own row) | ≥ 0.1 V | 0.124 V | fast_hot | extracted |
| buffer supply current from VDDA (own row) | ≤ 3 µA | 2.63 µA | typical | extracted |
| supply current from VDDA with EN low (own row, printed at every corner) | ≤ 50 nA | 3.25 nA | typical | extracted |
| trim code with DVDD at 0 V, VDDA ramps of 1 µs, 100 µs and 1 ms (own rows, code and held) | 16 | 16, held | every corner | extracted |
| settling at power-up with the register reading fuses 01101b, from the start of the ramps (own row) | ≤ 50 µs | 29.5 µs | slow_cold | extracted, register as gates |
| code at the trim switches after that power-up (own row) | 29 | 29 | every corner | extracted, register as gates |
| register outputs that differ from the reference model, Icarus | 0 | 0 | | RTL |
| register outputs unknown after reset, Icarus | 0 | 0 | | RTL |
| routing and DRC violations of the routed register | 0 | 0 | | flow |
| worst setup and hold slack of the routed register, slow and fast Liberty, 5 % derate | ≥ 0 ns | 11.03 ns, 0.149 ns | fast for hold | flow |
| settling from the rising edge of EN (own row) | ≤ 50 µs | 20.3 µs | fast_hot | extracted |
| recovery after EN-low pulses of 10 ns to 10 µs (own row) | ≤ 50 µs | 20.3 µs | fast_hot | extracted |
| output noise, 10 Hz to 100 kHz (stretch) | ≤ 250 µV | 78.5 µV rms | typical | extracted, estimated from .noise |
| curvature lever after an ideal trim (own row, unmet) | ≥ 0.3 mV | 0.015 mV | typical | extracted, bias from its schematic |
| TC gain of the chosen k over k = 1 (own row) | ≥ 0 ppm/°C | 0 ppm/°C, k = 1 | all | extracted, bias from its schematic |
| LU.b and wide-line spacing violations on every leaf and the macro (own rows) | 0 | 0 | drawing | layout |
| model against transistors, VREF from −40 °C to 125 °C at the trimmed code | ≤ 1 mV | 0.036 mV | slow_cold | model and extracted |

The three PSRR rows run the analog level from the leaves extracted one by one. On the drawn macro the routing between the leaves couples VDDA into the clamp gate line VGN, and the PSRR is lower.

Each drawn leaf and the assembled macro has its own configuration, which runs the kit's DRC (no error), LVS (match) and extraction, and holds rows of its own (run E). Each ends in SIGNOFF PASS.

| Configuration | Figure | Limit | Value | Corner |
|---|---|---|---|---|
| wraref_core | systematic clamp offset, \|V(VA) − V(VB)\|, whole macro at code 16 | ≤ 1 mV | 0.038 mV | fast_hot |
| wraref_core | core area, bounding box | ≤ 100 000 µm² | 45 785 µm² | |
| wraref_bias | copy error of IC against the bias current | ≤ 1 % | 0.124 % | slow_cold |
| wraref_startup | current injected by P2 once the core runs | ≤ 10 nA | 0.0027 nA | fast_hot |
| wraref_buffer | systematic offset, \|V(VREF) − V(VREFC)\| | ≤ 1 mV | 0.113 mV | fast_hot |
| wraref_level | trim code with DVDD at 0 V after a 1 µs VDDA ramp | 16 | 16 | every corner |
| wraref_top | VREF of the extracted macro, code 16 through the test inputs | 1.14 V to 1.26 V | 1.2003 V | typical |
| wraref_top | macro area, bounding box | ≤ 100 000 µm² | 93 951 µm² | |

The planted faults are slips that a designer could make, each drawn and netlisted together where the block is drawn. `startup_sense_gate` (P1's gate on its own drain) fails the start-up row, `startup_no_injection` (P2B and P2C drains on C0) fails the supply-current row, `bias_diode_emitters` (one of QB's two units drawn as a dummy) moves the model's agreement, `register_no_xor` fails the register testbench, and `layout_mirror_segment` (A3 drawn twice in the mirror) fails LVS of the core.

The curvature lever and the spread of the TC over the 30 samples (tc_spread) are listed in `signoff/pending`, which CI prints, with their best figures. Each carries its three recorded attempts (`doc/lever`, `doc/spread`), so they are the two unmet rows that `signoff run --release` accepts. The drawn design gives 12.9 ppm/°C for the mean plus three sigma of the TC over the 30 samples against the row's 10 ppm/°C. On the model only clamp devices of four times the drawn area come under 10 ppm/°C, and they do not fit the macro's 100 000 µm² row.

The error and noise model (`wraref/model.py`) predicts VREF from the scaled sum and the buffer's offset, with parameters that the command bench `model` fits at each corner from its block benches: VBE of the npn13G2 units, one rhigh unit, one trim unit, one trim switch, the core and bias loops at code 0, and spot noise densities from .noise. It agrees with the extracted transistors at the trimmed code within 0.036 mV at every corner. Its integrated noise from 10 Hz to 100 kHz is 81.5 µV rms against 78.5 µV from .noise at typical. `make yield` trims 1000 model dice a corner with the production procedure, with the buffer's offset drawn too. After run E, every die at every corner has a code in range and a TC after trim of at most 20 ppm/°C, the 99th percentile is 12.0 to 13.7 ppm/°C and the worst die ends at 18.9 ppm/°C (slow_cold). The first circuit, with Q0:Q1 at 2:16 and a 3.41 mV step, had 1.3 % of dice above 20 ppm/°C at typical. `make options` compares the design options on the same model. The design notes (Trimmed TC over production, Trim yield) give both tables.

## Pins

The macro is wraref_top. It contains the analog level wraref, whose pins are VDDA, DVDD, VSSA, EN, VREF and TRIM4 to TRIM0 at DVDD levels, and the register wraref_trimreg.

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDDA | supply | | 3.0 V to 3.6 V analog supply |
| DVDD | supply | | 1.08 V to 1.32 V, the register and the low side of the shifters |
| VSSA | ground | | ground of both supplies and the substrate |
| VREF | output | | 1.200 V after trim, buffered, for 2 pF to 20 pF and a DC load of 0 to 1 µA sourced |
| EN | input | VDDA | high to run. Low stops every VDDA current and pulls VREF to VSSA |
| CLK | input | DVDD | register clock, up to 50 MHz, needed only until READY |
| RST_N | input | DVDD | register reset, asserted asynchronously, released through two flops |
| FUSE4 to FUSE0 | input | DVDD | the chip's fuse bits, valid while FUSE_READ is high |
| FUSE_READ | output | DVDD | fuse sense strobe, high for eight clock cycles after each reset |
| READY | output | DVDD | high once the fuse code is applied |
| TEST_EN | input | DVDD | high to apply TEST_CODE in place of the fuse code |
| TEST_CODE4 to TEST_CODE0 | input | DVDD | trim code for the production trim, code 16 is mid-scale and a high bit inserts its R2 segment |

The register's sequence, the fuse map and the production trim through TEST_EN and TEST_CODE are in the datasheet.

## Running the design

The machine needs ngspice, Icarus Verilog, Yosys with its built-in SystemVerilog reader, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (platform ihp-sg13g2), KLayout's Python module, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command, which judges every figure. The scripts use numpy, scipy and, for the datasheet's plots, matplotlib, which `.ci/run` installs. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows listed in `signoff/pending`.

```
bash .ci/run     # installs the packages, then runs make check
make check       # the layout and its abstract, Python tests, signoff run on every configuration in signoff/ at once, then signoff/pending
make layout      # the register's flow, then every leaf and the macro into build/gds
make lef         # build/lef/wraref_top.lef from the drawn macro
```

One bench at one corner is run with `make sim BENCH=tc CORNER=slow_cold`. The following targets are not part of CI. Their results are recorded in the design notes and the datasheet. `make yield` and `make datasheet` read the run that `make check` leaves in `build/signoff/wraref`.

| Target | Runs |
|---|---|
| `make curvature` | the curvature bench by hand at all three corners, with its table over k |
| `make tap` | the sweep of Rb's unit length for the best TC after an ideal trim at typical, which sets Rb's unit count |
| `make picture` | the layout pictures of the macro and the core in doc/ |
| `make register` | the register's Icarus testbench and reset test, which signoff also runs |
| `make flow` | the register through the kit's OpenROAD flow into build/flow, which `make layout` and the register_flow bench also run |
| `make routed` | the register's flow, then its routed netlist and the macro's netlist for LVS with it, into build/netlist |
| `make gates` | netlist/wraref_trimreg.spice typed out of Yosys's synthesis of the register |
| `make lambda` | the channel-length modulation of the mirror candidates at three temperatures |
| `make crossings` | the vref, start-up, TC, buffer loop, enable and shifter benches at four crossings of the supply, temperature and process ranges, on every drawn leaf extracted |
| `make yield` | the unit mismatch benches at every corner (`python3 -m wraref.mismatch`), then 1000 model dice a corner trimmed with the production procedure (`python3 -m wraref.trim_yield`), into build/yield |
| `make options` | after `make yield`, the design options for the trimmed TC over production on the same model and sigmas (`python3 -m wraref.options`), into build/yield/options.json |
| `make datasheet` | `make yield` and `make picture`, then the datasheet's plots in doc/datasheet from `doc/figures.py` |

## Layout of the repository

| Path | Contents |
|---|---|
| netlist/ | the leaf blocks, wraref and wraref_top, hand-written SPICE, with the unit resistor lines typed out by netlist/units.py, the register's gate-level netlist typed out by netlist/gates.py, and netlist/top.py, which writes the macro's netlist with the routed register for LVS |
| rtl/ | the trim register in SystemVerilog |
| flow/ | the register's configuration, constraints and run script for the kit's OpenROAD flow |
| layout/ | the drawing primitives (draw.py), one drawing script for each leaf, the macro's assembly (wraref_top.py), its abstract (lef.py) and the picture script |
| bench/ | ngspice decks for each row, the TC, curvature, model and power-up command benches, the register's Icarus testbenches (bench/register) and its flow bench, and the scripts of the make targets above |
| wraref/ | the trim procedure, the measurements, the benches' post-processing, the layout rule script, the error and noise model, the trim yield, the design options on the model and the unit mismatch benches |
| signoff/ | the configurations (wraref.toml for every row of the specification, one for each drawn leaf, wraref_top.toml for the assembled macro), the copy of the locked limits and the pending list |
| tests/ | Python tests, the decks they run (tests/cases) and the planted faults (tests/faults) |
| doc/ | the datasheet with its plots and their generator, the design review table, the design notes and the records of the three attempts at the curvature lever (doc/lever) and at the TC spread (doc/spread) |
