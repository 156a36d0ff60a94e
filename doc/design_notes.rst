Design notes
============

Every figure in these notes names the run that made it: a bench of ``signoff/wraref.toml`` run by ``signoff sim`` at one corner (the same decks and seeds that ``signoff run`` uses), or a make target. Since every leaf is drawn, ``signoff sim`` simulates their extracted netlists, and ``signoff sim --schematic`` the schematics. Figures are from the schematic unless they are marked as extracted. Run A simulated only the core as drawn. Run A is ``signoff run signoff/wraref.toml`` on commit 22c01ef, which simulates the extracted core with the other blocks as schematic. The sections written before the level shifters quote the same run on commit 20b030a. Run A repeats those figures within 0.1 %, except the EN-low current and the figures of the mismatch samples, which are given anew from run A. Every row measures the pin VREF, behind the buffer, except the core's own figures (saturation margin, clamp headroom and the clamp loop), which stay on the core. The section on the curvature lever keeps its schematic figures from before the unit resistors. Run C is the sign-off that ``.ci/run`` made on a clean clone of commit 093440d, with every leaf drawn and simulated from its extracted netlist (the curvature bench alone takes the bias from its schematic, since its sweep changes the twin's width). It repeats run A's figures within 1 % (0.3 deg for the phase margins), except the PSRR (57.2 dB against 58.3 dB at slow_cold), the EN-low current (2.99 nA against 2.49 nA), the start-up overshoot (0.0065 % against 0.005 %) and the figures of the mismatch samples, which are drawn anew (worst TC 13.2 ppm/C at sample 18, smallest trim margin 5.65 LSB at sample 26, untrimmed 1.153 V to 1.246 V). The Layout section and the design failures of the drawing quote run C or the runs they name. Run D and run E are ``make configs`` (every configuration in ``signoff/``) in the working checkout on the core with Q0:Q1 at 4:96, on commits 1650e46 and fdd01d7. Run D had XCPC at 0.30 pF and node sets on QB and Rb, and one mismatch sample of its TC bench found no operating point (see Design failures). Run E is the final run of the drawn macro, and the sections on the output voltage, the operating point, the model, the trimmed TC over production, the trim yield and the layout quote it. In run E, wraref_top first failed LVS on XCPC, because its LVS netlist in build/netlist still held the 0.30 pF of run D. ``python3 netlist/top.py`` wrote it anew (``make routed`` does the same, after the register's flow), and ``signoff run signoff/wraref_top.toml`` then passed.

Output voltage
--------------

The kit's first-order zero-TC voltage is about 1.02 V, so the core delivers 1.200 V as a scaled bandgap sum. The bias block copies its VBE/Rb current IC into tap Y of R2 through PB3 and its cascode PC3. Below Y, R2b carries IP + IC into Q4. Above Y, R2a carries IP alone and holds every trim segment, so a trim step is a pure PTAT voltage and trimming the voltage at 27 C also trims the slope.

a = R2b/Rb sets the zero-TC voltage of the sum. R0, R2a, R2b and Rb are built from one unit resistor, rhigh 2 x 4.725 um, which is 3.43 kohm at typical (80 ohm of it in the heads, 708 ohm per um of length). The trim segments are built from a shorter unit of their own, rhigh 2 x 2.665 um, 1.97 kohm at typical, so that half of it is the 2.0 mV step (see Trimmed TC over production). Every unit is its own instance, and ``netlist/units.py`` types out the unit lines and the npn13G2 units of the core.

.. list-table:: Resistors built from units
   :header-rows: 1

   * - resistor
     - nets
     - units
     - value at typical
   * - R0
     - VB to VQ1
     - 12 in series
     - 41.1 kohm
   * - R2a
     - VREFC to T4
     - 26 in series
     - 89.1 kohm
   * - RT4, RT3, RT2, RT1
     - T4 to T0
     - 8, 4, 2 and 1 trim units in series
     - 16, 8, 4 and 2 LSB
   * - RT0
     - T0 to ICT
     - 2 trim units in parallel
     - 1 LSB, 0.98 kohm
   * - R2b
     - ICT to VQ4
     - 30 in series
     - 102.8 kohm
   * - Rb
     - NRB to VSSA
     - 196 in series
     - 672 kohm

R0 sets the core current, 1.018·VT·ln 24 over 12 units, 2.05 uA at typical. R2a is the count that puts the ideal code nearest mid-scale, 15.9 at typical, where one unit moves it by 3.5 LSB. Each unit carries 80 ohm of head resistance that does not follow the sheet resistance, 2.3 % of its value. Rb is therefore a chain of units, so that R2b and Rb carry the same share of head resistance and a = 30/196 = 0.1531 holds at every resistor corner. A single 942 um Rb of the first circuit, best at typical, moved a by -0.5 % at slow_cold and +0.8 % at fast_hot, and the box TC after an ideal trim rose to 3.2 ppm/C and 4.1 ppm/C there (``bench/tap_sweep.py`` at those corners on a copy of the netlist that was not kept).

The segment length of Rb was swept for the best box TC after an ideal trim to 1.200 V (``make tap``, typical, k = 1, schematic, on the 195-unit Rb). A step of 5 nm moves Rb by 0.1 %. The best length lies between 4.745 um and 4.790 um, near 4.75 um, which is 196 units of 4.725 um, so Rb is 196 units.

.. list-table:: Box TC after an ideal trim against the segment length of Rb, 195 units (typical, schematic)
   :header-rows: 1

   * - Rb segment length (um)
     - code
     - box TC (ppm/C)
     - bow (mV)
   * - 4.650
     - 10.78
     - 8.96
     - 0.507
   * - 4.695
     - 11.31
     - 5.04
     - 0.491
   * - 4.710
     - 11.48
     - 3.93
     - 0.485
   * - 4.720
     - 11.60
     - 3.24
     - 0.482
   * - 4.725
     - 11.66
     - 2.91
     - 0.480
   * - 4.730
     - 11.71
     - 2.58
     - 0.478
   * - 4.745
     - 11.89
     - 2.23
     - 0.473
   * - 4.790
     - 12.40
     - 6.53
     - 0.456

The sweep ran with R2a at 26 units and two more trim units above the trim array, which is why its codes sit near 12. Those two units were then dropped, which moves the ideal code by 4 LSB to 15.9.

With the production trim, the tc bench gives the figures below on the extracted macro (run E), and the vref bench gives 1.2002 V at code 16 (typical).

.. list-table:: TC bench, extracted macro (run E)
   :header-rows: 1

   * - corner
     - code
     - trim error (mV)
     - box TC (ppm/C)
     - step (mV)
   * - typical
     - 16
     - 0.22
     - 3.54
     - 2.00
   * - slow_cold
     - 15
     - 0.32
     - 2.76
     - 1.99
   * - fast_hot
     - 15
     - 0.33
     - 2.82
     - 2.01

The IC copy is sized for about 0.35 % one-sigma error: NB1 and NB2 are 40 um2 each (0.24 %) and PB2 and PB3 are 320 um2 each at 0.27 V overdrive (0.27 %).

Operating point
---------------

From the operating point of the vref bench at code 16, on the extracted macro (the vref runs of run E, and copies of the same decks that print the nodes). The supply current is the idd row, which runs at typical only.

.. list-table::
   :header-rows: 1

   * - Node or branch
     - typical
     - slow_cold
     - fast_hot
   * - core branch current
     - 2.05 uA
     - 1.09 uA
     - 4.60 uA
   * - VA, VB
     - 0.648 V
     - 0.736 V
     - 0.519 V
   * - VQ1
     - 0.563 V
     - 0.672 V
     - 0.405 V
   * - VGN
     - 1.464 V
     - 1.639 V
     - 1.240 V
   * - VNB
     - 1.874 V
     - 2.017 V
     - 1.689 V
   * - VDDA - VGP
     - 0.923 V
     - 0.947 V
     - 0.960 V
   * - VDDA - VCP
     - 1.305 V
     - 1.242 V
     - 1.474 V
   * - tap Y
     - 0.985 V
     - 1.037 V
     - 0.912 V
   * - clamp VDS
     - 0.290 V
     - 0.282 V
     - 0.288 V
   * - smallest saturation margin
     - 0.174 V (NR1, NR2)
     - 0.157 V (MPB)
     - 0.130 V (NR1, NR2)
   * - supply current (``bench/idd.sp``)
     - 13.98 uA
     - not run
     - not run

With Q0 at 4 units VA sits 17 mV lower at typical than with 2 units (14 mV at slow_cold, 24 mV at fast_hot), and QB at two units moves VNB down with it, so NC0 keeps 0.213 V of margin at fast_hot against 0.134 V before.

Saturation margin
-----------------

The mirror stacks are four 64/8 um segments (W/L 2, 2048 um2), so their overdrive stays near 0.4 V at fast_hot, where the core runs at 4.5 uA. The cascode gates come from stacks at IP/2, fed by NR1 and NR2, each one half of NM0 (two 50/10 um segments in series) over half of Q0 (two npn units). Each stack is an rhigh resistor RT over a copy MT of the mirror at the same current density. MT and the cascodes MCA, MCB and MCO see the same body bias, so the mirror VDS is the PTAT drop on RT plus the overdrive difference of MT and MCB. The drop grows from 0.20 V at slow_cold to 0.35 V at fast_hot, which is the direction in which the mirror's VDSAT grows. The cascodes are wide (80/2 um) and in weak inversion, so their own VDSAT is small. ``bench/vref.sp`` prints the smallest VDS - VDSAT over the drain-end mirror segments, the cascodes, PB1, PB3, PC3, NC0, NC1, NR1 and NR2, held at 0.1 V by the row sat_margin. The same bench at both temperature ends of each corner on the extracted macro (``signoff sim`` vref with ``--at temp=-40,125``, on commit 1650e46) keeps every mirror and cascode device at 0.154 V of margin or more and the clamp VDS at 0.236 V or more, the latter at slow_cold process and supply at 125 C. The drain-end segments of NR1 and NR2 keep only 0.080 V there and 0.0997 V at typical process and supply at 125 C, below the 0.1 V of the row sat_margin, which they meet at the three corners (0.130 V at fast_hot). Each is now the upper of two 50/10 um segments in series, so it sees only part of the stack's VDS, which is the clamp's own VDS. Those two crossings, and fs at 125 C and 3.0 V with 0.062 V (see Corner crossings), are not mended and are listed here.

The extracted core keeps its net names but renumbers its MOS devices, so the bench cannot probe them by name. The margins of the core devices are read from replicas instead. Each replica is a bench-level copy of one core device with its W, L and finger count, connected only to its own voltage sources and to ground. After the first operating point these sources are set to the voltages of the device's gate, source, drain and bulk nets, and a second operating point solves the replicas. The bias devices keep their schematic names and are still probed directly. Where the layout draws a device as parallel parts (two 40/2 um halves of MCA, or single fingers), each part keeps the L and the finger width, and with them the current density and VDSAT of the replica.

On the schematic of the first circuit, a copy of the bench that also probed the core devices by name gave the same margins as the replicas to within 1e-12 V for every device. The table below gives the replicas' margins on the extracted macro. In a mismatch sample every replica draws its own mismatch. Three typical samples run directly in ngspice (the kit's mismatch model sections, seeds 1 to 3) moved the replica margins of NC0 and NC1 by up to 4.7 mV and those of the wide PMOS devices by up to 0.2 mV. The row sat_margin is not sampled.

.. list-table:: VDS - VDSAT of the core devices from their replicas, extracted macro (run E)
   :header-rows: 1

   * - device
     - typical
     - slow_cold
     - fast_hot
   * - MPA4
     - 0.201 V
     - 0.157 V
     - 0.264 V
   * - MPB4
     - 0.201 V
     - 0.157 V
     - 0.264 V
   * - MPO4
     - 0.201 V
     - 0.157 V
     - 0.264 V
   * - MCA
     - 1.272 V
     - 0.942 V
     - 1.543 V
   * - MCB
     - 0.359 V
     - 0.528 V
     - 0.143 V
   * - MCO
     - 1.536 V
     - 1.379 V
     - 1.580 V
   * - NC0
     - 0.380 V
     - 0.513 V
     - 0.213 V
   * - NC1
     - 1.286 V
     - 0.924 V
     - 1.603 V
   * - NR1, NR2 (drain-end segment)
     - 0.174 V
     - 0.190 V
     - 0.130 V

Output buffer
-------------

The core's output VREFC is the top of R2, with about 210 kohm of source impedance. The buffer wraref_buffer copies it to the pin VREF in unity gain, so VREF can drive 2 pF to 20 pF and source up to 1 uA. It is a two-stage Miller amplifier on sg13_hv devices. The hand analysis is kept beside each device in ``netlist/wraref_buffer.spice``.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Reason
   * - input pair
     - PMOS, two 30/10 um segments a device (600 um2), wells on the common source VS
     - VREFC at 1.14 V to 1.26 V leaves an NMOS pair no tail headroom at slow_cold. The wells on VS keep the input side off VDDA.
   * - load mirror
     - NMOS, eight 4/10 um segments a side (320 um2), W/L 0.05
     - strong inversion, so its offset reaches the input at about 0.2 mV
   * - tail
     - PMOS copy of PB2 at half its width, 0.5 uA
     - bias from the core's bias loop (VPB), so the buffer has no zero-current state of its own
   * - output stage
     - NMOS 6/1 um common source, PMOS 18/10 um current source at 2.2 uA
     - sources the 1 uA load and slews 20 pF at 0.11 V/us
   * - compensation
     - 5 pF cap_cmim with 340 kohm of rhigh in series
     - the resistor puts the zero at 99 kHz in the left half plane

By hand, gm1/(2π·Cc) is 83 kHz with the pair at 2.6 uS, and the zero lifts the crossover to about 140 kHz. The output pole gm/CL is 290 kHz at 20 pF with 37 uS in the output device, and about half that with 1 uA of load.

The loop is broken by a Tian probe in the wire from VREF to the inverting input (``bench/buffer_loop.sp``). The bench runs with no load and with 1 uA sourced, and prints the worse phase margin and gain of the two. The closed-loop output resistance is the change of VREF between the two loads, taken from the two operating points' vectors. The bench also prints the smallest VDS - VDSAT of the drain-end segments of the pair, the tail and the output-side load and of the two output devices, held at 0.1 V by the own row buffer_sat_margin. Figures from run A (schematic buffer, extracted core):

.. list-table::
   :header-rows: 1

   * - corner
     - phase margin, 2 pF (0 / 1 uA)
     - phase margin, 20 pF (0 / 1 uA)
     - crossover, 20 pF, 1 uA
     - open-loop gain
     - output resistance
     - offset
     - saturation margin
   * - typical
     - 105.8 / 102.5 deg
     - 84.7 / 75.6 deg
     - 111 kHz
     - 112.9 dB
     - 9.9 ohm
     - -0.062 mV
     - 0.328 V
   * - slow_cold
     - 108.9 / 104.8 deg
     - 83.9 / 75.1 deg
     - 130 kHz
     - 114.8 dB
     - 8.7 ohm
     - -0.044 mV
     - 0.464 V
   * - fast_hot
     - 88.3 / 85.9 deg
     - 70.8 / 64.1 deg
     - 97 kHz
     - 104.8 dB
     - 21.1 ohm
     - -0.118 mV
     - 0.121 V

The systematic offset is the difference of VREF and VREFC at the operating point. Its random part was read from the 30 mismatch samples of the TC bench at typical in run A, whose sweep files hold both nodes: a standard deviation of 0.40 mV about a mean of -0.03 mV, and 0.90 mV in the largest sample, at 25 C. A constant offset becomes slope after trim, about 2.8 ppm/C per mV, so the largest sample costs about 2.5 ppm/C. The model holds the buffer's offset as its own term.

With VDDA driven by 1 V at 10 kHz and VREFC held by an ideal source, the current that the buffer's input draws from VREFC corresponds to 0.13 fF, 0.15 fF and 0.14 fF of coupling at typical, slow_cold and fast_hot (a deck of the buffer alone, biased by a PMOS diode at 1 uA and loaded with 20 pF, run with ngspice and not kept). The PSRR budget of the core allows 0.1 pF. Wiring is not in that figure until the buffer is drawn.

The input range covers the whole trim range. At slow_cold (ss, 3.0 V, -40 C), codes 0 and 31 put VREFC at 1.159 V and 1.240 V, the offset stays within 1 uV of -0.044 mV and the tail keeps at least 0.92 V of VSD (a copy of the TC bench's trim deck at -40 C, run with ngspice and not kept).

The buffer draws 2.73 uA at typical and 3.57 uA at fast_hot, where the bias current that it copies is highest. The own row buffer_current holds it to 3 uA at typical, the conditions of the supply current.

Enable
------

EN is a VDDA-level input, high to run. An inverter of minimum size gives ENB. With EN low every current that the analog level draws from VDDA stops:

- XPUG and XPUB pull the mirror gates VGP and VPB to VDDA, which turns off every PMOS mirror, the buffer's tail and its output current source.
- XNDG and XNDB pull VGN and VNB to VSSA.
- XND0 empties C0 in about 5 ns, so the start-up re-arms after any pulse that stops the loop.
- P2S, in series with P2's source, is off, so the empty C0 injects nothing into the pull-downs.
- XNDX turns the buffer's output stage off and XNDV pulls VREF to VSSA through about 10 kohm.

Each switch on a high-impedance node was sized with its off current at ff, 125 C and 3.6 V (an operating point of each device at VGS = 0 with the kit's models). The largest is XND0 at 0.26 nA against P1's 4.5 uA. The others are 21 pA to 0.1 nA, beside each device in the netlists.

The bench ``bench/enable.sp`` holds EN low for 60 us and averages the supply current over its last 10 us, then raises EN and times the settling of VREF to within 1 % of its operating point, with P2 off. It then applies EN-low pulses of 10 ns, 100 ns, 1 us and 10 us, each from the operating point in its own transient, and prints the slowest recovery. EN is driven from VDDA through 1 kohm with 1 ns edges. Figures from run A:

.. list-table::
   :header-rows: 1

   * - corner
     - supply current, EN low
     - settling from EN high
     - recovery after 10 ns / 100 ns / 1 us / 10 us low
   * - typical
     - 2.49 nA
     - 19.4 us
     - 18.3 / 17.7 / 19.3 / 19.4 us
   * - slow_cold
     - 2.19 nA
     - 17.4 us
     - 5.3 / 13.1 / 16.1 / 17.2 us
   * - fast_hot
     - 9.32 nA
     - 20.1 us
     - 14.3 / 18.9 / 20.1 / 20.1 us

Level shifters
--------------

The trim code arrives at DVDD levels (1.08 V to 1.32 V) and the core's trim inverters run from VDDA. wraref_level holds five static shifters on sg13_hv devices, one for each bit, each with its own DVDD inverter for the complementary input. A shifter is a pair of hv NMOS pull-downs driven from DVDD under a cross-coupled hv PMOS pair, so it draws no static current in either state. The hand analysis is kept beside each device in ``netlist/wraref_level.spice``.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - MNZB, MNZ (pull-downs)
     - 2/0.45 um
     - 75 uA at a 1.08 V gate at ss and -40 C, eight times the stronger PMOS, so every bit switches at slow_cold
   * - MPB (pull-up of ZB)
     - 0.5/4 um
     - about 9.5 uA, 3.3 times MPA, so ZB wins the race while both PMOS start together
   * - MPA (pull-up of Z)
     - 0.3/8 um
     - about 2.9 uA, a rising edge of about 30 ns on Z
   * - MKZ (keeper on Z)
     - 0.5/0.45 um
     - pulls Z to VSSA while ZB is high, so it never fights MPA
   * - CZB, CZ
     - 24 fF cap_cmim
     - ZB follows a fast VDDA ramp and Z stays at VSSA
   * - DVDD inverter
     - 1/0.4 um and 0.5/0.45 um hv
     - 6.6 uA and 30 uA at 1.08 V, ss, -40 C, so thin-oxide devices are not needed in the leaf

With DVDD at 0 V both pull-downs are off, and a symmetric cell would take whatever state its mismatch gives as VDDA ramps. Every cell here powers up with Z low and ZB high. Bits 3 to 0 take their output from Z, so they come up low. Bit 4 takes its output from ZB with its inputs swapped, so it comes up high and the macro runs at code 16 until DVDD is present. The bench ``bench/shifter.sp`` holds DVDD at 0 V, ramps VDDA in 1 us, 100 us and 1 ms, and reads the code at the core's trim inverters from the end of the ramp to 100 us after it. A second copy of wraref_level on the same ramp gives the shifters' own supply current. Figures from run A:

.. list-table::
   :header-rows: 1

   * - corner
     - code, 1 us / 100 us / 1 ms ramp
     - held to the end
     - shifters' own supply current, 1 ms ramp
     - macro supply current
   * - typical
     - 16 / 16 / 16
     - yes
     - 2.8 pA
     - 14.03 uA
   * - slow_cold
     - 16 / 16 / 16
     - yes
     - 0.18 pA
     - 8.97 uA
   * - fast_hot
     - 16 / 16 / 16
     - yes
     - 1.9 nA
     - 25.9 uA

The code reads 16 and holds at the four corner crossings as well (``make crossings`` after run A, ramps of 1 us and 1 ms), where the other columns repeat the figures of the Corner crossings section within their last digit. With DVDD present, every bit switches at slow_cold in about 10 ns to 20 ns (scratch deck of wraref_level alone at ss, sf and fs, -40 C, not kept). The figures of the other rows moved by less than 0.1 %, except the mismatch samples, which are drawn afresh whenever devices are added (see Trim yield), and the EN-low current. That rose from 2.28 nA to 2.49 nA at typical. A scratch run of the enable bench with 10 Tohm node shunts in place of 1 Tohm read 0.59 nA, so most of that figure is the bench's own shunts on the added nodes.

Every analog bench drives TRIM4 to TRIM0 at DVDD levels through 1 kohm, from sources that follow the DVDD supply, which ramps with VDDA. The operating point of a DC bench is steered to each bit's level by a node set on the shifter's output, because a shifter with DVDD at 0 V holds either state.

Trim register
-------------

wraref_trimreg is synthesisable SystemVerilog (``rtl/wraref_trimreg.sv``) on the kit's 1.2 V standard cells, supplied from DVDD. RST_N clears it asynchronously and is released through a two-flop synchroniser. The read then takes eight clock cycles, and the stored code is FUSE xor 10000b. TEST_EN selects TEST_CODE through a multiplexer with no clock in its path, so the production trim works with the clock stopped. The register's sequence, the fuse map and the production trim are given in the datasheet.

Yosys maps the RTL on the kit's typical Liberty to 37 cells: 12 reset flops (dfrbpq_1), 9 multiplexers and 16 gates. The kit has no flop with a set input, so bit 4, which resets to 1, is stored inverted in a reset flop, and the xor with 10000b is that inversion alone. ``netlist/gates.py`` types this netlist out as ``netlist/wraref_trimreg.spice`` for the power-up bench, and a test regenerates it.

The register is verified in Icarus by two testbenches in ``bench/register``:

- ``trimreg_tb.sv`` checks every output against an independent cycle model, 0.5 ns before each rising edge, on the same grid while the clock is stopped, and 0.1 ns after each asynchronous input change. With seed 1 it runs 700 resets with all 32 fuse codes, 179 resets during a read, 1780 changes of TEST_EN or TEST_CODE during a read and 1565 with the clock stopped after READY. Fuses keep changing during half of the reads, so a sample on the wrong edge is seen. The runner refuses a run that checked fewer cycles or cases than its minimums.
- ``trimreg_reset_tb.sv`` starts with CLK and RST_N unknown, asserts RST_N and counts the output bits that are X or Z at 28 796 sample times after that.

The kit's stock OpenROAD flow (``flow/``, run by ``flow/run.sh``) places and routes the register at 50 MHz with the slow and fast Liberty corners, a clock tree of clusters of at most 8, the track pitches of 0.48 um and 0.42 um and no decap cells. The bench ``bench/register_flow.py`` times the routed block with the flow's extracted parasitics, one library corner at a time, with a 5 % derate. RST_N has a 20 ns maximum delay to the synchroniser and no hold check, because the synchroniser resolves its release. Figures from run A:

.. list-table::
   :header-rows: 1

   * - figure
     - slow (1.08 V, 125 C)
     - fast (1.32 V, -40 C)
   * - setup slack
     - 11.09 ns
     - 11.50 ns
   * - hold slack
     - 0.419 ns
     - 0.146 ns

The routed block has no routing or DRC violations, 62 cells (12 flops, 9 multiplexers, the clock tree and about 20 buffers that the flow added) and 1110 um2 of cells in a die of 104.6 um by 105.8 um. The worst setup path is TEST_EN to TRIM0 through the multiplexer, and the worst hold path is the synchroniser's second flop at the fast corner. The flow takes under a minute with two threads.

Power-up with the register
--------------------------

``wraref_top`` joins wraref and the register. The bench ``bench/powerup.py`` simulates it at every corner with the register as gates on the kit's standard-cell SPICE. VDDA and DVDD ramp together in 10 us, RST_N is released at 12.025 us, and a 10 MHz clock with 1 ns edges runs from 11 us for 40 cycles. A model of the chip's fuse block drives FUSE = 01101b only while FUSE_READ, delayed by 2 ns, is high, so a sample outside the read returns 0. The target is VREF at code 29 from an operating point of wraref at that code. Figures from run A:

.. list-table::
   :header-rows: 1

   * - corner
     - code at the trim switches
     - VREF at code 29
     - READY
     - FUSE_READ high
     - VREF settled within 1 %
   * - typical
     - 29
     - 1.2433 V
     - 13.10 us
     - 8.00 cycles
     - 27.7 us
   * - slow_cold
     - 29
     - 1.2348 V
     - 13.10 us
     - 8.00 cycles
     - 26.8 us
   * - fast_hot
     - 29
     - 1.2599 V
     - 13.10 us
     - 8.00 cycles
     - 27.6 us

READY rises about 14 us before VREF has settled, so the settling time is that of the analog start-up. The bench runs with trtol = 1, because the flops miss clock edges at the default (see Design failures), and takes about three minutes a corner in run A.

Start-up
--------

P2 injects into the bias loop (VNB) and the clamp gates (VGN) while C0 (0.5 pF) is empty. P1 is a copy of the mirror at its W/L of 2, so it passes the core current into C0. A bias-current sink (NS over its own npn unit, gate on VNB) takes 0.21 uA at slow_cold to 0.38 uA at fast_hot from C0, so C0 fills only once P1's current passes it. When C0 is within about 0.8 V of VDDA, P2 stops with zero gate drive.

The sink sets a threshold on the core current. After a dip of the supply to 1 V the core can sit near zero current while VGP has already come back close to its operating level, and P1 then passes about 0.15 uA at slow_cold. Without the sink, P2 stopped within about 4 us of the supply's return (with C0 at 1 pF), before the core ran. The sink adds about 0.28 uA to the supply current at typical.

Figures from run A, with the start-up from a 10 us supply ramp and the supply dips of 5 us:

.. list-table::
   :header-rows: 1

   * - corner
     - start-up, 2 pF
     - start-up, 20 pF
     - overshoot, 2 pF / 20 pF
     - P2 released
     - slowest dip recovery
   * - typical
     - 27.4 us
     - 26.9 us
     - 0 / 0 %
     - 16.1 us
     - 26.2 us (1.0 V)
   * - slow_cold
     - 26.6 us
     - 24.1 us
     - 0.0007 / 0.005 %
     - 19.5 us
     - 14.6 us (1.0 V)
   * - fast_hot
     - 27.5 us
     - 27.2 us
     - 0 / 0 %
     - 13.5 us
     - 18.7 us (0 V)

VREF rises to its final value without passing it by more than 0.005 % at any corner. The largest overshoot over the crossings is 6.69 %, at ss, -40 C and 3.6 V with 20 pF (``make crossings`` after run E, see Corner crossings).

PSRR
----

The PSRR of VREF at 10 kHz had fallen to 44.4 dB at slow_cold on the extracted core. Three paths from VDDA into the tap and into the clamp loop were found, and each was measured by undoing its fix alone in a copy of the netlist (``signoff sim`` psrr at slow_cold with 2 pF, mid-scale and code 0, copies of commit 33d6997 that were not kept):

.. list-table::
   :header-rows: 1

   * - Path
     - Fix
     - PSRR without the fix
   * - The gates of the trim switches that are on sit at VDDA through their inverters, and each couples about 45 fF of supply ripple into R2, about 145 kohm above Q4.
     - XCPC, 0.38 pF cap_cmim from PC3's source to VSSA. PB3 is a current source, so the capacitor's current is taken from IC and cancels the charge that the gates push into the tap.
     - 46.1 dB
   * - NR1 and NR2 had their drains on VCP and VN, which follow VDDA, and their gates on VGN, the clamp loop's dominant node.
     - NMOS cascodes NCR1 and NCR2 (3/1 um, gates on VNB) hold their drains near 0.3 V above their sources.
     - 56.5 dB
   * - PC3, 200/2 um with eight fingers, had its drain on the tap and its gate on VCP.
     - PC3 is 25/0.5 um with two fingers, an eighth of the width, in weak inversion.
     - 57.8 dB

The cancellation depends on how many switches are on, so the bench runs code 0 (every switch on), code 16 and code 31 (none on). Figures from run A:

.. list-table::
   :header-rows: 1

   * - corner
     - VREF, code 16 / 0 / 31
     - VREFC, worst code
     - VREF, worst code, 20 pF
   * - typical
     - 61.4 / 61.1 / 63.2 dB
     - 61.1 dB
     - 61.1 dB
   * - slow_cold
     - 61.1 / 61.5 / 58.3 dB
     - 58.2 dB
     - 58.3 dB
   * - fast_hot
     - 63.0 / 62.0 / 63.9 dB
     - 62.0 dB
     - 62.0 dB

Curvature lever
---------------

The twin MTW in the VN stack is the strong-inversion copy MT at k times its width, so VN - VCP = VOV(MT)·(1/√k - 1). VOV follows √(IP/µ) and rises about as T^1.6, faster than T. The offset moves the VDS of MPA and, through the mirror's channel-length modulation, the ratio of the core currents.

The channel-length modulation of the candidate mirror devices was measured at their own current (``make lambda``, VSD = VDSAT + 0.3 V). Pair sigma is the one-sigma current error of a pair from the threshold mismatch alone.

.. list-table::
   :header-rows: 1

   * - device
     - lambda at -40 C, 27 C, 125 C (typical)
     - slow_cold, fast_hot
     - gm/I
     - pair sigma
   * - 4 x 64/8 um stack, 2048 um2
     - 0.21, 0.20, 0.20 %/V
     - 0.19, 0.27 %/V
     - 6.8 /V
     - 0.096 %
   * - 2000/1 um, 2000 um2
     - 3.5, 3.0, 2.8 %/V
     - 3.5, 2.7 %/V
     - 25.2 /V
     - 0.36 %
   * - 4000/2 um, 8000 um2
     - 1.5, 1.4, 1.7 %/V
     - 1.5, 1.5 %/V
     - 25.1 /V
     - 0.18 %

In weak inversion lambda is nearly flat with temperature, but gm/I is almost four times that of the strong-inversion stack, so the random error of the mirror grows with the lever. The lever was judged after an ideal trim to 1.200 V at each k (the curvature bench). Three mirrors were tried.

.. list-table::
   :header-rows: 1

   * - attempt
     - lever over k = 0.5 to 3 (typical)
     - worst TC of 30 samples (typical)
     - result
   * - 1. 4 x 64/8 um stacks, twin in the IP/2 stack (this design)
     - 0.018 mV
     - 17.7 ppm/C
     - lever too weak
   * - 2. 2000/1 um weak-inversion mirror, diode on MPB, stacked diode on MCB, twin in a replica of MPB and MCB
     - 1.73 mV
     - 42.7 ppm/C
     - tc_mismatch missed, drain leakage above 105 C
   * - 3. as 2 with 4000/2 um devices
     - 0.26 mV
     - 24.5 ppm/C
     - lever too weak, 24000 um2 of mirror

Attempts 2 and 3 were run with ``signoff sim`` (curvature and tc benches) on copies of the netlists that were not kept. In attempt 2 the trimmed curve rises by 0.15 to 0.33 mV between 105 C and 125 C at k of 0.75 and below. The rise grows with the width of the mirror and with the VDS of MPA, so it is the drain junction leakage of the 2000 um wide devices. It cancels between branches only at k = 1.

The kit's own bow after trim is +0.44 mV at k = 1 (cap-shaped, from the curvature bench at typical in run A), worth about 2 ppm/C, while trim quantization leaves up to 6.8 ppm/C at the extreme corners. The strong-inversion mirror is kept and the twin is held at k = 1. The lever row stays listed in signoff/pending with its best figure.

.. list-table:: Curvature bench at k = 1 on VREF (run A)
   :header-rows: 1

   * - corner
     - lever (mV)
     - bow (mV)
     - TC after an ideal trim (ppm/C)
   * - typical
     - 0.019
     - 0.436
     - 1.97
   * - slow_cold
     - 0.016
     - 0.439
     - 2.09
   * - fast_hot
     - 0.025
     - 0.420
     - 1.99

Corner crossings
----------------

``make crossings`` runs the vref operating point, the start-up at 2 pF and 20 pF, the TC bench (nominal, no mismatch), the buffer's loop at 2 pF and 20 pF, the enable bench and the shifter bench once at four crossings of the specification's ranges, outside CI. It extracts every drawn leaf with ``signoff extract`` first and simulates those netlists. Every block works, and every row that applies is met except the saturation margin at fs, 125 C and 3.0 V, where the drain-end segments of NR1 and NR2 keep only 0.062 V (0.122 V with the single-segment NR1 and NR2 of the first circuit). The mirror and cascode devices keep 0.169 V there (MCB). That case is not mended and is listed here and under Saturation margin. The figures below are from ``make crossings`` after run E.

.. list-table:: Core and trim
   :header-rows: 1

   * - crossing
     - core current (uA)
     - VREF (V)
     - clamp VDS (V)
     - saturation margin (V)
     - TC after trim (ppm/C)
     - trim margin (LSB)
     - trim error (mV)
   * - sf, -40 C, 3.6 V, bcs passives, wcs HBT
     - 1.787
     - 1.214
     - 0.345
     - 0.153
     - 2.76
     - 6.8
     - 0.17
   * - fs, 125 C, 3.0 V, wcs passives, bcs HBT
     - 2.794
     - 1.181
     - 0.216
     - 0.062
     - 2.54
     - 7.9
     - 0.19
   * - ff, 125 C, 3.0 V, bcs
     - 4.595
     - 1.203
     - 0.288
     - 0.124
     - 2.81
     - 15.1
     - 0.42
   * - ss, -40 C, 3.6 V, wcs
     - 1.086
     - 1.202
     - 0.282
     - 0.157
     - 3.15
     - 14.7
     - 0.40

.. list-table:: Start-up, buffer, enable and shifters
   :header-rows: 1

   * - crossing
     - start-up, 2 pF (us)
     - start-up, 20 pF (us)
     - overshoot, 20 pF (%)
     - buffer phase margin, 2 pF (deg)
     - buffer phase margin, 20 pF (deg)
     - output resistance (ohm)
     - EN settling (us)
     - EN pulse recovery (us)
     - code, DVDD at 0 V, 1 us and 1 ms ramps
   * - sf, -40 C, 3.6 V, bcs passives, wcs HBT
     - 20.9
     - 22.0
     - 2.85
     - 101.4
     - 73.4
     - 6.2
     - 13.8
     - 14.0
     - 16, 16
   * - fs, 125 C, 3.0 V, wcs passives, bcs HBT
     - 38.7
     - 37.3
     - 0
     - 89.5
     - 62.3
     - 26.9
     - 30.4
     - 30.4
     - 16, 16
   * - ff, 125 C, 3.0 V, bcs
     - 32.0
     - 31.6
     - 0
     - 84.5
     - 62.6
     - 21.2
     - 24.1
     - 24.0
     - 16, 16
   * - ss, -40 C, 3.6 V, wcs
     - 29.5
     - 30.9
     - 6.69
     - 105.3
     - 74.3
     - 8.9
     - 21.8
     - 22.4
     - 16, 16

Error and noise model
---------------------

``wraref/model.py`` is the mismatch and trim table made executable. It predicts VREF from the scaled sum at the core node and the buffer's offset

.. code-block:: text

   VREF(T) = VREFC(T) + Vbuffer(T)
   VREFC(T) = VBE4(IP + IC) + IP·(R2a + Rtrim(code)) + (IP + IC)·R2b
   IB·R0 = VBE0(IA) - VBE1(IB) - Voffset,   IA = IB·(1 + mirror_a),   IP = IB·(1 + mirror_o)
   Ib·Rb = VBEb(Ib) + bias_offset,           IC = Ib·(1 + copy_error)

with every unit count taken from the table of ``netlist/units.py``. R2a, R2b, R0 and Rb scale with the main unit and the trim segments with the trim unit. A trim segment whose bit is low is shunted by its switch. Each parameter is fitted at each corner, in the same ``signoff run``, by the command bench ``model`` (``bench/model.py``), from six block benches.

.. list-table::
   :header-rows: 1

   * - block bench
     - parameters
     - fit at typical
   * - npn, ten npn13G2 units at 0.01 uA to 4 uA, -40 C to 125 C (Q1's units run at 11 nA to 48 nA)
     - VBE(I, T) of one unit: NF(T), IS(T) with EA and XIS, RE, the base current's share and the collector-substrate leakage
     - largest residual 4.3 uV
   * - resistor, one rhigh unit at 1.0 V and 2 uA
     - R27, TC1, TC2 of the unit
     - 3427 ohm, -2300 ppm/K, +2.1 ppm/K2
   * - trim, one trim unit (rhigh 2 x 2.665 um) at 1.0 V and 2 uA
     - R27, TC1, TC2 of the trim unit
     - 1968 ohm, -2300 ppm/K, +2.1 ppm/K2
   * - loop, the whole macro at code 0 (every switch on), -40 C to 125 C
     - mirror_a (the lever's IA/IB - 1), mirror_o, clamp_offset, bias_offset, copy_error and buffer_offset (VREF - VREFC), each a cubic in T
     - mirror_a -0.002 % to 0.003 %, clamp_offset -0.036 mV to -0.005 mV, bias_offset 0.28 mV to 0.66 mV, copy_error -0.12 % to -0.01 %, buffer_offset -0.09 mV to -0.05 mV
   * - switch, one trim switch on, its source at the tap voltage of the loop bench
     - Ron(T) of the 40/0.45 um switch
     - 49.9 ohm at 27 C, +3500 ppm/K
   * - noise, .noise of the whole macro at the trimmed code
     - spot densities at 10 Hz, 100 Hz, 1 kHz, 10 kHz and 100 kHz
     - 340 nV/sqrt(Hz) white, flicker slope 1.07, pole 50 kHz

The bench then trims the whole macro with the production procedure (readings at codes 0 and 31), sweeps it from -40 C to 125 C at the chosen code and prints the largest difference from the model as ``agree_mv``. The loop bench runs at code 0 and the comparison at the trimmed code (16 at typical, 15 at slow_cold and fast_hot), so the model must carry the trim segments and the closed switches that lie between them. The noise model integrates its fitted density from 10 Hz to 100 kHz. The pole is the clamp loop's bandwidth, which filters the core current noise. The buffer's crossover (97 kHz to 215 kHz) lies above it.

.. list-table:: Model bench on VREF (run E, extracted macro)
   :header-rows: 1

   * - corner
     - agree_mv
     - closure at code 0 (mV)
     - VREF at 27 C, transistors and model (V)
     - noise, .noise and model (uV rms)
   * - typical
     - 0.031
     - 0.029
     - 1.20022, 1.20022
     - 78.5, 81.5
   * - slow_cold
     - 0.036
     - 0.027
     - 1.20031, 1.20031
     - 77.2, 83.4
   * - fast_hot
     - 0.032
     - 0.026
     - 1.19967, 1.19967
     - 79.0, 79.9

The row model_agreement holds ``agree_mv`` to 1 mV at every corner. The planted fault ``bias_diode_emitters`` draws and netlists one of QB's two units as a dummy on VSSA, so QB is one unit. The trim hides the offset on the transistors, but the model holds QB at two units, and ``agree_mv`` rises to 4.50 mV at every corner (run E).

Trimmed TC over production
--------------------------

The production trim measures VREF at 27 C and inserts PTAT steps. It removes every error that is PTAT (the npn areas of Q0, Q1 and Q4, the ratio of R2 to R0) and turns every error that is constant or CTAT into slope, about 2.8 ppm/C for each millivolt of constant error. The quantization of the trim adds up to half a step of PTAT error. With Q0:Q1 at 2:16 units, clamp devices of 1000 um2 and a 3.41 mV step, the model put 1.2 % of dice above 20 ppm/C at typical, the clamp pair's offset first among the sources. A test at one temperature cannot find those dice, so the tail is closed by design.

Options were judged on the model first. ``make options`` (``python3 -m wraref.options``) takes the model that the model bench fits at each corner and the unit sigmas of ``make yield``, sets each option's unit counts, clamp area, trim step and switch width, solves R0 for the core current and R2b and R2a for the best box TC at 1.200 V after an ideal trim at typical, and trims 1000 dice a corner with the production procedure. The clamp's sigma scales as one over the root of its area and the switch's on-resistance as one over its width. The table gives the typical corner, and the nominal die's TC at the worst corner. All figures are from ``make options`` on the fits of run E and the sigmas of ``make yield`` after it.

.. list-table:: Design options on the model, 1000 dice a corner (``make options`` after run E)
   :header-rows: 1

   * - Q0:Q1, Q4
     - clamp device (um2)
     - step (mV)
     - switch width (um)
     - code in range, worst corner
     - TC at most 20 ppm/C, worst corner
     - TC 99th percentile and largest, typical (ppm/C)
     - mean + 3 sigma, typical (ppm/C)
     - nominal die, worst corner (ppm/C)
   * - 2:16, 2
     - 1000
     - 3.41
     - 20
     - 99.8 %
     - 97.9 %
     - 20.2, 26.6
     - 20.5
     - 8.21
   * - 2:16, 2
     - 1000
     - 2.3
     - 20
     - 95.7 %
     - 95.7 %
     - 32.2, 106.4
     - 29.7
     - 7.08
   * - 2:16, 2
     - 4000
     - 3.41
     - 20
     - 99.9 %
     - 100.0 %
     - 15.0, 18.9
     - 15.2
     - 8.21
   * - 8:64, 2
     - 1000
     - 3.41
     - 20
     - 100.0 %
     - 98.3 %
     - 19.9, 25.7
     - 20.8
     - 7.56
   * - 8:64, 2
     - 1000
     - 2.3
     - 20
     - 100.0 %
     - 98.6 %
     - 20.4, 32.2
     - 20.1
     - 6.79
   * - 8:64, 2
     - 2000
     - 2.3
     - 20
     - 100.0 %
     - 99.7 %
     - 16.0, 26.9
     - 16.1
     - 6.79
   * - 8:64, 2
     - 4000
     - 2.3
     - 20
     - 100.0 %
     - 99.9 %
     - 14.0, 18.2
     - 13.5
     - 6.79
   * - 8:64, 2
     - 4000
     - 2.5
     - 20
     - 100.0 %
     - 100.0 %
     - 13.6, 18.9
     - 13.3
     - 7.25
   * - 8:64, 8
     - 4000
     - 2.3
     - 20
     - 100.0 %
     - 100.0 %
     - 14.4, 17.0
     - 13.6
     - 6.72
   * - 4:96, 2
     - 2000
     - 2.3
     - 20
     - 100.0 %
     - 100.0 %
     - 12.7, 16.2
     - 12.5
     - 6.59
   * - 4:96, 2
     - 4000
     - 2.3
     - 20
     - 100.0 %
     - 100.0 %
     - 12.4, 14.5
     - 11.7
     - 6.59
   * - 4:96, 2
     - 2000
     - 2
     - 20
     - 100.0 %
     - 100.0 %
     - 12.1, 15.9
     - 12.3
     - 5.90
   * - 4:96, 2
     - 2000
     - 2.1
     - 20
     - 99.9 %
     - 99.9 %
     - 12.4, 33.5
     - 13.0
     - 6.13
   * - 4:96, 2
     - 2000
     - 2
     - 40
     - 100.0 %
     - 100.0 %
     - 11.9, 14.9
     - 11.6
     - 4.44
   * - 4:96, 2
     - 2000
     - 2.1
     - 40
     - 100.0 %
     - 100.0 %
     - 12.0, 16.1
     - 11.9
     - 4.63
   * - 4:96, 2
     - 2000
     - 2.3
     - 40
     - 100.0 %
     - 100.0 %
     - 12.3, 15.0
     - 12.0
     - 5.01
   * - 4:96, 2
     - 3000
     - 2.1
     - 40
     - 100.0 %
     - 100.0 %
     - 11.0, 14.0
     - 11.1
     - 4.63
   * - 4:96, 2
     - 2000
     - 2.1
     - 80
     - 100.0 %
     - 100.0 %
     - 11.6, 15.8
     - 11.8
     - 3.89
   * - 4:96, 2
     - 4000
     - 2
     - 40
     - 100.0 %
     - 100.0 %
     - 10.5, 13.7
     - 10.4
     - 4.44
   * - 4:96, 2
     - 4000
     - 1.8
     - 40
     - 99.8 %
     - 99.9 %
     - 10.7, 42.8
     - 11.3
     - 4.06
   * - 4:96, 2
     - 8000
     - 2
     - 40
     - 100.0 %
     - 100.0 %
     - 10.1, 13.7
     - 9.6
     - 4.44

A ratio of 24 lowers the PTAT gain G (VREF's PTAT part over ΔVBE) from 7.9 to 5.2, so the npn areas and the clamp's offset both reach VREF smaller, and Q0 at 4 units halves Q0's density where 8:64 would quarter it. At the same clamp area 4:96 beats 8:64, and with half of 8:64's clamp area it still does better than 8:64 with the larger one (12.5 against 13.5 ppm/C at a 2.3 mV step), for 28 more npn units (about 1 800 um2) against 4 000 um2 less of clamp gate. The step is 2.0 mV, from a trim unit of its own, so that 31 steps cover about ±4 sigma of the 7.9 mV untrimmed spread with the corner shift. The trim switches are 40/0.45 um, twice the width before. With 20 um switches their 100 ohm on-resistance made the step from code 15 to code 16 about 1.26 LSB (16 LSB less four switches against one), and the model's nominal die at fast_hot, whose ideal code lies just below 16, ended at 5.9 ppm/C against 4.4 ppm/C with 40 um switches. The wider switches also halve the change of the switches' share with the code, whose temperature coefficient of +3500 ppm/K adds slope.

The drawn design is Q0:Q1 = 4:96 units with Q4 at 2, clamp devices of 2000 um2 (each half two 50/10 um segments in series), a 2.0 mV step and 40 um switches. QB, QS, QR1 and QR2 take two units each, Q0's density, so that VNB and the cascode stacks follow VA (see Operating point). On run E it gives a nominal TC after the production trim of 3.54, 2.76 and 2.82 ppm/C at typical, slow_cold and fast_hot, against the row tc_corner of 6 ppm/C, and a step of 1.99 mV to 2.01 mV against the row trim_step of 2.3 mV.

The mean plus three sigma of the TC over the 30 samples at typical, the row tc_spread, is 12.9 ppm/C on run E against 10 ppm/C. On the model the drawn design gives 12.6 ppm/C over 1000 dice, and the one-source table puts the clamp's offset first again (10.7 ppm/C alone). Without the clamp's offset the other sources still give 9.9 ppm/C together: the resistor units 8.1 ppm/C alone, the PB copy 6.2 ppm/C, the mirror stacks 6.1 ppm/C, the npn areas through the quantization 5.7 ppm/C and the buffer's offset 4.8 ppm/C. Of the options in the table, only clamp devices of 8000 um2 come under 10 ppm/C on the model, and their rows would take about 35 000 um2 where the macro has about 6 000 um2 left. Three attempts are recorded (``doc/spread``): the drawn design, clamp devices of 4000 um2 with Rb re-solved (11.5 ppm/C on the schematic), and the same with a 1.79 mV step (12.2 ppm/C). The row stays listed in ``signoff/pending`` as unmet with its best figure.

The trim switches' gates sit at VDDA when on, and with twice the width they couple twice the supply ripple into the tap. The bias block's XCPC (0.38 pF, as before) cancels that charge from IC, and it over-cancels with every switch off. On the schematic its balance lies near 0.30 pF, but on the extracted macro the switches' wiring adds coupling at code 0 and the balance moves back to about 0.38 pF. At slow_cold the PSRR at VREFC is 53.0 dB at code 0 and 54.8 dB at code 31 with 0.38 pF, 51.4 dB at code 0 with 0.34 pF and 50.1 dB with 0.30 pF (``signoff sim`` psrr on copies of the extracted macro, not kept, and run D for 0.30 pF).

Floorplan
   The growth of the npn array and the clamp was planned before the core was redrawn, because the macro was 579 um2 under its 100 000 um2 row. The core's routing now runs over its devices, on Metal3 drops and Metal4 tracks above the resistor rows and the MOS rows, where it ran in bands between them before. That took the resistor array from 45 um to 20 um tall and the mirror rows from 48 um to 40.5 um, and the left riser columns went away.

.. list-table:: Core blocks, bounding boxes of the device cells, ties and wells without the routing
   :header-rows: 1

   * - block
     - before (um)
     - area (um2)
     - now (um)
     - area (um2)
   * - npn array with its ring of dummies
     - 54.7 x 47.1
     - 2 577
     - 150.7 x 63.1
     - 9 511
   * - Cc, over the npn array
     - 59.2 x 59.2
     - 3 505
     - 59.2 x 59.2
     - 3 505
   * - clamp rows with dummies
     - 136.8 x 36.1
     - 4 947
     - 136.8 x 63.6
     - 8 711
   * - NMOS cascode pair
     - 25.1 x 4.0
     - 101
     - 25.1 x 4.0
     - 101
   * - PMOS cascodes
     - 108.0 x 14.5
     - 1 566
     - 108.0 x 16.0
     - 1 728
   * - trim columns
     - 82.2 x 29.5
     - 2 427
     - 102.0 x 14.5
     - 1 481
   * - mirror rows
     - 308.0 x 48.0
     - 14 784
     - 306.0 x 40.5
     - 12 393
   * - resistor array
     - 305.4 x 45.4
     - 13 879
     - 305.4 x 19.9
     - 6 091
   * - core
     - 312.2 x 172.2
     - 53 761
     - 306.05 x 149.6
     - 45 785

Dummy npn units
   A dummy with every terminal on VSSA is dropped by LVS but kept by the extraction, and every operating point of the macro printed "temperature limiting function received NaN" and went through a gmin step. The dummies are now the kit's npn13G2 cell without its emitter window (``Drawing.dummy_npn`` in ``layout/draw.py``), with 10 nm more Metal1 on its two contact bars, because the kit's deck waives the contact bar's Metal1 enclosure only inside a device. The rule deck and Magic no longer take them for devices, so the extracted core holds its 102 active units and none of its 50 dummies, and the bias leaf none of its 6. The message and the gmin step remain: a scratch cell with one active unit and no dummy at all gives them at fast_hot, and the core bench of the whole macro gives them at every corner even from the schematic, which has no dummy. They come from the first Newton iteration, which starts every junction near its critical voltage, and from the npn13G2 card's self-heating node, and the extracted netlist carries no instance parameter that would start a device off. No drawing of the dummies removes them.

Trim yield
----------

``make yield`` draws 1000 dice from the model at each corner with a fixed seed (20261225), trims each with the production procedure and writes ``build/yield/dice.csv`` and ``summary.json``. The sigmas come from ``python3 -m wraref.mismatch CORNER``, which simulates 200 copies of each unit device with the kit's mismatch models (seed 1) at -40 C, 27 C and 125 C. Every npn unit, every resistor unit, each clamp device, each mirror stack and NB1, NB2, PB2 and PB3 get their own draw, and the buffer gets one for its whole input-referred offset. Its sigma comes from 200 buffers in unity gain on a common input and bias, run as ten decks of 20 with seeds 1000 to 1009, because one deck of 200 loops had not reached an operating point after 9 minutes. The cascodes, the NMOS cascodes NC0 and NC1, the VCP and VN stacks and the trim switches get none, and their share of the spread has not been measured.

.. list-table:: Unit sigmas at typical, -40 C, 27 C and 125 C (``python3 -m wraref.mismatch typical``, after run E)
   :header-rows: 1

   * - source
     - sigma
   * - npn13G2 unit, ln IS
     - 0.098, 0.099, 0.101
   * - rhigh unit
     - 1.65 %
   * - clamp device NM0 or NM1 (two halves of two 50/10 um segments), source voltage at a common gate
     - 0.141, 0.140, 0.138 mV
   * - mirror stack, current at a common gate
     - 0.085, 0.073, 0.061 %
   * - NB1 or NB2, source voltage at a common gate
     - 0.93, 0.94, 0.95 mV
   * - PB2 or PB3, current at a common gate
     - 0.21, 0.19, 0.16 %
   * - buffer, VREF - VREFC in unity gain
     - 0.39, 0.40, 0.39 mV

.. list-table:: Model dice (``make yield`` after run E)
   :header-rows: 1

   * - corner
     - code in range
     - TC after trim at most 20 ppm/C
     - TC median, 99th percentile, largest (ppm/C)
     - worst of the first 30 dice (ppm/C)
     - untrimmed sigma (mV)
   * - typical
     - 100 %
     - 100 %
     - 4.2, 12.7, 16.5
     - 12.7
     - 7.7
   * - slow_cold
     - 100 %
     - 100 %
     - 4.5, 13.7, 18.9
     - 10.7
     - 7.7
   * - fast_hot
     - 100 %
     - 100 %
     - 4.0, 12.0, 15.9
     - 10.8
     - 7.7

The first circuit gave 98.7 % at or under 20 ppm/C at typical, a 99th percentile of 20.8 ppm/C and a worst die at 25.0 ppm/C (``make yield`` after run A). The trim code runs from 1.1681 V (code 0) to 1.2300 V (code 31) at typical, 2.00 mV a step, around an untrimmed mean of 1.2006 V, so the range reaches 4.2 sigma below it and 3.8 sigma above. The dice need codes 3 to 28.

The 30-sample transistor run at typical (the row tc_mismatch of run E, which draws the buffer too) gives a worst TC of 12.2 ppm/C, a median of 3.7 ppm/C and an untrimmed sigma of 6.1 mV. The model's first 30 dice give 12.7 ppm/C, and over its 33 groups of 30 dice the worst is 8.4, 11.8 and 14.6 ppm/C at the 10th, 50th and 90th percentiles. 67 % of the groups lie at or below the transistors' 12.2 ppm/C, so the two agree within the sampling spread of the statistic.

An error that the trim does not see as PTAT costs up to a full code of slope, because a 2.0 mV PTAT step changes the slope by 6.7 uV/K, about 5.5 ppm/C over the box. Drawing one source at a time (``make yield`` prints the table) puts the tail on the clamp offset, the resistor units and the mirror stacks.

.. list-table:: One source at a time, typical, 1000 dice (``make yield`` after run E)
   :header-rows: 1

   * - source
     - untrimmed sigma (mV)
     - TC median, 99th percentile (ppm/C)
   * - npn areas (Q0, Q1, Q4, QB)
     - 7.3
     - 2.8, 5.8
   * - resistor units
     - 2.3
     - 3.3, 7.8
   * - clamp offset
     - 1.0
     - 3.5, 8.7
   * - mirror stacks
     - 0.5
     - 3.5, 7.1
   * - NB offset
     - 0.2
     - 3.5, 3.8
   * - PB copy
     - 0.3
     - 3.5, 5.6
   * - buffer offset
     - 0.4
     - 3.5, 6.3

Layout
------

Every leaf is drawn by its own script in ``layout/`` (``make layout``). The scripts share the primitives of ``layout/draw.py``: the kit's PCells placed one at a time, the npn13G2 cell of ``sg13g2_pr.gds``, a gate bar below and two Metal2 source and drain bars above every MOS, nets as Metal3 drops onto Metal4 tracks, one capacitor method and one bent-resistor method. Each script refuses to write a layout in which a Metal2 to Metal4 wire of one net comes within 0.25 um of another net's, which keeps shorts out before LVS. Every leaf brings each port to its top edge (the core to its bottom edge) as a 0.5 x 1.0 um Metal3 pin, and ``layout/wraref_top.py`` assembles the macro from the leaves and the register's routed block. ``make picture`` renders ``doc/wraref_top_layout.png`` and ``doc/wraref_core_layout.png``.

.. image:: wraref_top_layout.png
   :width: 100 %

.. list-table:: Leaves, from ``signoff run`` on each leaf's configuration
   :header-rows: 1

   * - leaf
     - size (um)
     - area (um2)
     - arrangement
   * - wraref_core
     - 306.05 x 149.6
     - 45 785
     - see below
   * - wraref_bias
     - 131.75 x 87.07
     - 11 471
     - NB1 and NB2 as D 1a 2a 2b 1b D, PB1 to PB3 as D 1a 2a 3a 3b 2b 1b D, MT and MTW as D a Wa Wb b D, NCR1 and NCR2 side by side between dummies, NR1 and NR2 in two rows D 1a 2a D under D 2b 1b D, the twelve npn units in a 4 x 3 array (QB as D B B D under QR1 and QR2 cross-coupled between dummy columns), RT1 and RT2 each as two bent halves in the order A B B A between straight dummy stripes, Cpc beside the mirror and source rows
   * - wraref_startup
     - 52.8 x 46.45
     - 2 453
     - the PMOS devices in one well on VDDA, the sink NS over the enable switches, C0 beside them
   * - wraref_buffer
     - 125.9 x 79.1
     - 9 959
     - the load mirror in four rows of L M M L and M L L M, the input pair as D F I I F D in its own well on VS, NO, NDX, NDV and the bent RZ under Cc, PT and PO above it in a well on VDDA
   * - wraref_level
     - 62.3 x 35.1
     - 2 188
     - five identical columns, bit 4 on the left: the DVDD inverter in its own well, the pull-downs and the keeper, MPB and MPA in a well on VDDA, CZB and CZ on top
   * - wraref_trimreg
     - 40.3 x 41.6
     - 1 677
     - the flow's routed block, 62 cells, Metal1 rails and Metal4 straps (see Trim register)

The core keeps the matching of its first drawing and is arranged in four bands, with its routing on Metal3 and Metal4 over the devices:

.. list-table:: wraref_core, bottom to top
   :header-rows: 1

   * - band
     - arrangement
   * - resistor array
     - the middle row holds R0, R2a, R2b and RT4 to RT0 as groups spread symmetrically along the row (R2b 8, R0 3, R2a 7, RT4 4, R2b 7, R0 3, R2a 6, RT3 4, RT2 2, RT1 1, RT0 2, then the mirror image), the trim segments of the short trim unit, two dummies at each end. Rb's 196 units run as one serpentine, 98 units in a row under the middle row and 98 in a row over it, two dummies at each end of both rows, so Rb and R2b share one centroid and a = 30/196 holds at every resistor corner. 13 link tracks run over the rows.
   * - npn array and clamp
     - Q0, Q1 and Q4 in a 6 x 17 core of units at 8 um pitch, Q0 on either side of the Q4 pair in the centre column, inside a ring of 50 dummy units without emitters, partly under Cc (58 x 58 um), whose Metal5 bottom plate is on VSSA. Right of it the clamp pair in four rows, D B1 A1 D, D A2 B2 D, D B2 A2 D and D A1 B1 D from the bottom (A is NM0, B is NM1, 1 the drain segment and 2 the source segment of a half), so each half joins a segment in an outer row to one in the row next to it.
   * - devices
     - the cascodes MCA, MCB and MCO as 40/2 um halves of four fingers in the row D A B O O B A D, NC0 and NC1 between dummies, and the five trim columns with their 40/0.45 um switches
   * - mirror
     - two rows of eight 64/8 um segments at 38 um pitch and 20 um row pitch, D A1 B1 O1 O2 B2 A2 D over D O3 B3 A3 A4 B4 O4 D, well ties between segments

The first redraw placed the trim columns under the cascodes, which left the mirror 15 um higher than the clamp band needed. The cascodes were redrawn with four 10 um fingers (the netlist's ng follows) and moved over the clamp pair, which took the core from 318 x 191 um to 312 x 172 um. The core at 4:96 units routes over its devices instead of between them (see Trimmed TC over production), which took it to 306.05 x 149.6 um with a four times larger npn array and a clamp of twice the area.

The macro is 367.24 x 255.83 um (93 951 um2, from ``signoff run signoff/wraref_top.toml`` in run E), which leaves about 6 000 um2 under its row. A free area of 58.2 x 103.2 um lies above the start-up. The bias leaf, 87.07 um tall, sets the height of the lower row. The core and the start-up, mirrored about the x axis so its pins face down, sit over a routing channel, and the bias, the buffer, the level shifters and the register sit under it with their pins facing up. Every net between leaves has one Metal4 track in the channel and a Metal3 drop from each pin. Where a drop from above and a drop from below come within 1 um in x, the upper net's track is placed above the lower net's with extra space, and the script stops on a cycle. VDDA, VSSA and DVDD run as 0.8 um rails in the channel and leave it at the macro's left (VDDA, VSSA, EN) and right (DVDD, VREF) edges. The register's ports other than TRIM lie on its bottom edge and are carried down to the macro's bottom edge. Its VDD and VSS straps join DVDD and VSSA from the channel.

``make lef`` writes ``build/lef/wraref_top.lef`` with ``layout/lef.py``: the outline from the boundary shape, every labelled pin on its own layer and an obstruction over the whole outline on every routing layer that the macro uses, except the pin shapes. ``tests/test_lef.py`` reads it back and compares its size and every pin with the drawing.

``wraref/layout_rules.py`` measures the specification's LU.b rule and the wide-line spacing rules on every leaf and on the macro, and sums the counts. It reads the kit's layers as the kit's DRC deck derives them, counts every part of an N+ area outside a well that lies more than 20 um (Euclidean) from a tie, and measures the space beside each wide Metal1 to Metal5 and TopMetal2 line over its parallel run. The kit's deck flags only an N+ area with no tie in reach at all, and its wide-line rules compare a line with its own wide part, so two wide lines that face each other pass it. The script compares the metal with itself. No leaf and not the macro has a violation of either rule, and none has TopMetal2.

Every npn13G2 unit's substrate ring is contacted and joined to its emitter, because the kit's cell leaves it without contacts, so each unit is its own substrate tie. MOS dummies are drawn with every terminal on VSSA or VDDA and are dropped by LVS, and npn dummies are drawn without their emitter window, so they are no devices. The schematics follow the drawings device for device, and no drawn leaf has wire-load capacitors.

Design failures
---------------

Mirror in triode at 125 C
   The first mirror stacks were five 20/10 um segments with an overdrive of 0.5 V. The cascode bias held the mirror VDS near the VSG of a weak-inversion PMOS, which falls from 0.65 V at 27 C to 0.49 V at 125 C, so the stacks left saturation. They were changed to four 32/8 um segments, which fixed typical only. At fast_hot the drain-end segment still had 0.24 V of VDS against 0.27 V of VDSAT, and the trimmed curve fell by 0.5 mV between 110 C and 125 C. The cascode bias now follows the core current (see Saturation margin) and the stacks are W/L 2.

Cascode bias from the bias current
   The first stacks for VCP and VN ran at Ib, which is nearly flat over temperature, while the core current spans 1.1 uA to 4.5 uA. A stack that gave the mirror enough VDS at fast_hot starved MCB at slow_cold. The stacks now run at IP/2 from copies of NM0.

Weak-inversion top device in the VCP stack
   A wide weak-inversion PMOS on top of MT gave its largest drop at slow_cold, where the mirror needs the least, and left MCB with 0.09 V of margin there. It was replaced by the rhigh resistor RT, whose drop at IP/2 is PTAT.

Clamp cascode at fast_hot
   With NC0 and NC1 at 10/1 um, NC0 kept only 0.09 V of margin at fast_hot, because NM0's VGS must cover both the clamp VDS and NC0's VDS. They were narrowed to 3/1 um, which moves about 0.09 V from the clamp (0.31 V left at fast_hot) to NC0.

IC copy out of saturation at slow_cold
   PB3 first left saturation at slow_cold. A narrower PC3 made it worse, because its larger VSG takes PB3's VDS. PC3 is now 200/2 um in weak inversion and PB1 to PB3 are 16/20 um, which halves their overdrive.

Start-up slowed by the wider mirror
   With the W/L 2 mirror, P1 (W/L 0.1) mirrored half its former current into C0 and the start-up at slow_cold took 47.1 us against 50 us. P1 is now W/L 0.2, and the slow_cold start-up takes 38.0 us.

Twin ratio chosen on noise
   k = 0.5 gave 0.09 ppm/C less TC at typical with R2b at 143.2 um. After R2b was re-solved to 143.1 um, the same k cost 0.02 ppm/C at slow_cold and fast_hot. The lever is far below the random and quantization errors, so the twin is held at k = 1.

Reference resistor stopped the slow_cold operating point
   The core-current guard first drove its rhigh reference resistor from a 1 uA current source. At slow_cold the operating point then failed and ngspice fell back to a transient operating point with VA 29 mV off VB and Vref at 1.34 V. The guard refused the figure. The reference resistor is now driven from a 50 mV source and its current is read.

Temperature sweeps from -40 C lost the operating point
   A DC sweep that starts at -40 C failed for several trim codes. Every sweep now starts at 25 C and runs outward to each end.

Mismatch samples at slow_cold needed the transient fallback
   Four of 30 samples at slow_cold converged only through the transient operating point, which the TC bench refuses. Node sets were added on the bias npn, Rb, VCP, VN, VA, VB, Q1, Q4, tap Y and Vref, next to the four loop nodes.

PCell instances rotated in the first probe cell
   ``pya.DTrans(x, y)`` with two numbers is read as a rotation and a mirror flag, so the first probe cell placed its devices rotated about the origin and Magic saw shorted transistors. Every placement now passes a ``DVector``.

Risers open at their lower end
   A riser from a lower track to a higher one asked for vias from Metal4 down to Metal3 as an empty range, so no via was drawn at its lower end. LVS found 63 nets in the layout against 43. The via stack now takes its levels in either order.

Well ties beside thick oxide
   The cascode row's n-well ties sat 0.19 um from the ThickGateOx edge of the neighbouring device, against 0.27 um (TGO.b). They moved 0.2 um.

Via pads under the minimum metal area
   Pads of 0.29 um left Metal2 and Metal4 islands of 0.084 um2 where a drop starts on Metal1 or ends on Metal5 (M2.d, M4.d, 0.144 um2). Pads above Metal1 are now 0.38 um.

Saturation margin lost its probes in the extracted core
   The extracted core renumbers its MOS devices, so the vref bench's probes of MPA4 and the other core devices failed. The core devices' margins now come from replicas (see Saturation margin).

Unit chains stopped the operating point
   With R2a and the trim array as chains of units, one fast_hot mismatch sample of the TC bench ended in a singular matrix at code 16. A node set on T4 in ``bench/dut.inc`` steers every bench and every sweep of the TC bench.

Model without the collector-substrate leakage
   The first npn fit had no leakage term. Its largest residual was 32 uV, and the error of VBE0 - VBE1 (13 uV at 125 C) is multiplied by about 7.5 in Vref, so the model's closure at code 0 was 0.10 mV to 0.17 mV. A leakage current with its own activation energy (1.23 eV) took the residual to 3 uV.

Switch bench at a fixed source voltage
   The switch bench first held the switch's source at 1.0 V. The tap falls to about 0.91 V at 125 C, so the real switches had about 5 % less resistance than the model, which was 0.09 mV high at 125 C with every switch on. The bench now drives the source with a quadratic of the loop bench's tap voltage.

Noise pole at the output
   The first noise model placed its pole at the output resistance with the 2 pF load (about 380 kHz) and predicted 123 uV rms against 94 uV from .noise. The spectrum falls from 53 kHz, the clamp loop's bandwidth, because most of the output noise is core current noise. The pole is now fitted from a fifth spot density at 100 kHz.

Clamp offset taken at the gate
   The first yield run took the clamp devices' threshold spread at a fixed source (0.235 mV a device) and put it into Vref whole. In the circuit NM0 and NM1 share a gate and their sources follow it with the body effect. A 1 mV source in series with NM0's gate (a copy of the schematic that was not kept, ``signoff sim --schematic`` of the core and tc benches at typical) moved VA - VB by 0.783 mV, Vref by -6.4 mV and the TC after trim to 19.3 ppm/C. The model with a 0.783 mV offset gives -6.2 mV, the same code (18) and 18.1 ppm/C. The mismatch bench now reads the clamp devices and NB1 and NB2 as source followers at a common gate (0.186 mV and 0.93 mV a device). The model's 99th percentile of TC at typical fell from 22.8 to 20.3 ppm/C.

Head resistance of a single Rb
   A single Rb against R2b in 30 units moved a by -0.5 % at slow_cold and +0.8 % at fast_hot, because each unit's 80 ohm head does not follow the sheet resistance. Rb is now 195 units.

Start-up overshoot of 31 %
   With P1 at W/L 0.2, C0 filled at a tenth of the core current, so P2 went on injecting into the clamp gates for about 15 us after the core ran. VREFC peaked near 1.58 V at slow_cold, 31 % above its final value, and the buffer would have passed that to every load. P1 is now W/L 2, as the mirror, and C0 (now 0.5 pF) fills about 1.2 us after the core reaches its current.

Dip to 1 V with the wider sense device
   With P1 at W/L 2 and no threshold, the recovery from a 5 us dip to 1.0 V took 58.3 us at slow_cold (``signoff run`` on commit d070a7e in the working checkout). The core came back near zero current while VGP was already close to its operating level, P1 passed about 0.15 uA, and C0 filled before the core ran, so P2 stopped and the core started on its own over about 50 us. The sink NS now holds C0 empty until P1's current passes 0.21 uA (slow_cold). Without a sink, P1 at W/L 0.5 and 1 recovered from the 1 V dip in 14.5 us and 27.7 us but overshot by 16.3 % and 8.6 % at 20 pF, and a sink of two 0.5/20 um segments took 30.0 us (``signoff sim`` brownout and startup at slow_cold on copies not kept).

PSRR of 44.4 dB at slow_cold
   Supply ripple reached the tap through the gates of the trim switches that are on, and the clamp gates through NR1 and NR2. See PSRR for the three paths and their fixes.

Overshoot at -40 C and 3.6 V
   With C0 at 1 pF and the threshold sink, the start-up met the overshoot row at every corner (3.48 % at slow_cold with 20 pF, ``signoff run`` on commit 7888cc8), but ``make crossings`` gave 9.83 % at ss, -40 C and 3.6 V with 20 pF, and VREFC itself peaked 15.9 % high. The sink delays C0 until P1's current passes it, so P2 injected for longer at a high supply. Halving C0 took the crossing to 6.05 % (copies of the crossing deck, not kept), and 7.27 % with the later 6/1 um output device of the buffer. A longer P2C (0.5/20 um) took it to 3.81 % with C0 halved, but slowed the start-up by 5 us to 12 us at the corners, and a doubled P1 and sink took it to 5.61 % for 0.28 uA more supply current.

False point in the supply sweep
   The line bench stepped the supply in 50 mV steps. At slow_cold the point at 3.1 V lost Newton convergence, gmin and source stepping failed, and ngspice's transient fallback returned a point with 10 mA through the supply resistor and C0 half empty, so line regulation read 331.7 mV/V. The sweep now takes 10 mV steps, and every point is checked as the operating point is, with VDDA within 1 mV of the source, so that a false point fails the row without a figure.

Output resistance quantized by echoed values
   The first buffer bench took the output resistance from two echoed values of VREF, which keep six significant digits, so the figure moved in steps of 10 ohm. It is now the difference of the two operating points' vectors.

Mismatch sample without an operating point
   In a TC run at typical on commit 8a95296, sample 5 found no operating point at 25 C at the start of either half of its temperature sweep (gmin and source stepping failed). Since the PSRR repair every sample converges at every corner. The kit's mismatch draws follow the order of the devices in the netlist, so that die was not drawn again and the cause was not found. The bench still refuses a sample without an operating point.

Worst mismatch sample moved with the netlist
   The worst TC of the 30 samples at typical was 26.3 ppm/C on commit 33d6997 (sample 25, clamp-pair offset 0.61 mV against a sigma of 0.32 mV, ``signoff sim`` tc at typical) and 14.0 ppm/C on commit 20b030a, after the start-up gained three devices and the buffer's output device changed. With the level shifters added it is 13.9 ppm/C in run A, and the smallest trim margin moved from 5.38 LSB to 0.16 LSB (sample 13 at typical, 1.154 V untrimmed, 2.8 sigma below the mean). Because every device added before the core changes the draws of the core's devices, each run of 30 samples is a fresh draw, and the model's yield (see Trim yield) is the figure to plan with.

Buffer load at the edge of saturation at fast_hot
   With a 20/1 um output device, VX sat at 0.47 V at fast_hot, and the drain-end segment of the buffer's output-side load (XNM1) kept only 0.04 V of VDS - VDSAT. The open-loop gain fell to 93.4 dB and the output resistance rose to 59 ohm (run on commit 8f0d901). An operating point of each buffer device at every corner and both temperature ends found it (copies of the vref bench, not kept). The output device is now 6/1 um, whose higher VGS lifts VX to 0.55 V at fast_hot. XNM1 keeps 0.121 V, the gain is 104.8 dB, the output resistance 21 ohm, and the worst phase margin falls from 69.3 deg to 64.1 deg. The buffer_loop bench now prints the buffer's smallest margin for its own row.

Shifter output charged during the supply ramp
   The first shifter cell had no keeper. With DVDD at 0 V, Z rose to 0.66 V at slow_cold and to 0.88 V at fast_hot with a 1 us ramp, charged through MPA while ZB still lagged VDDA, and only its pull-down's leakage could discharge it (femtoamperes at -40 C). The code still read 16 at half of VDDA, but the core's trim inverter had its input near the NMOS threshold. The keeper MKZ, gated by ZB, now holds Z at VSSA, and Z ends below 0.1 uV at every corner and ramp (scratch decks of wraref_level alone, not kept).

Pulse clock held the power-up bench to nanosecond steps
   The first power-up bench clocked the register from a pulse source that a behavioural source switched off after READY. The pulse source still placed its breakpoints every 50 ns, so the whole 80 us record ran at about 4 ns a step and took 6.8 minutes at typical. The clock is now a piecewise-linear wave of 40 cycles, and the steps grow to 20 ns once it stops.

Flops missed clock edges at the default trtol
   In the first ngspice check of the gate-level register, a counter flop missed clock edges at a 0.5 ns step with the default trtol of 7, although its input had been steady for 100 ns, so FUSE_READ stayed high and READY never rose. With trtol = 1 the results agree from 0.2 ns to 1 ns steps. The power-up bench and the netlist test run with trtol = 1.

Stock power grid on a small core
   The first floorplan of the register's flow had a core too narrow for the platform's TopMetal straps, and the power-grid step stopped with PDN-0185. The core is now 64.3 um by 60.5 um, with its corners on both the row and the track grids.

Hold margin at the fast corner
   With a flow hold margin of 0.05 ns, the fast corner kept only 0.076 ns of hold slack after the 5 % derate. A margin of 0.15 ns gives 0.146 ns for one more cell.

Core configuration without a DVDD level
   Once the shifters joined wraref, the clamp-offset bench of ``signoff/wraref_core.toml`` stopped with an undefined parameter dvdd, because that configuration's corners had no DVDD level. They now carry the macro's levels (1.2 V, 1.08 V and 1.32 V).

Rb could not be drawn in the core's array from the bias netlist
   Rb's 195 units lived in wraref_bias, so a core drawing that held them in its resistor array would not match its own schematic. Rb moved into wraref_core beside R2b (``netlist/units.py`` types both out), and the core and the bias gained the port NRB between Rb and NB2.

Thick oxide between neighbouring hv devices
   The PCells' own ThickGateOx boxes left gaps under 0.86 um between neighbouring devices (TGO.e) and under 0.27 um to the ties (TGO.b) in the bias, buffer and level-shifter leaves. Each leaf now draws one thick-oxide area over every row of neighbours and its ties. A well tie inside thick oxide also needs 0.62 um of NWell around it (NW.e1), so the shifters' wells grew.

Bent rhigh against its neighbours
   A bent rhigh at 0.4 um stripe spacing left a 0.02 um notch between a head's implant and the first bend (pSD.b, EXTB.b), and neighbouring resistor cells left 0.04 um gaps in pSD and EXTBlock. The buffer's RZ now has 0.7 um between stripes (its l recomputed to 40.22 um), and the bias draws pSD, nSD and EXTBlock over its whole resistor block.

Short drops and crowded vias
   A drop whose terminal lies within about 0.6 um of its track left a thin Metal3 wire between two pads (M3.b), and two drops of one net 0.05 um to 0.3 um apart left overlapping or crowded Via3 squares (V3.a, V3.b), in every leaf. Short drops are drawn as wide as their pads, drops of one net that sit close share one x, and the core's search for a free riser column now refuses a column beside one of its own net's shapes unless it is the same column.

P+ too far from a well tie in the buffer
   The buffer's pair row and PMOS row had P+ more than 20 um from a well tie (LU.a). A tie now sits in the middle of each row.

Capacitor plates of the shifters too close
   The two 4 x 4 um capacitors of a shifter had Metal5 plates 5.2 um wide and 0.22 um apart, which the project's rule script counts against the 0.24 um wide-line space on Metal5. CZ moved 0.04 um.

Twin ratio and device names lost in the extracted bias
   An extracted leaf takes no subcircuit parameters, so ``xbias ... twin={twin}`` stopped ngspice, and the extraction renumbers devices, so probes such as ``@n.xdut.xbias.xpb1b`` voided the runs. MTW now reads twin from wraref's scope, and the benches read replicas of the probed devices or zero-volt sources in the nets. The drawn MTW has one width, so the curvature bench sweeps k on the schematic bias (see Curvature lever).

Coupling onto NRB
   The first bias drawing put about 15 fF from VPB and 9 fF from VCP onto NRB, which sits on Rb's high impedance. The NRB track now runs beside the quiet VSSA and VNB tracks.

Register pins on the die's sides
   With the follow-pin rails extended to the die's boundary, the flow made Metal1 VDD and VSS pins on the left and right edges of the register's block. The rails now stay inside the core and only the Metal4 straps carry power pins.

Cascode fingers too close to the next tie
   With four fingers the cascode halves are 9.75 um wide, and at a 12 um pitch each well tie sat 0.25 um from the next device (Act.b, Cnt.g1). The pitch is 13 um. The well of the row then came 0.2 um from the NMOS cascode pair's substrate tie (NW.f, 0.24 um), and the row moved 0.5 um.

Channel drops from above and below at one x
   In the first assembly a drop from the core and a drop from the level shifters 0.2 um apart in x ended on neighbouring tracks, and their via pads came 0.16 um apart. The track assignment now places the upper net's track above the lower net's with 0.2 um of extra space wherever two such drops come within 1 um.

Rails past the outline and straps against the channel
   The first macro ran the left rails from the outline's edge by their centre, so VDDA's Metal4 stood 0.15 um outside the outline, and the register's Metal4 strap stubs ended 0.2 um under the first channel track (M4.b). The rows now start 1 um inside the outline and the stubs end 0.4 um under the channel.

Operating point of the whole macro
   The first bench of the assembled macro solved an operating point with the register held in reset. With the flops' latches in the flat netlist, ngspice fell into dynamic gmin stepping for minutes. The bench now starts the macro from a 10 us supply ramp, as the power-up bench does, and reads VREF at 60 us with a 0.1 mV settling check.


Trim step at code 16 with the narrow switches
   With a 2.3 mV step and 20/0.45 um switches, the model put the step from code 15 to code 16 at 2.87 mV against 2.12 mV at the smallest, because four switches of about 100 ohm turn off and one turns on there. The nominal die of the 8:64 option with clamps of 4000 um2 needs a code just below 16 at fast_hot and ended 1.26 mV low at 7.2 ppm/C (a script on the model of the first circuit, not kept). The switches are now 40/0.45 um.

PSRR balance set on the schematic
   With the switches twice as wide, XCPC at 0.38 pF gave 50.3 dB at code 31 at slow_cold on the schematic, so XCPC was cut to 0.30 pF, where the schematic balanced both ends near 53 dB. The first run of the extracted macro (run D) then gave 50.06 dB at code 0, 0.06 dB above the row psrr_core, because the extracted wiring adds coupling to the tap at code 0. XCPC is back at 0.38 pF, balanced on the extracted macro (see Trimmed TC over production).

A longer clamp raised the bow
   Clamp halves of four segments (4000 um2 a device) raised the bow after an ideal trim from 0.48 mV to 0.64 mV at typical and moved the best Rb by 1.2 %, so at the drawn Rb the nominal die ended at 6.0 ppm/C and the 30 samples at 18.1 ppm/C (copies of the schematic, not kept). With Rb re-solved the same copy gave 4.9 ppm/C and 11.5 ppm/C. Any change of the clamp or the npn counts therefore reruns ``make tap``.

Extracted bias sample without an operating point
   In the first full run of the extracted macro with NR1 and NR2 as two-segment stacks, typical sample 3 of the TC bench found no operating point at its chosen code (gmin and source stepping failed on an npn unit of the bias), which voided the rows tc_mismatch, trim_range and tc_spread. Node sets on NQR1, NQR2 and the stacks' middle nets NR1S and NR2S in ``bench/dut.inc`` let it converge (a copy of its deck, 1.19979 V at code 17), where more Newton iterations and more gmin steps did not.

Operating points slowed by resistor bodies
   Magic extracts the body of every rhigh unit as a net of its own that only coupling capacitances reach, so the extracted core carries 285 nets with no DC path. Every operating point of the macro then started from a singular matrix and ran through dynamic gmin stepping, 55 s to 115 s for one operating point against 1.7 s with the core as schematic, and the TC bench's trim step at typical took 16.5 minutes on a loaded machine. Every configuration now sets ``rshunt=1e13`` in its simulator options, 10 Tohm from every node to ground. It moves VREF by 4.4 uV at typical (one operating point of the extracted macro, 1.1991276 V against 1.1991232 V without it). A shunt of 100 Tohm or more still left the matrix singular. The benches that set their own shunt of 1 Tohm (start-up, brown-out, enable and power-up) keep it.
