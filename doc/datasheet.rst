wraref datasheet
================

wraref is a trimmed bandgap voltage reference for IHP SG13G2, delivered as a hard macro on the kit's 3.3 V devices. It gives 1.200 V after a production trim at 27 °C and holds it within 6.8 ppm/°C from −40 °C to 125 °C at every process corner. A unity-gain buffer drives the output VREF, which takes 2 pF to 20 pF and sources up to 1 µA, and an enable input stops every current. It is the shared reference of the ADCs and bias generators of a low-power image-sensor chip.

A self-biased ΔVBE/R core with no operational amplifier makes a PTAT current IP, which flows into a trimmable rhigh resistor R2 above a diode-connected npn13G2. A copy of the bias loop's VBE/Rb current joins it at a tap in R2, so the core node VREFC is the scaled bandgap sum VBE + IP·R2 + IC·R2b. The 5-bit trim array sits above the tap, where only IP flows, so every trim step is a pure PTAT voltage and the trim at one temperature sets the slope as well as the voltage. A two-stage Miller amplifier copies VREFC to VREF.

wraref has no curvature correction. The twin device of the specification's curvature technique moves the bow after trim by only 0.019 mV in this kit, so it is held at its neutral size (k = 1), and the remaining bow is the kit's own VBE curvature, about 0.44 mV at typical.

Features
--------

- 1.200 V after trim, 1.63 mV at most from the target at 27 °C
- TC after trim 2.3 ppm/°C typical, 6.8 ppm/°C at most over the process corners
- buffered output for 2 pF to 20 pF and 0 to 1 µA, 21 Ω or less of output resistance
- 14.0 µA from 3.3 V, 2.3 nA with EN low
- 3.0 V to 3.6 V supply, PSRR 58 dB at 10 kHz or better
- 92 µV rms output noise from 10 Hz to 100 kHz
- self-starting, settled within 28 µs of a 10 µs supply ramp or within 21 µs of EN, and recovers from supply dips to 0 V
- 5-bit static trim, two readings at 27 °C choose the code
- core of 368 µm by 235 µm, 0.087 mm²

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDDA
     - supply
     - analog supply, 3.0 V to 3.6 V
   * - VSSA
     - ground
     - ground and substrate
   * - EN
     - input
     - enable at VDDA or VSSA level, high to run. Low stops every current and pulls VREF to VSSA.
   * - VREF
     - output
     - buffered reference voltage
   * - TRIM4 to TRIM0
     - input
     - static trim code at VDDA or VSSA level, never floating. Code 16 is mid-scale, and a high bit inserts its segment of R2.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - max
     - unit
   * - supply voltage VDDA
     - 3.0
     - 3.6
     - V
   * - junction temperature
     - −40
     - 125
     - °C
   * - load capacitance on VREF
     - 2
     - 20
     - pF
   * - DC load current, sourced from VREF
     - 0
     - 1
     - µA
   * - supply ramp time from 0 V
     -
     - 10
     - µs

The DC load current is the current that VREF sources into its load. The buffer bench runs at both ends of its range, 0 and 1 µA. A load that returns current into VREF has not been simulated.

Electrical characteristics
--------------------------

The corners are typical (tt, 3.3 V, 27 °C), slow_cold (ss, wcs passives, 3.0 V, −40 °C) and fast_hot (ff, bcs passives, 3.6 V, 125 °C). Min and max are the extremes over the three corners, or over the model's 1000 dice where the conditions say so. Every figure is at VREF with a 2 pF load unless the conditions say otherwise. The source column tells where each figure comes from.

- **extracted** is the macro with the drawn core extracted by Magic (capacitance only) and the bias, start-up and buffer blocks as schematic, simulated in ngspice. Run A is ``signoff run signoff/wraref.toml`` on commit 20b030a, whose tables are ``build/signoff/wraref/spec/table.md`` and ``values.csv``. ``.ci/run`` runs the same configuration.
- **model** is ``wraref/model.py`` with the parameters that the model bench fitted in run A. Run B is ``make yield`` after run A (1000 dice a corner, seed 20261225, unit sigmas from ``python3 -m wraref.mismatch``, 200 copies, seed 1). The model's dice draw the buffer's offset as well.
- **layout** is ``signoff run signoff/wraref_core.toml`` on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 26 24 8 8 8 8 9 9

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source
     - run
   * - output voltage after trim
     - 27 °C, code from the production trim
     - 1.19912
     - 1.19912
     - 1.20163
     - V
     - extracted
     - A
   * - error after trim
     - 27 °C
     -
     - 0.88
     - 1.63
     - mV
     - extracted
     - A
   * - TC after trim, box method
     - −40 °C to 125 °C, every corner
     -
     - 2.30
     - 6.82
     - ppm/°C
     - extracted
     - A
   * - TC after trim over mismatch
     - typical, 30 fixed-seed samples, worst
     -
     -
     - 14.0
     - ppm/°C
     - extracted
     - A
   * - TC after trim over mismatch
     - typical, 1000 dice, median and 99th percentile
     -
     - 5.7
     - 20.8
     - ppm/°C
     - model
     - B
   * - dice with TC after trim at most 20 ppm/°C
     - 1000 dice a corner
     - 98.7
     -
     -
     - %
     - model
     - B
   * - untrimmed output
     - 27 °C, code 16, typical
     -
     - 1.1991
     -
     - V
     - extracted
     - A
   * - untrimmed output spread
     - 27 °C, code 16, typical, 1000 dice, one sigma
     -
     - 16.1
     -
     - mV
     - model
     - B
   * - trim step
     - 27 °C, mean of codes 0 to 31
     -
     - 3.41
     -
     - mV
     - model
     - B
   * - trim range
     - 27 °C, typical, codes 0 and 31
     - 1.1442
     -
     - 1.2500
     - V
     - model
     - B
   * - dice with a trim code in range
     - 1000 dice a corner
     - 99.9
     -
     -
     - %
     - model
     - B
   * - buffer offset, VREF − VREFC
     - 27 °C, typical, 30 fixed-seed samples, mean and sigma
     -
     - −0.06
     - 0.37
     - mV
     - extracted
     - A
   * - line regulation
     - VDDA 3.0 V to 3.6 V
     - 0.055
     - 0.12
     - 0.55
     - mV/V
     - extracted
     - A
   * - PSRR
     - 10 kHz, 2 pF and 20 pF, codes 0, 16 and 31
     - 58.3
     - 61.1
     - 62.0
     - dB
     - extracted
     - A
   * - supply current
     - 3.3 V, 27 °C, typical, EN high
     -
     - 14.03
     -
     - µA
     - extracted
     - A
   * - supply current
     - EN low, every corner
     - 2.0
     - 2.3
     - 7.2
     - nA
     - extracted
     - A
   * - output resistance
     - closed loop, 0 to 1 µA sourced
     - 8.7
     - 9.9
     - 21.1
     - Ω
     - extracted
     - A
   * - buffer phase margin
     - 2 pF and 20 pF, 0 and 1 µA
     - 64.1
     - 75.6
     -
     - °
     - extracted
     - A
   * - buffer open-loop gain
     - 0 and 1 µA
     - 104.8
     - 112.9
     -
     - dB
     - extracted
     - A
   * - start-up time
     - 10 µs ramp from 0 V, 2 pF, to within 1 % of the final value
     - 26.6
     - 27.4
     - 27.5
     - µs
     - extracted
     - A
   * - start-up time
     - 10 µs ramp from 0 V, 20 pF
     - 24.1
     - 26.9
     - 27.2
     - µs
     - extracted
     - A
   * - start-up overshoot
     - 2 pF and 20 pF
     -
     - 0
     - 0.005
     - %
     - extracted
     - A
   * - settling from EN high
     - EN low for 60 µs, to within 1 %
     - 17.4
     - 19.4
     - 20.1
     - µs
     - extracted
     - A
   * - recovery from an EN-low pulse
     - 10 ns to 10 µs low, to within 1 %
     -
     - 19.4
     - 20.1
     - µs
     - extracted
     - A
   * - recovery from a supply dip
     - 5 µs dip to 0 V, 1.0 V, 1.8 V or 2.5 V, to within 1 %
     - 14.6
     - 26.2
     - 26.2
     - µs
     - extracted
     - A
   * - clamp-loop phase margin
     -
     - 93.2
     - 95.4
     - 97.6
     - °
     - extracted
     - A
   * - output noise
     - 10 Hz to 100 kHz, typical, from .noise
     -
     - 91.5
     -
     - µV rms
     - extracted
     - A
   * - output noise
     - 10 Hz to 100 kHz, typical, from five spot densities
     -
     - 94.2
     -
     - µV rms
     - model
     - A
   * - output noise density
     - 10 kHz, typical
     -
     - 403
     -
     - nV/√Hz
     - extracted
     - A
   * - model against transistors
     - −40 °C to 125 °C at the trimmed code, largest difference
     -
     -
     - 0.029
     - mV
     - model
     - A
   * - core area
     - bounding box of wraref_core
     -
     - 86 539
     -
     - µm²
     - layout
     - A

The untrimmed output spans 1.156 V to 1.248 V (mean ± 3σ of the 30 transistor samples, run A), and the curvature of the kit's VBE, not the trim, limits the TC at typical.

Production trim
---------------

The trim is done once per die at 27 °C with VDDA at 3.3 V and EN high. VREF is buffered, so a meter of 10 MΩ input resistance reads it within 10 µV. The readings include the buffer's offset, which the trim removes at 27 °C.

1. Set TRIM4 to TRIM0 low (code 0), wait 100 µs and read VREF.
2. Set them high (code 31), wait 100 µs and read VREF.
3. Write the two readings, one ``code volts`` pair per line, and run ``python3 -m wraref.trim FILE``. It takes VREF as linear in the code through the two points and returns the code whose predicted VREF lies nearest 1.200 V, with the ideal code and its margin inside the range. It refuses a missing, repeated or garbled reading and any reading outside 0.5 V to 2.0 V.
4. Hold the returned code on TRIM4 to TRIM0 (bit 4 is the most significant).

A die whose ideal code lies outside 0 to 31 (``in_range no``) is set to the nearest end and misses 1.200 V. The model puts one die in 1000 there.

Load, start-up and brown-out
----------------------------

VREF is driven by a two-stage amplifier in unity gain from the core node, with a closed-loop output resistance of 9 Ω to 21 Ω. A load capacitance of 2 pF to 20 pF keeps at least 64° of phase margin with 0 to 1 µA of load.

At power-up, a start-up device injects current into the bias loop and the clamp gates until a 0.5 pF capacitor has charged through a copy of the core current, and then turns off with zero gate drive. The capacitor charges only once that copy exceeds a fraction of the bias current, so a core that comes back from a supply dip near zero current is still started. VREF overshoots its final value by 0.005 % at most at the corners and settles within 27.5 µs of the start of a 10 µs ramp. Dips to 0 V, 1.0 V, 1.8 V and 2.5 V for 5 µs recover within 26.2 µs at every corner.

Enable
------

EN is driven at VDDA levels. With EN low every current of the macro stops, the start-up capacitor is emptied so that the next rising edge starts the core again, and VREF is pulled to VSSA through about 10 kΩ.

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
   * - supply current with EN low
     - averaged from 50 µs to 60 µs after EN falls, every corner
     - 2.0
     - 2.3
     - 7.2
     - nA
   * - settling from the rising edge of EN
     - to within 1 % of the final value, 2 pF
     - 17.4
     - 19.4
     - 20.1
     - µs
   * - recovery after an EN-low pulse
     - pulses of 10 ns to 10 µs, from the end of the pulse
     -
     - 19.4
     - 20.1
     - µs

Any EN-low pulse from 10 ns to 10 µs may stop the core, and VREF is back within 1 % no later than 20.1 µs after EN returns high. A system must wait for that time, or for the settling time after a longer EN-low, before it uses VREF.

Typical characteristics
-----------------------

Every plot is made by ``make datasheet`` (``doc/figures.py``) from run A and run B. Its footer names the run and the commit.

.. image:: datasheet/vref_temperature.png

Trimmed VREF against temperature at the three corners, extracted transistors (points) and model (lines), run A.

.. image:: datasheet/vref_untrimmed.png

Untrimmed VREF at code 16, 27 °C, typical: the model's 1000 dice (run B) and the 30 transistor samples (run A).

.. image:: datasheet/tc_distribution.png

TC after trim, typical: the model's 1000 dice (run B) and the 30 transistor samples (run A).

.. image:: datasheet/psrr.png

PSRR of VREF against frequency with a 2 pF load at codes 16, 0 and 31, extracted, run A.

.. image:: datasheet/noise.png

Output noise density, typical, extracted, run A.

.. image:: datasheet/startup.png

Start-up of VREF from a 10 µs supply ramp with a 2 pF load, extracted, run A.

.. image:: datasheet/brownout.png

Recovery from supply dips at typical, the corner of the slowest recovery, extracted, run A.

Layout
------

The core is 368.2 µm by 235.0 µm (86 539 µm²) and passes the kit's DRC and LVS (``signoff run signoff/wraref_core.toml`` on commit 20b030a). The bipolars sit in a common-centroid array with dummies, the clamp pair, the cascodes and the mirror are interdigitated with dummies, and R0, R2 and the trim segments are interdigitated in one row of unit resistors. The core uses Metal1 to Metal4 for wiring and Metal5 and TopMetal1 for the compensation capacitor only, and has no TopMetal2. The bias, start-up and buffer blocks are not drawn yet, so the macro's final outline is larger than the core.

.. image:: wraref_core_layout.png
