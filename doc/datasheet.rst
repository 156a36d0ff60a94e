wraref datasheet
================

wraref is a curvature-compensated bandgap voltage reference for IHP SG13G2, delivered as a hard macro on the kit's 3.3 V devices. It gives 1.200 V after a production trim at 27 °C and holds it within 7.7 ppm/°C from −40 °C to 125 °C at every process corner. It is the shared reference of the ADCs and bias generators of a low-power image-sensor chip.

A self-biased ΔVBE/R core with no operational amplifier makes a PTAT current IP, which flows into a trimmable rhigh resistor R2 above a diode-connected npn13G2. A copy of the bias loop's VBE/Rb current joins it at a tap in R2, so Vref is the scaled bandgap sum VBE + IP·R2 + IC·R2b. The 5-bit trim array sits above the tap, where only IP flows, so every trim step is a pure PTAT voltage and the trim at one temperature sets the slope as well as the voltage.

Features
--------

- 1.200 V after trim, 1.7 mV at most from the target at 27 °C
- TC after trim 1.9 ppm/°C typical, 7.7 ppm/°C at most over the process corners
- 11.0 µA from 3.3 V
- 3.0 V to 3.6 V supply, PSRR 44 dB at 10 kHz or better
- 94 µV rms output noise from 10 Hz to 100 kHz
- self-starting, settled within 39 µs of a 10 µs supply ramp, and recovers from supply dips to 0 V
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
   * - VREF
     - output
     - reference voltage, about 210 kΩ source impedance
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
     - 0
     - 2
     - pF
   * - DC load current on VREF
     - 0
     - 0
     - µA
   * - supply ramp time from 0 V
     -
     - 10
     - µs

VREF has a source impedance of about 210 kΩ and must drive only a capacitive input, such as the gate of a buffer. A DC load of 10 nA moves it by about 2 mV.

Electrical characteristics
--------------------------

The corners are typical (tt, 3.3 V, 27 °C), slow_cold (ss, wcs passives, 3.0 V, −40 °C) and fast_hot (ff, bcs passives, 3.6 V, 125 °C). Min and max are the extremes over the three corners, or over the model's 1000 dice where the conditions say so. The source column tells where each figure comes from.

- **extracted** is the macro with the drawn core extracted by Magic (capacitance only) and the bias and start-up blocks as schematic, simulated in ngspice. Run A is ``signoff run signoff/wraref.toml`` in ``.ci/run`` on a clean clone of commit 9744af3, finished at 2026-12-25 09:46 UTC, whose tables are ``build/signoff/wraref/spec/table.md`` and ``values.csv``.
- **model** is ``wraref/model.py`` with the parameters that the model bench fitted in run A. Run B is ``make yield`` in the same clone after run A (1000 dice a corner, seed 20261225, unit sigmas from ``python3 -m wraref.mismatch``, 200 copies, seed 1).
- **layout** is ``signoff run signoff/wraref_core.toml`` in the same ``.ci/run``.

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
     - 1.19918
     - 1.19918
     - 1.20168
     - V
     - extracted
     - A
   * - error after trim
     - 27 °C
     -
     - 0.82
     - 1.68
     - mV
     - extracted
     - A
   * - TC after trim, box method
     - −40 °C to 125 °C, every corner
     -
     - 1.87
     - 7.72
     - ppm/°C
     - extracted
     - A
   * - TC after trim over mismatch
     - typical, 30 fixed-seed samples, worst
     -
     -
     - 15.9
     - ppm/°C
     - extracted
     - A
   * - TC after trim over mismatch
     - typical, 1000 dice, median and 99th percentile
     -
     - 5.5
     - 20.3
     - ppm/°C
     - model
     - B
   * - dice with TC after trim at most 20 ppm/°C
     - 1000 dice a corner
     - 98.8
     -
     -
     - %
     - model
     - B
   * - untrimmed output
     - 27 °C, code 16, typical
     -
     - 1.1992
     -
     - V
     - extracted
     - A
   * - untrimmed output spread
     - 27 °C, code 16, typical, 1000 dice, one sigma
     -
     - 16.2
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
     - 1.1443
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
   * - line regulation
     - VDDA 3.0 V to 3.6 V
     - 0.055
     - 0.12
     - 0.53
     - mV/V
     - extracted
     - A
   * - PSRR
     - 10 kHz, 2 pF load, code 16 and code 0
     - 44.4
     - 47.4
     - 51.5
     - dB
     - extracted
     - A
   * - supply current
     - 3.3 V, 27 °C, typical
     -
     - 11.0
     -
     - µA
     - extracted
     - A
   * - start-up time
     - 10 µs ramp from 0 V, to within 1 % of the final value
     - 23.4
     - 30.7
     - 38.5
     - µs
     - extracted
     - A
   * - recovery from a supply dip
     - 5 µs dip to 0 V, 1.0 V, 1.8 V or 2.5 V, to within 1 %
     - 14.7
     - 20.5
     - 26.1
     - µs
     - extracted
     - A
   * - clamp-loop phase margin
     -
     - 94.0
     - 96.3
     - 98.6
     - °
     - extracted
     - A
   * - output noise
     - 10 Hz to 100 kHz, typical, from .noise
     -
     - 93.7
     -
     - µV rms
     - extracted
     - A
   * - output noise
     - 10 Hz to 100 kHz, typical, from five spot densities
     -
     - 96.8
     -
     - µV rms
     - model
     - A
   * - output noise density
     - 10 kHz, typical
     -
     - 391
     -
     - nV/√Hz
     - extracted
     - A
   * - output resistance
     - 27 °C, code 16
     - 158
     - 209
     - 261
     - kΩ
     - model
     - A
   * - model against transistors
     - −40 °C to 125 °C at the trimmed code, largest difference
     -
     -
     - 0.054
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

Note that the untrimmed output spans 1.148 V to 1.258 V (mean ± 3σ of the 30 transistor samples, run A), and that the curvature of the kit's VBE, not the trim, limits the TC at typical. The twin device that was meant to correct that curvature moves the bow by only 0.018 mV (extracted, run A), so it is held at its neutral size.

Production trim
---------------

The trim is done once per die at 27 °C with VDDA at 3.3 V. VREF must be read with an input resistance of 10 GΩ or more, because a 100 MΩ meter on the 210 kΩ output reads 2.5 mV low.

1. Set TRIM4 to TRIM0 low (code 0), wait 100 µs and read VREF.
2. Set them high (code 31), wait 100 µs and read VREF.
3. Write the two readings, one ``code volts`` pair per line, and run ``python3 -m wraref.trim FILE``. It takes VREF as linear in the code through the two points and returns the code whose predicted VREF lies nearest 1.200 V, with the ideal code and its margin inside the range. It refuses a missing, repeated or garbled reading and any reading outside 0.5 V to 2.0 V.
4. Hold the returned code on TRIM4 to TRIM0 (bit 4 is the most significant).

A die whose ideal code lies outside 0 to 31 (``in_range no``) is set to the nearest end and misses 1.200 V. The model puts one die in 1000 there.

Load, start-up and brown-out
----------------------------

VREF is the top of R2 and has no drive of its own. A capacitive load of up to 2 pF is allowed. It forms the output pole with the source impedance. A resistive load draws current from R2 and lowers VREF.

At power-up, a start-up device injects current into the bias loop and the clamp gates until a 1 pF capacitor has charged through a mirror of the core current, and then turns off with zero gate drive, so it draws no current in operation. VREF overshoots its final value by 13 % to 31 % during start-up and settles within 38.5 µs of the start of a 10 µs ramp. After a supply dip the capacitor discharges through the drain junction of its charging device toward the falling supply. Dips to 0 V, 1.0 V, 1.8 V and 2.5 V for 5 µs recover within 26.1 µs at every corner.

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

PSRR against frequency with a 2 pF load at code 16 and code 0, extracted, run A.

.. image:: datasheet/noise.png

Output noise density, typical, extracted, run A.

.. image:: datasheet/startup.png

Start-up from a 10 µs supply ramp, extracted, run A.

.. image:: datasheet/brownout.png

Recovery from supply dips at slow_cold, the corner of the slowest recovery, extracted, run A.

Layout
------

The core is 368.2 µm by 235.0 µm (86 539 µm²) and passes the kit's DRC and LVS (run A). The bipolars sit in a common-centroid array with dummies, the clamp pair, the cascodes and the mirror are interdigitated with dummies, and R0, R2 and the trim segments are interdigitated in one row of unit resistors. The core uses Metal1 to Metal4 for wiring and Metal5 and TopMetal1 for the compensation capacitor only, and has no TopMetal2. The bias and start-up blocks are not drawn yet, so the macro's final outline is larger than the core.

.. image:: wraref_core_layout.png
