# wraref

wraref is a trimmed bandgap voltage reference for IHP SG13G2, built as a hard macro on the kit's 3.3 V devices (sg13_hv MOS, npn13G2, rhigh and cap_cmim). It gives 1.200 V after a production trim at 27 °C on a buffered output, VREF, that drives 2 pF to 20 pF and sources up to 1 µA. It runs from a 3.0 V to 3.6 V analog supply, draws about 14 µA, and stops every current when its enable EN is low. It is the shared reference of the ADCs and bias generators of a low-power image-sensor chip.

A self-biased ΔVBE/R core with no operational amplifier makes a PTAT current IP. An NMOS clamp pair forces the tops of two diode-connected npn13G2 branches (2 and 16 units, R0 in series with the larger) to the same voltage, and a cascode PMOS mirror closes the loop. The mirrored current flows into a trimmable rhigh resistor R2 above a diode-connected npn13G2 (Q4). A copy of the bias loop's VBE/Rb current IC joins it at tap Y, so R2b below the tap carries IP + IC and R2a above it carries IP alone. The core node VREFC is the scaled bandgap sum VBE(Q4) + IP·R2a + (IP + IC)·R2b, where the kit's first-order zero-TC voltage is only about 1.02 V. The 5-bit trim array sits in R2a just above the tap, so every trim step is a pure PTAT voltage and the production trim at 27 °C sets the slope as well as the voltage. A two-stage Miller amplifier in unity gain copies VREFC to VREF.

The specification's curvature technique, a deliberate mismatch of a mirror device and its bias twin whose channel-length modulation cancels the VBE curvature, is not used. In this kit the twin's lever after trim is 0.019 mV against the 0.3 mV that the curvature lever row asks for. A weak-inversion mirror of 2000/1 µm devices reaches 1.73 mV but misses the mismatch row (42.7 ppm/°C), and one of 4000/2 µm devices meets the mismatch row with only 0.26 mV of lever (three recorded attempts, design notes, Curvature lever). The twin is held at k = 1, so wraref has no curvature correction. Its bow after trim is the kit's own VBE curvature, about 0.44 mV at typical, and the curvature lever row stays listed in `signoff/pending` as unmet with its best figure.

The core is drawn in KLayout from the kit's device cells, 368 x 235 um, with the bipolars in a common centroid, the clamp pair, the cascodes and the mirror interdigitated or common-centroid with dummies, and R0, R2a, R2b and the trim segments interdigitated in one row of unit resistors. Every row of the specification is judged on the extracted core. The bias, start-up and buffer blocks are still schematic.

![wraref_core layout](doc/wraref_core_layout.png)

The chip's users read the datasheet, `doc/datasheet.rst`, with its electrical characteristics, the production trim procedure, the enable timing and the main curves.

The cascode gates come from stacks that run at half the core current, so the mirror keeps its saturation margin from 1.1 µA per branch at slow_cold to 4.5 µA at fast_hot.

```
VDDA ─┬────────────────┬──────────────────────────┬─────────────────────────────┬────────────────┐
      │ wraref_startup │ wraref_bias              │ wraref_core                 │ wraref_buffer  │
      │ P1, NS, C0,    │ VBE/Rb loop, IC copy,    │ clamp pair and cascodes,    │ PMOS pair on   │
      │ P2S, P2B, P2C, │ VCP stack, VN stack with │ cascode mirror, Cc, Q0:Q1 = │ its own wells, │
      │ EN inverter    │ twin MTW (k = 1)         │ 2:16 units, R0, Q4, R2b,    │ Miller output  │
      │  VNB ─────────►│────── VCP, VN, VNB ─────►│ tap Y, R2a with trim array  │ stage          │
      │                │────── ICT (IC into Y) ──►│                   VREFC ────┼─►          ────┼──► VREF
      │  VGN ──────────┼──────────────────────────┼─► VGN (also into the bias)  │                │
      │  ◄──── VGP ────┼──────────────────────────│ ◄── TRIM[4:0]               │                │
      │                │────── VPB ───────────────┼─────────────────────────────┼─► tail, output │
EN ──►│ ENB ───────────┼──────────────────────────┼─────────────────────────────┼─► off, VREF low│
VSSA ─┴────────────────┴──────────────────────────┴─────────────────────────────┴────────────────┘
```

## Results

Every figure below is from run A, `signoff run signoff/wraref.toml` on commit 20b030a, with the drawn core extracted by Magic (capacitance only) and the bias, start-up and buffer blocks as schematic. signoff's own table marks these rows "on the schematic", and its run notes that wraref_bias, wraref_startup and wraref_buffer are simulated from their SPICE netlists with no layout. `.ci/run` runs the same configuration. The corners are typical (tt, 3.3 V, 27 °C), slow_cold (ss, wcs passives, 3.0 V, −40 °C) and fast_hot (ff, bcs passives, 3.6 V, 125 °C). Mismatch rows use 30 fixed-seed samples, which draw the buffer's devices too. Every row measures the pin VREF, except the saturation margin, the clamp headroom and the clamp loop, which belong to the core.

| Figure | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| VREF at 27 °C, 3.3 V, code 16 | 0.95 V to 1.25 V | 1.1991 V | typical | extracted core |
| VREF against about 1.2 V (own row) | 1.14 V to 1.26 V | 1.1991 V | typical | extracted core |
| clamp-pair VDS (own row) | ≥ 0.2 V | 0.287 V | slow_cold | extracted core |
| mirror and cascode VDS − VDSAT (own row) | ≥ 0.1 V | 0.137 V | fast_hot | extracted core |
| VREF error after trim | ≤ 3 mV | 1.63 mV | slow_cold | extracted core |
| TC after trim, box method, −40 °C to 125 °C | ≤ 20 ppm/°C | 6.82 ppm/°C | slow_cold | extracted core |
| worst TC of 30 mismatch samples | ≤ 30 ppm/°C | 14.0 ppm/°C | typical | extracted core |
| TC at typical (stretch) | ≤ 10 ppm/°C | 2.30 ppm/°C | typical | extracted core |
| trim code margin inside the range | ≥ 0 LSB | 5.38 LSB | slow_cold, 30 samples per corner | extracted core |
| untrimmed VREF, mean ± 3σ of 30 samples | reported | 1.156 V to 1.248 V | typical | extracted core |
| line regulation, 3.0 V to 3.6 V | ≤ 1.5 mV/V | 0.55 mV/V | fast_hot | extracted core |
| PSRR at 10 kHz, 2 pF load | ≥ 40 dB | 58.3 dB | slow_cold | extracted core |
| PSRR at VREF, codes 0, 16 and 31, 2 pF and 20 pF (own row) | ≥ 46 dB | 58.3 dB | slow_cold, 20 pF | extracted core |
| PSRR at VREFC, codes 0, 16 and 31 (own row) | ≥ 50 dB | 58.2 dB | slow_cold | extracted core |
| supply current at 3.3 V, 27 °C | ≤ 16 µA | 14.03 µA | typical | extracted core |
| start-up from a 10 µs supply ramp | ≤ 50 µs | 27.5 µs | fast_hot | extracted core |
| start-up with 20 pF on VREF (own row) | ≤ 50 µs | 27.2 µs | fast_hot | extracted core |
| start-up overshoot, 2 pF and 20 pF (own row) | ≤ 10 % | 0.005 % | slow_cold, 20 pF | extracted core |
| recovery from a supply dip to 0 V, 1.0 V, 1.8 V or 2.5 V (own row) | ≤ 50 µs | 26.2 µs | typical | extracted core |
| clamp-loop phase margin | ≥ 50° | 93.2° | fast_hot | extracted core |
| buffer phase margin, 2 pF and 20 pF, 0 and 1 µA | ≥ 50° | 64.1° | fast_hot, 20 pF | extracted core |
| buffer open-loop gain (own row) | ≥ 80 dB | 104.8 dB | fast_hot | extracted core |
| buffer closed-loop output resistance (own row) | ≤ 500 Ω | 21.1 Ω | fast_hot | extracted core |
| buffer VDS − VDSAT, drain-end segments and output devices (own row) | ≥ 0.1 V | 0.121 V | fast_hot | extracted core |
| buffer supply current (own row) | ≤ 3 µA | 2.73 µA | typical | extracted core |
| supply current with EN low (own row, printed at every corner) | ≤ 50 nA | 2.28 nA | typical | extracted core |
| settling from the rising edge of EN (own row) | ≤ 50 µs | 20.1 µs | fast_hot | extracted core |
| recovery after EN-low pulses of 10 ns to 10 µs (own row) | ≤ 50 µs | 20.1 µs | fast_hot | extracted core |
| output noise, 10 Hz to 100 kHz (stretch) | ≤ 250 µV | 91.5 µV rms | typical | extracted core, estimated from .noise |
| curvature lever after an ideal trim (own row, unmet) | ≥ 0.3 mV | 0.019 mV | typical | extracted core |
| TC gain of the chosen k over k = 1 (own row) | ≥ 0 ppm/°C | 0 ppm/°C, k = 1 | all | extracted core |
| LU.b and wide-line spacing violations on the drawn core (own rows) | 0 | 0 | drawing | layout |
| model against transistors, VREF from −40 °C to 125 °C at the trimmed code | ≤ 1 mV | 0.029 mV | fast_hot | model and extracted core |

`signoff run signoff/wraref_core.toml` runs the kit's DRC (no error), LVS (match) and extraction on the core alone, and holds two rows of its own (run on the same commit as run A).

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| systematic clamp offset, \|V(VA) − V(VB)\|, whole macro at code 16 | ≤ 1 mV | 0.031 mV | fast_hot | extracted core |
| core area, bounding box | ≤ 100 000 µm² | 86 539 µm² | | layout |

The curvature lever is listed in `signoff/pending`, which CI prints, with its best figure. It carries its three recorded attempts (`doc/lever`), so it is the one unmet row that `signoff run --release` accepts. The trim register's rows are listed there too, as not built yet.

The error and noise model (`wraref/model.py`) predicts VREF from the scaled sum and the buffer's offset, with parameters that the command bench `model` fits at each corner from its block benches: VBE of the npn13G2 units, one rhigh unit, one trim switch, the core and bias loops at code 0, and spot noise densities from .noise. It agrees with the extracted transistors at the trimmed code within 0.029 mV at every corner. Its integrated noise from 10 Hz to 100 kHz is 94.2 µV rms against 91.5 µV from .noise at typical. The planted fault `bias_diode_emitters` moves that agreement to 4.47 mV. `make yield` trims 1000 model dice a corner with the production procedure, with the buffer's offset drawn too. At typical 99.9 % have a code in range and 98.7 % a TC after trim of at most 20 ppm/°C, and the worst die at any corner ends at 25.0 ppm/°C. The design notes compare these dice with the 30 transistor samples.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | 3.0 V to 3.6 V analog supply |
| VSSA | ground | ground and substrate |
| EN | input | enable at VDDA levels, high to run. Low stops every current and pulls VREF to VSSA |
| VREF | output | 1.200 V after trim, buffered, for 2 pF to 20 pF and a DC load of 0 to 1 µA sourced |
| TRIM4 to TRIM0 | input | static trim code at VDDA levels, never floating, code 16 is mid-scale and a high bit inserts its R2 segment |

## Running the design

The machine needs ngspice, KLayout's Python module, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command, which judges every figure. The scripts use numpy, scipy and, for the datasheet's plots, matplotlib, which `.ci/run` installs. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows listed in `signoff/pending`.

```
bash .ci/run     # installs the packages, then runs make check
make check       # Python tests, the layout, signoff run on every configuration in signoff/, then signoff/pending
make layout      # build/gds/wraref_core.gds from layout/wraref_core.py
```

One bench at one corner is run with `make sim BENCH=tc CORNER=slow_cold`. The following targets are not part of CI. Their results are recorded in the design notes and the datasheet. `make yield` and `make datasheet` read the run that `make check` leaves in `build/signoff/wraref`.

| Target | Runs |
|---|---|
| `make curvature` | the curvature bench by hand at all three corners, with its table over k |
| `make tap` | the sweep of Rb's unit length for the best TC after an ideal trim at typical |
| `make picture` | the layout picture in doc/ |
| `make lambda` | the channel-length modulation of the mirror candidates at three temperatures |
| `make crossings` | the vref, start-up, TC, buffer loop and enable benches at four crossings of the supply, temperature and process ranges, on the extracted core |
| `make yield` | the unit mismatch benches at every corner (`python3 -m wraref.mismatch`), then 1000 model dice a corner trimmed with the production procedure (`python3 -m wraref.trim_yield`), into build/yield |
| `make datasheet` | `make yield` and `make picture`, then the datasheet's plots in doc/datasheet from `doc/figures.py` |

## Layout of the repository

| Path | Contents |
|---|---|
| netlist/ | the leaf blocks and the top level, hand-written SPICE, with the unit resistor lines typed out by netlist/units.py |
| layout/ | the drawing script of wraref_core and the script of its picture |
| bench/ | ngspice decks for each row, the TC and curvature command benches, and the scripts of the make targets above |
| wraref/ | the trim procedure, the measurements, the benches' post-processing, the layout rule script, the error and noise model, the trim yield and the unit mismatch benches |
| signoff/ | the configurations (wraref.toml for the macro, wraref_core.toml for the drawn core), the copy of the locked limits and the pending list |
| tests/ | Python tests, the decks they run (tests/cases) and the planted faults (tests/faults) |
| doc/ | the datasheet with its plots and their generator, the design review table, the design notes and the records of the curvature lever's three attempts (doc/lever) |
