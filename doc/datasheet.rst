wraref datasheet
================

wraref is a trimmed bandgap voltage reference for IHP SG13G2, delivered as a hard macro on the kit's 3.3 V devices. It gives 1.200 V after a production trim at 27 °C and holds it within 3.6 ppm/°C from −40 °C to 125 °C at each of its three corners, and every one of the error model's 1000 dice a corner within 20 ppm/°C. A unity-gain buffer drives the output VREF, which takes 2 pF to 20 pF and sources up to 1 µA, and an enable input stops every current drawn from VDDA. It is the shared reference of the ADCs and bias generators of a low-power image-sensor chip.

A self-biased ΔVBE/R core with no operational amplifier makes a PTAT current IP, which flows into a trimmable rhigh resistor R2 above a diode-connected npn13G2. A copy of the bias loop's VBE/Rb current joins it at a tap in R2, so the core node VREFC is the scaled bandgap sum VBE + IP·R2 + IC·R2b. The 5-bit trim array sits above the tap, where only IP flows, so every trim step is a pure PTAT voltage and the trim at one temperature sets the slope as well as the voltage. A two-stage Miller amplifier copies VREFC to VREF.

wraref has no curvature correction. The twin device of the specification's curvature technique moves the bow after trim by only 0.015 mV in this kit, so it is held at its neutral size (k = 1), and the remaining bow is the kit's own VBE curvature, 0.47 mV at typical (run E).

Features
--------

- 1.200 V after trim at 27 °C, set in 2.0 mV steps
- TC after trim 3.5 ppm/°C at most at each of its three corners, 16.5 ppm/°C for the worst of 1000 model dice at typical
- 2.0 mV trim step from two npn arrays of 4 and 96 units
- buffered output for 2 pF to 20 pF and 0 to 1 µA, 21 Ω or less of output resistance
- 14.0 µA from VDDA at 3.3 V, 3.2 nA from VDDA with EN low
- 3.0 V to 3.6 V supply
- 79 µV rms output noise from 10 Hz to 100 kHz
- self-starting, settled within 29 µs of a 10 µs supply ramp or within 21 µs of EN, and recovers from supply dips to 0 V
- fuse-read trim register on a 1.08 V to 1.32 V digital supply, with a production test mode, and code 16 while the digital supply is off
- two readings at 27 °C choose the 5-bit trim code
- macro of 367 µm by 256 µm, 0.094 mm²

Pins
----

The macro wraref_top contains the analog reference wraref and the trim register wraref_trimreg. Inputs at DVDD levels drive thin-oxide standard cells, and EN drives thick-oxide devices at VDDA levels.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - description
   * - VDDA
     - supply
     -
     - analog supply, 3.0 V to 3.6 V
   * - DVDD
     - supply
     -
     - digital supply of the register and the low side of the level shifters, 1.08 V to 1.32 V
   * - VSSA
     - ground
     -
     - the one ground of both supplies, and the substrate
   * - VREF
     - output
     -
     - buffered reference voltage
   * - EN
     - input
     - VDDA
     - enable, high to run. Low stops every VDDA current and pulls VREF to VSSA.
   * - CLK
     - input
     - DVDD
     - register clock, up to 50 MHz, needed only until READY is high
   * - RST_N
     - input
     - DVDD
     - register reset, low active, asserted asynchronously and released through a two-flop synchroniser
   * - FUSE4 to FUSE0
     - input
     - DVDD
     - the chip's fuse or OTP bits, valid while FUSE_READ is high
   * - FUSE_READ
     - output
     - DVDD
     - sense strobe for the fuse block, high for eight clock cycles after each reset
   * - READY
     - output
     - DVDD
     - high once the fuse code is applied
   * - TEST_EN
     - input
     - DVDD
     - production trim, high to apply TEST_CODE in place of the fuse code
   * - TEST_CODE4 to TEST_CODE0
     - input
     - DVDD
     - trim code while TEST_EN is high. Code 16 is mid-scale, and a high bit inserts its segment of R2.

Every input must be driven and never left floating. The analog level wraref alone has the pins VDDA, DVDD, VSSA, EN, VREF and TRIM4 to TRIM0, with the trim code at DVDD levels through the level shifters.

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
   * - digital supply voltage DVDD
     - 1.08
     - 1.32
     - V
   * - clock frequency on CLK
     -
     - 50
     - MHz

The DC load current is the current that VREF sources into its load. The buffer bench runs at both ends of its range, 0 and 1 µA. A load that returns current into VREF has not been simulated.

DVDD may come up before or after VDDA. While DVDD is at 0 V the level shifters hold code 16, so the macro runs untrimmed at mid-scale.

Electrical characteristics
--------------------------

The corners are typical (tt, 3.3 V, 27 °C), slow_cold (ss, wcs passives, 3.0 V, −40 °C) and fast_hot (ff, bcs passives, 3.6 V, 125 °C). Min and max are the extremes over the three corners, or over the model's 1000 dice where the conditions say so. Every figure is at VREF with a 2 pF load unless the conditions say otherwise. The source column tells where each figure comes from.

- **extracted** is the analog level assembled from the leaves, each drawn and extracted alone by Magic (capacitance only), without the routing between the leaves, simulated in ngspice, and the register as gates in the power-up bench. Only the configuration wraref_top runs the drawn macro extracted as one cell, for DRC, LVS and VREF at code 16. Run E is ``make configs`` (every configuration in ``signoff/``) in the working checkout on commit fdd01d7, whose tables are ``build/signoff/wraref/spec/table.md`` and ``values.csv``. The curvature bench alone takes the bias from its schematic, since its sweep changes the twin's width.
- **run A** is the earlier sign-off of the first circuit with its core drawn, on commit 22c01ef. Only the buffer's offset over the 30 samples is quoted from it, because the buffer has not changed since.
- **model** is ``wraref/model.py`` with the parameters that the model bench fitted in run E. Run F is ``make yield`` after run E (1000 dice a corner, seed 20261225, unit sigmas from ``python3 -m wraref.mismatch``, 200 copies, seed 1). The model's dice draw the buffer's offset as well.
- **layout** is ``signoff run`` on the configurations of the leaves and of wraref_top in run E.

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
     - 27 °C, nominal die at each corner, trimmed at the corner's supply
     - 1.19967
     - 1.20022
     - 1.20031
     - V
     - extracted
     - E
   * - error after trim
     - 27 °C, nominal die at each corner, trimmed at the corner's supply
     -
     - 0.22
     - 0.33
     - mV
     - extracted
     - E
   * - TC after trim, box method
     - −40 °C to 125 °C, every corner
     - 2.76
     - 3.54
     - 3.54
     - ppm/°C
     - extracted
     - E
   * - TC after trim over mismatch
     - typical, 30 fixed-seed samples, worst
     -
     -
     - 12.2
     - ppm/°C
     - extracted
     - E
   * - TC after trim over mismatch
     - typical, 30 fixed-seed samples, mean and mean + 3σ
     -
     - 4.7
     - 12.9
     - ppm/°C
     - extracted
     - E
   * - TC after trim over mismatch
     - typical, 1000 dice, median, 99th percentile and largest
     -
     - 4.2
     - 12.7, 16.5
     - ppm/°C
     - model
     - F
   * - dice with TC after trim at most 20 ppm/°C
     - 1000 dice a corner
     - 100
     -
     -
     - %
     - model
     - F
   * - untrimmed output
     - 27 °C, code 16, typical
     -
     - 1.2002
     -
     - V
     - extracted
     - E
   * - untrimmed output spread
     - 27 °C, code 16, typical, 1000 dice, one sigma
     -
     - 7.7
     -
     - mV
     - model
     - F
   * - trim step
     - 27 °C, mean of codes 0 to 31, every corner
     - 1.99
     - 2.00
     - 2.01
     - mV
     - extracted
     - E
   * - trim range
     - 27 °C, typical, codes 0 and 31
     - 1.1681
     -
     - 1.2300
     - V
     - model
     - F
   * - dice with a trim code in range
     - 1000 dice a corner
     - 100
     -
     -
     - %
     - model
     - F
   * - buffer offset, VREF − VREFC
     - 25 °C, typical, 30 fixed-seed samples, mean and sigma
     -
     - −0.03
     - 0.40
     - mV
     - extracted
     - A
   * - line regulation
     - VDDA 3.0 V to 3.6 V
     - 0.025
     - 0.025
     - 0.157
     - mV/V
     - extracted
     - E
   * - PSRR
     - 10 kHz, 2 pF and 20 pF, codes 0, 16 and 31, analog level from the leaves extracted one by one. On the drawn macro the routing between the leaves couples VDDA into the clamp gate line VGN, and the PSRR is lower.
     - 53.1
     - 54.2
     - 56.6
     - dB
     - extracted
     - E
   * - supply current
     - VDDA at 3.3 V, 27 °C, typical, EN high
     -
     - 13.98
     -
     - µA
     - extracted
     - E
   * - supply current
     - VDDA, EN low, every corner
     - 2.9
     - 3.2
     - 9.1
     - nA
     - extracted
     - E
   * - output resistance
     - closed loop, 0 to 1 µA sourced
     - 8.9
     - 10.1
     - 21.2
     - Ω
     - extracted
     - E
   * - buffer phase margin
     - 2 pF and 20 pF, 0 and 1 µA
     - 62.6
     - 74.4
     -
     - °
     - extracted
     - E
   * - buffer open-loop gain
     - 0 and 1 µA
     - 105.3
     - 113.1
     -
     - dB
     - extracted
     - E
   * - start-up time
     - 10 µs ramp from 0 V, 2 pF, to within 1 % of the final value
     - 27.8
     - 28.2
     - 28.2
     - µs
     - extracted
     - E
   * - start-up time
     - 10 µs ramp from 0 V, 20 pF
     - 24.1
     - 27.4
     - 27.5
     - µs
     - extracted
     - E
   * - start-up overshoot
     - 2 pF and 20 pF
     -
     - 0.0001
     - 0.071
     - %
     - extracted
     - E
   * - settling from EN high
     - EN low for 60 µs, to within 1 %
     - 18.2
     - 19.6
     - 20.3
     - µs
     - extracted
     - E
   * - recovery from an EN-low pulse
     - 10 ns to 10 µs low, to within 1 %
     -
     - 19.6
     - 20.3
     - µs
     - extracted
     - E
   * - recovery from a supply dip
     - 5 µs dip to 0 V, 1.0 V, 1.8 V or 2.5 V, to within 1 %
     - 18.6
     - 24.4
     - 24.4
     - µs
     - extracted
     - E
   * - clamp-loop phase margin
     -
     - 99.0
     - 100.6
     - 102.4
     - °
     - extracted
     - E
   * - output noise
     - 10 Hz to 100 kHz, typical, from .noise
     -
     - 78.5
     -
     - µV rms
     - extracted
     - E
   * - output noise
     - 10 Hz to 100 kHz, typical, from five spot densities
     -
     - 81.5
     -
     - µV rms
     - model
     - E
   * - output noise density
     - 10 kHz, typical
     -
     - 335
     -
     - nV/√Hz
     - extracted
     - E
   * - model against transistors
     - −40 °C to 125 °C at the trimmed code, largest difference
     -
     -
     - 0.036
     - mV
     - model
     - E
   * - macro area
     - bounding box of wraref_top
     -
     - 93 951
     -
     - µm²
     - layout
     - E

The untrimmed output spans 1.183 V to 1.220 V (mean ± 3σ of the 30 transistor samples, run E), and the curvature of the kit's VBE and the quantization of the trim, not the trim itself, limit the TC at every corner. Over production the TC after trim is set by the constant errors that the trim at one temperature turns into slope, first the clamp pair's offset.

Trim register
-------------

At power-up the register reads the chip's fuses once and applies the code to the trim array. RST_N low clears it at once: TRIM is code 16, and FUSE_READ and READY are low. After RST_N rises, the sequence counts rising edges of CLK.

.. list-table::
   :header-rows: 1

   * - rising edge of CLK after RST_N rises
     - FUSE_READ
     - READY
     - code at the trim array
   * - 1st and 2nd (reset synchroniser)
     - low
     - low
     - 16
   * - 3rd
     - rises
     - low
     - 16
   * - 4th to 10th
     - high
     - low
     - 16
   * - 11th, FUSE sampled
     - falls
     - rises
     - FUSE xor 10000b

The fuse block therefore has just under eight clock cycles (160 ns at 50 MHz) from the rise of FUSE_READ to present valid bits, and it must hold them until FUSE_READ falls. Once READY is high the clock may stop. A new read takes place only after the next reset. While TEST_EN is high, the code is TEST_CODE, whatever the state of the sequence or the clock.

.. list-table::
   :header-rows: 1
   :widths: 26 30 8 8 8 8 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source, run
   * - settling of VREF at power-up, fuse code applied
     - VDDA and DVDD ramps of 10 µs, RST_N released at 12 µs, 10 MHz clock, fuses 01101b, to within 1 % of VREF at code 29, from the start of the ramps
     - 26.8
     - 27.7
     - 27.7
     - µs
     - extracted, register as gates, A
   * - code with DVDD at 0 V
     - VDDA ramps of 1 µs, 100 µs and 1 ms, every corner
     - 16
     - 16
     - 16
     -
     - extracted, A
   * - setup and hold slack at 50 MHz
     - routed register, slow and fast Liberty, 5 % derate, worst
     -
     -
     - 11.09, 0.146
     - ns
     - flow, A

The stored code is FUSE xor 10000b, so an unprogrammed part, whose fuses all read 0, runs at mid-scale. To store a code, program FUSE = code xor 10000b.

.. list-table::
   :header-rows: 1

   * - FUSE4 to FUSE0
     - trim code
     - remark
   * - 00000
     - 16
     - unprogrammed part, mid-scale
   * - 10000
     - 0
     - lowest VREF
   * - 01111
     - 31
     - highest VREF
   * - 01101
     - 29
     - the power-up bench's case

Production trim
---------------

The trim is done once per die at 27 °C with VDDA at 3.3 V, DVDD at 1.2 V, EN high and TEST_EN high. VREF is buffered, so a meter of 10 MΩ input resistance reads it within 10 µV. The readings include the buffer's offset, which the trim removes at 27 °C.

1. Set TEST_CODE to 00000 (code 0), wait 100 µs and read VREF.
2. Set TEST_CODE to 11111 (code 31), wait 100 µs and read VREF.
3. Write the two readings, one ``code volts`` pair per line, and run ``python3 -m wraref.trim FILE``. It takes VREF as linear in the code through the two points and returns the code whose predicted VREF lies nearest 1.200 V, with the ideal code and its margin inside the range. It refuses a missing, repeated or garbled reading and any reading outside 0.5 V to 2.0 V.
4. Program the fuses with the returned code xor 10000b (bit 4 is the most significant), and set TEST_EN low. The register applies the fuse code after its next reset.

The 2.0 mV step leaves a die up to half a step (1.0 mV) from 1.200 V, and further where its steps are uneven.

A die whose ideal code lies outside 0 to 31 (``in_range no``) is set to the nearest end and misses 1.200 V. None of the model's 1000 dice a corner lies there (run F), and the 90 transistor samples keep at least 7.5 LSB inside the range.

Load, start-up and brown-out
----------------------------

VREF is driven by a two-stage amplifier in unity gain from the core node, with a closed-loop output resistance of 9 Ω to 21 Ω. A load capacitance of 2 pF to 20 pF keeps at least 62° of phase margin with 0 to 1 µA of load.

At power-up, a start-up device injects current into the bias loop and the clamp gates until a 0.5 pF capacitor has charged through a copy of the core current, and then turns off with zero gate drive. The capacitor charges only once that copy exceeds a fraction of the bias current, so a core that comes back from a supply dip near zero current is still started. VREF overshoots its final value by 0.071 % at most at the corners and settles within 28.2 µs of the start of a 10 µs ramp. Dips to 0 V, 1.0 V, 1.8 V and 2.5 V for 5 µs recover within 24.4 µs at every corner.

Enable
------

EN is driven at VDDA levels. EN low stops every current drawn from VDDA, empties the start-up capacitor so that the next rising edge starts the core again, and pulls VREF to VSSA through about 10 kΩ. DVDD keeps the leakage of the register and of the shifters' low side, which EN does not gate.

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
   * - supply current with EN low
     - VDDA, averaged from 50 µs to 60 µs after EN falls, every corner
     - 2.2
     - 2.5
     - 9.3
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

Any EN-low pulse from 10 ns to 10 µs may stop the core, and VREF is back within 1 % no later than 20.3 µs after EN returns high. A system must wait for that time, or for the settling time after a longer EN-low, before it uses VREF.

Typical characteristics
-----------------------

Every plot is made by ``make datasheet`` (``doc/figures.py``) from run E and run F, the final sign-off run of the drawn macro and ``make yield`` after it. Its footer names the run and the commit.

.. image:: datasheet/vref_temperature.png

Trimmed VREF against temperature at the three corners, extracted transistors (points) and model (lines), run E.

.. image:: datasheet/vref_untrimmed.png

Untrimmed VREF at code 16, 27 °C, typical: the model's 1000 dice (run F) and the 30 transistor samples (run E).

.. image:: datasheet/tc_distribution.png

TC after trim, typical: the model's 1000 dice (run F) and the 30 transistor samples (run E).

.. image:: datasheet/psrr.png

PSRR of VREF against frequency with a 2 pF load at codes 16, 0 and 31, analog level from the leaves extracted one by one, run E. On the drawn macro the routing between the leaves couples VDDA into the clamp gate line VGN, and the PSRR is lower.

.. image:: datasheet/noise.png

Output noise density, typical, extracted, run E.

.. image:: datasheet/startup.png

Start-up of VREF from a 10 µs supply ramp with a 2 pF load, extracted, run E.

.. image:: datasheet/powerup.png

Power-up of wraref_top with the register reading fuses 01101b (code 29), dotted lines at VREF of code 29 from an operating point, extracted core and register as gates, run E.

.. image:: datasheet/brownout.png

Recovery from supply dips at typical, the corner of the slowest recovery, extracted, run E.

Layout
------

The macro wraref_top is 367.24 µm by 255.83 µm (0.0940 mm², ``signoff run signoff/wraref_top.toml`` in run E), with its origin at the lower left corner. It passes the kit's DRC and LVS as one cell, with the register as the flow routed it. Every leaf uses Metal1 to Metal4 for wiring and Metal5 and TopMetal1 only for its MIM capacitors. The macro has no TopMetal2, so a chip's power grid and signals may cross it on TopMetal2 only. The abstract ``build/lef/wraref_top.lef`` (``make lef``) holds the outline, the pins below and an obstruction over the whole outline on Metal1 to Metal5 and TopMetal1.

.. list-table:: Pins, in µm from the lower left corner
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Position
     - Width
   * - EN
     - Metal4
     - left
     - y 90.23 to 90.47
     - 0.24
   * - VSSA
     - Metal4
     - left
     - y 90.87 to 91.67
     - 0.80
   * - VDDA
     - Metal4
     - left
     - y 100.59 to 101.39
     - 0.80
   * - DVDD
     - Metal4
     - right
     - y 88.27 to 89.07
     - 0.80
   * - VREF
     - Metal4
     - right
     - y 94.71 to 94.95
     - 0.24
   * - RST_N, FUSE4, FUSE3, TEST_CODE4, TEST_CODE3, TEST_EN, CLK, READY, FUSE_READ
     - Metal2
     - bottom
     - x 333.06, 334.98, 335.94, 336.90, 337.86, 338.82, 339.78, 340.74, 341.70 (left sides)
     - 0.20
   * - FUSE0, TEST_CODE0, FUSE1, FUSE2, TEST_CODE1, TEST_CODE2
     - Metal2
     - bottom
     - x 345.54, 350.34, 351.30, 352.26, 355.14, 356.10 (left sides)
     - 0.20

Each pin is 1 µm deep from its edge. The macro draws about 14 µA from VDDA, far below what a 0.8 µm Metal4 pin carries. Inside, VDDA, VSSA and DVDD run as 0.8 µm rails along the routing channel between the two rows of blocks.

.. image:: wraref_top_layout.png
   :width: 100 %

The core sits at the top left, the start-up beside it, and the bias, the buffer, the level shifters and the register below the channel, left to right. The core holds the bipolars in a common-centroid array inside a ring of dummy units, partly under its compensation capacitor, the clamp pair and the mirror in common-centroid rows with dummies, and R0, R2, the trim segments and Rb interdigitated in one array of unit resistors. The buffer's input pair and its load mirror are common-centroid with dummies, and so are the bias block's matched groups.
