Design review
=============

The plan was reviewed before any design work, a second set of cases was raised against the first circuit, and the plan was reviewed again when the output moved to 1.200 V. Rows L1 to L9 are the cases that the drawing of the core met, rows L10 to L17 those that the drawing of the other leaves and the assembly of the macro met, and rows M1 and M2 those that the error model and the trim yield found. Rows X1 to X5 were raised against the plan of the output buffer, the enable and the trim register's level shifters, before their netlists, and rows X6 and X7 against the register's sequence and its power-up bench. Rows Y1 to Y7 were raised against the plan for the trimmed TC over production, the current outputs and the views for a chip's flow; Y3, Y5, Y6 and Y7 belong to the current outputs, which are not built yet, and stay open. Each row gives the failing case, its severity, the fix (or the reason for none) and the test or run that covers it. Figures come from ``signoff run signoff/wraref.toml``, on the schematic for rows R1 to S3 and on the extracted core for rows L1 to X5, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The zero-TC point ignored the npn13G2 TNF. A 205 kohm R2 put mid-scale Vref at 1.078 V and pushed the needed trim code below 0 for about four in ten dice.
     - serious
     - The first circuit took VTARGET from the typical temperature sweep with the kit's full models (1.0218 V). The scaled sum of R9 replaced it, and R2b is again set from a sweep with the full models.
     - rows tc and trim_range at every corner, ``make tap``
   * - R2
     - Mirror devices of 200 um2 give a median worst TC of about 34 ppm/C over 30 dice.
     - serious
     - Every top mirror device is a stack of four 64/8 um segments (2048 um2, overdrive about 0.23 V at typical).
     - row tc_mismatch (30 samples at typical)
   * - R3
     - A start-up that never turns off holds Vref about 0.13 V high, and a settling time measured against the run's own last value passes.
     - serious
     - The final value comes from an operating point of the same netlist and corner in the same run. The bench prints P2's current at 50 us and gives no settling time above 10 nA.
     - row startup, fault startup_sense_gate
   * - R4
     - The zero-current state solves every DC, AC and noise analysis, and a dead core reads 0 uA of supply current.
     - serious
     - Every bench steers its operating point with ``.nodeset`` and prints a figure only when the drop on R0 lies within 50 % of NF·VT·ln 8 and Vref within 1.0 V to 1.4 V. The temperature sweeps check the same at every point. The loop bench prints no margin when the return ratio at DC is below 1. P1 senses the core mirror line, so injection lasts until the core conducts.
     - row supply_current, fault startup_no_injection, the guard in each bench, tests/test_guard.py
   * - R5
     - With the mirror diode on branch B, NM1's drain follows VDDA and DIBL moves the clamp offset, about 1.9 mV/V at Vref.
     - serious
     - A matched NMOS cascode pair NC0/NC1 holds both clamp devices at the same VDS (0.30 V at typical).
     - row line_regulation
   * - R6
     - No check looks at a drawn core, so a short or an open would pass.
     - serious
     - The core is drawn, and ``signoff/wraref_core.toml`` runs drc, lvs and pex on it. Its layout key in ``signoff/wraref.toml`` makes every row simulate the extracted core.
     - checks drc, lvs and pex of ``signoff/wraref_core.toml``, fault layout_mirror_segment
   * - R7
     - The curvature term had the wrong sign and little strength, about 0.2 % per volt on a long-L PMOS.
     - moderate
     - Superseded by R10.
     - curvature bench
   * - R8
     - Trim switch gates at the Vref end of R2 couple supply ripple and give about -34 dB at 10 kHz.
     - moderate
     - The switched segments sit at the low end of R2a, just above tap Y, smallest lowest, and the switches are 20/0.45 um.
     - row psrr (worse of mid-scale and code 0)
   * - R9
     - With IC = VBE/Rb added to R2, Q4 carries IP + IC and QB runs at nearly constant current, so both VBE terms curve more and the zero-TC point rises. At a = R2b/Rb = 0.174 the sum is zero-TC near 1.224 V, and a trim to 1.200 V leaves about 69 ppm/C at every corner.
     - serious
     - A sweep for the best box TC after an ideal trim to 1.200 V gave a = 0.154. R2b is now 30 unit resistors and Rb 195 of the same unit, so a = 30/195 holds at every resistor corner, and the sweep of the unit length in Rb confirms it within 0.2 ppm/C. The TC rises by about 1.2 ppm/C for each 0.3 % of Rb. The trim segments sit above tap Y, so a trim step is pure PTAT.
     - rows tc, tc_typical_stretch, vref_nominal, ``make tap``
   * - R10
     - A curvature term acts after the trim only through its part that is not linear in T. A strong-inversion mirror with the matching area that tc_mismatch needs has about 0.2 %/V of channel-length modulation, and a weak-inversion twin makes the term PTAT, which the trim erases.
     - serious
     - Still open, and listed. The twin is a strong-inversion copy of the mirror fed from IP/2, so its offset rises about as T^1.6. The lever was measured after an ideal trim with three mirrors (design notes, Curvature lever): 0.018 mV with the strong-inversion stacks, 1.73 mV with a 2000 um2 weak-inversion mirror that misses tc_mismatch (42.7 ppm/C), 0.26 mV with an 8000 um2 one. The twin is held at k = 1.
     - rows curvature_lever (listed in signoff/pending) and tc_gain, ``make lambda``
   * - R11
     - A guard on the core current refuses healthy fast_hot benches, where the core runs at about 4.5 uA, 126 % above nominal.
     - moderate
     - The guard holds the drop on R0 against NF·VT·ln 8 at the bench's own temperature, which does not depend on the sheet resistance.
     - tests/test_guard.py (healthy slow_cold and fast_hot points pass, a dead core and a Vref outside 1.0 V to 1.4 V fail), every bench at fast_hot
   * - R12
     - The cascode bias held the mirror VDS near the VSG of a weak-inversion PMOS at the nearly constant bias current. At fast_hot the drain-end mirror segment had 0.24 V of VDS against 0.27 V of VDSAT, and the twin's effect was this triode edge.
     - serious
     - The cascode stacks run at IP/2, and the mirror VDS comes from a PTAT drop on an rhigh resistor over a copy of the mirror. Every mirror and cascode device keeps at least 0.13 V of VDS - VDSAT at every corner and crossing.
     - row sat_margin at every corner, ``make crossings``
   * - S1
     - The macro delivered the kit's zero-TC voltage of about 1.02 V, not the 1.2 V of the specification, while row vref_typical accepted it.
     - serious
     - Fixed by the scaled sum of R9. Vref at typical and code 16 is 1.2001 V.
     - row vref_nominal
   * - S2
     - The twin changes MPA's VDS only, and a long-L PMOS gives about 0.06 % at 0.3 V, far from the 1 % that the bow needs.
     - moderate
     - Confirmed, see R10. Still open, and listed.
     - row curvature_lever, signoff/pending
   * - S3
     - No block supplies the NMOS cascode gates, and a diode-connected NC0 costs a full VGS of headroom at slow_cold.
     - serious
     - NC0/NC1 take VNB, the gate of the narrow diode NB1 above QB in the bias loop (VBE plus 1.24 V at typical). This adds no branch and starts with the bias loop.
     - row clamp_headroom (0.29 V at slow_cold), rows line_regulation and tc at slow_cold
   * - L1
     - R2b is 30 units, each with an 80 ohm head that does not follow the sheet resistance, while a single Rb has one head. a = R2b/Rb then moves by -0.5 % at slow_cold and +0.8 % at fast_hot, and the TC after trim at slow_cold rises to 8.1 ppm/C (schematic, tc bench on a copy of the netlist with a single 942 um Rb).
     - serious
     - Rb is 195 units of the same element, so a = 30/195 at every resistor corner.
     - row tc at every corner, ``make tap``
   * - L2
     - The extracted core renumbers its MOS devices, so the saturation margin probes of the core devices stop the vref bench at every corner.
     - serious
     - Bench replicas at each core device's own terminal voltages give its margin. On the schematic they agree with the direct probes to 1e-12 V.
     - row sat_margin on the extracted core, design notes (Saturation margin)
   * - L3
     - The kit's LU.b check passes an N+ area that reaches from 10 um to 40 um away from its only tie (the kit's ``run_drc.py`` on a scratch layout), and its wide-line rules pass two 0.4 um Metal1 lines 0.2 um apart over 5 um.
     - serious
     - The project's own script measures both rules on the drawn core, and its tests draw both cases.
     - rows latchup_ties, metal1_wide_space, metal2_5_wide_space, wide10_space, topmetal2_wide_space, tests/test_layout_rules.py
   * - L4
     - The kit's npn13G2 cell has no contacts on its substrate ring, so an array of 42 units has no tie inside it.
     - moderate
     - Every unit's ring is contacted and joined to its emitter.
     - row latchup_ties, check lvs
   * - L5
     - A typing slip in the order of the mirror segments (A3 drawn twice, A4 left out) leaves the A stack one segment short and PA without its mirror device.
     - serious
     - Caught by LVS, which compares the drawing with the schematic device for device.
     - fault layout_mirror_segment (check lvs)
   * - L6
     - With R2a and the trim array as chains of units, a fast_hot mismatch sample stops at a singular matrix and its corner gives no trim-range figure.
     - moderate
     - A node set on T4 in every bench.
     - rows tc_mismatch and trim_range (30 samples at every corner)
   * - L7
     - Wiring adds capacitance that the schematic estimated with eight lumped loads, on VGN (the clamp loop's dominant node), VGP and VREF.
     - moderate
     - The rows are judged on the extracted core with its coupling capacitances.
     - rows loop, psrr, startup and brownout at every corner
   * - L8
     - PSRR at 10 kHz fell from 55.5 dB to 44.4 dB at slow_cold on the extracted core, below the 46 dB that the buffered output needs.
     - serious
     - XCPC on PC3's source cancels the charge that the on trim switches' gates push into the tap, NMOS cascodes keep VCP and VN off the clamp gates, and PC3 is an eighth of its former width. The bench runs codes 0, 16 and 31.
     - rows psrr_buffered and psrr_core at every corner
   * - L9
     - The start-up overshot by 31 % (VREF near 1.58 V at slow_cold), and a buffer would pass that to every ADC.
     - serious
     - P1 is W/L 2, as the mirror, so C0 fills within a few microseconds of the core running. A bias-current sink on C0 keeps the start-up going when the core comes back from a dip near zero current.
     - rows overshoot and startup_20p (2 pF and 20 pF) and brownout at every corner
   * - L10
     - Rb drawn in the bias leaf, apart from R2b, would see another gradient and another edge than R2b, and a = 30/195 would no longer hold to the units' matching.
     - serious
     - Rb's 195 units moved into the core's array, 98 in a row over the middle row and 97 under it, so Rb and R2b share one centroid.
     - row tc at every corner, check lvs of wraref_core
   * - L11
     - Cc's Metal5 bottom plate over the npn array adds capacitance to the array's Metal4 tracks (VA, VQ1, VQ4).
     - moderate
     - The plate is on VSSA, so the coupling goes to ground only, on nodes held by diode-connected npn units.
     - rows loop, psrr and startup at every corner on the extracted macro
   * - L12
     - A drawn MTW has one width, so the twin ratio k cannot be swept with the bias extracted, and the lever study would read no change.
     - moderate
     - The curvature bench sweeps k on the schematic bias with every other leaf extracted, and says so in its output. The drawing holds k = 1.
     - rows curvature_lever (pending) and tc_gain, design notes (Curvature lever)
   * - L13
     - In the channel between the leaves, a drop from a pin above and a drop from a pin below at nearly one x can short or leave their via pads too close.
     - serious
     - The assembly orders the tracks so that the upper net lies above the lower one with extra space, stops on a cycle, and refuses any two nets' wires closer than 0.25 um.
     - checks drc and lvs of wraref_top
   * - L14
     - The flow adds port buffers, clock buffers and a hold delay cell, so the routed register no longer equals the synthesized gates that the power-up bench simulates.
     - moderate
     - LVS of the macro compares the drawing with the flow's own routed netlist, typed out by ``netlist/gates.py --routed``. The function is checked on the RTL in Icarus and on the synthesized gates in the power-up bench. No equivalence check between the routed netlist and the RTL is run.
     - check lvs of wraref_top, rows register_bench, register_reset and powerup_code
   * - L15
     - Wiring from VDDA or VPB onto the high-impedance nodes VREFC (210 kohm) and NRB (on Rb) would return the supply ripple that X5 and L8 removed.
     - moderate
     - VREFC runs only through the buffer's pair area, and NRB beside the quiet VSSA and VNB tracks (about 15 fF from VPB in the first bias drawing).
     - rows psrr_buffered and psrr_core at every corner on the extracted macro
   * - L16
     - An operating point of the whole macro cannot settle the register's flops (X7), so a DC bench of wraref_top stalls or reports an arbitrary code.
     - moderate
     - The macro's bench starts from a supply ramp with the register in reset and TEST_EN high, and reads VREF once it has settled.
     - row macro_vref
   * - L17
     - With every leaf drawn at its own aspect ratio, the macro's outline grows past 0.10 mm2 (0.103 mm2 in the first assembly of all six blocks, with the core at 318 x 176 um).
     - moderate
     - The core was redrawn with its cascodes over the clamp pair and a narrower riser strip, the start-up sits mirrored beside the core, and the channel runs 0.24 um tracks.
     - row macro_area (99 421 um2)
   * - M1
     - The trim range reaches 3.1 sigma above the untrimmed mean at typical and 3.4 sigma below it. One model die in 1000 needs code 35 to 36, gets code 31 and ends at 39 to 46 ppm/C, so about 3 % of runs of 30 samples would hold one die above the tc_mismatch limit.
     - moderate
     - None. One unit of R2a moves the range by two codes and would leave the low end short by as much.
     - ``make yield`` (design notes, Trim yield), row trim_range
   * - M2
     - The clamp devices' threshold spread, taken at a fixed source, overstates the offset between VA and VB by 1.28 times, because NM0 and NM1 share a gate and their sources follow it through the body effect. The model then put the 99th percentile of TC at 22.8 ppm/C.
     - minor
     - The mismatch bench reads the clamp devices and NB1 and NB2 as source followers at a common gate. A 1 mV gate offset on the schematic moves VA - VB by 0.783 mV, and the model with that offset lands on the same trim code.
     - ``make yield`` (design notes, Design failures)
   * - X1
     - With EN low, C0 held at VSSA and VNB and VGN pulled to VSSA, P2 sees its whole VSG and sinks microamperes into the pull-downs, 10 to 100 times the EN-low budget. An EN-low pulse that stops the loop but leaves C0 charged leaves P2 off when EN returns, and the macro stays at zero current.
     - serious
     - A series hv PMOS (P2S) in P2's source is off while EN is low. XND0 empties C0 in about 5 ns, so every pulse that stops the loop re-arms the start-up.
     - rows enable_off_current, enable_settle and enable_pulse (EN-low pulses of 10 ns to 10 us) at every corner
   * - X2
     - With DVDD at 0 V, symmetric level shifters power up at code 0, 31 or a random code.
     - serious
     - Closed. Each shifter powers up with Z low and ZB high: the pull-up of ZB is 3.3 times the pull-up of Z, 24 fF capacitors hold ZB to VDDA and Z to VSSA during a fast ramp, and a keeper on Z, gated by ZB, holds Z at VSSA. Bits 3 to 0 take Z and bit 4 takes ZB with its inputs swapped, so the code is 16.
     - rows shifter_code and shifter_held (VDDA ramps of 1 us, 100 us and 1 ms, DVDD at 0 V) at every corner (``signoff run`` on commit 22c01ef), code 16 at the four crossings (``make crossings``)
   * - X6
     - FUSE is sampled on the clock edge on which FUSE_READ falls. A fuse block that drops its bits as soon as FUSE_READ falls could violate the flop's hold time, and one whose sense has not settled within the read returns a wrong code.
     - moderate
     - The datasheet gives the fuse block just under eight clock cycles to present valid bits and asks it to hold them until FUSE_READ falls. The power-up bench's fuse model drives the bits only while FUSE_READ, delayed by 2 ns, is high.
     - row powerup_code (code 29 at the trim switches) at every corner
   * - X7
     - An operating point cannot decide the state of a flop, so a bench that solved the register with the analog level at DC would report an arbitrary code.
     - moderate
     - Every DC, AC and temperature bench instantiates wraref with static trim inputs at DVDD levels. Only the power-up bench instantiates wraref_top, in a transient from 0 V, and the register's logic is checked in Icarus.
     - rows powerup_settle and powerup_code, register_bench and register_reset
   * - X3
     - A single-stage buffer's closed-loop output resistance near 1/gm1 (about 66 kohm) moves VREF by tens of millivolts at 1 uA of load, and follows R0's temperature coefficient.
     - serious
     - A two-stage Miller buffer with its NMOS output stage inside the loop.
     - rows buffer_rout, buffer_gain and buffer_pm (2 pF and 20 pF, 0 and 1 uA) at every corner
   * - X4
     - A trim step is a pure PTAT voltage, so the buffer's constant offset after trim leaves about 2.8 ppm/C per mV. A pair sized for offset drift alone (sigma about 3 mV) would add about 17 ppm/C to the worst of 30 samples.
     - serious
     - PMOS input devices of 600 um2 and NMOS loads of 320 um2 a side, for a whole input-referred sigma of about 0.33 mV by hand. The buffer's devices are in the TC bench's mismatch draw.
     - row tc_mismatch on VREF (30 samples at every corner)
   * - X5
     - VREFC has about 210 kohm of source impedance, so a PMOS pair in a well tied to VDDA (about 0.5 pF) would take the buffered PSRR to about 39 dB.
     - moderate
     - The PMOS pair's wells sit on its common source, so the input side follows VREFC, not VDDA. The PSRR bench keeps the buffer's real input on VREFC.
     - rows psrr_core (on VREFC) and psrr_buffered (on VREF, 2 pF and 20 pF) at every corner
   * - Y1
     - Four times the npn units at the same current lower VBE by NF·VT·ln 4, and VNB, which comes from QB, stays. NC0's VDS loses the whole shift (about 0.085 V of margin left at fast_hot), and NR1 and NR2 over one npn unit set every mirror VDS from the same shift.
     - serious
     - Q0:Q1 is 4:96 units, so Q0's density halves (VT·ln 2). QB, QS, QR1 and QR2 are two units each at Q0's density, so VNB and the cascode stacks follow VA. The clamp grew in L (each half two 50/10 um segments in series), and NR1 and NR2 follow it. Rb was re-solved for the best TC (196 units).
     - rows sat_margin (0.130 V at fast_hot) and clamp_headroom (0.282 V at slow_cold) at every corner on the extracted macro (run E). Off the corners the drain-end segments of NR1 and NR2 keep only 0.062 V (fs, 125 C, 3.0 V, ``make crossings``) and 0.080 V (ss, 125 C, 3.0 V), not mended and listed in the design notes (Saturation margin, Corner crossings)
   * - Y2
     - The larger npn array and clamp grow the core by about 10 000 um2, and the macro was 579 um2 under its 100 000 um2 row.
     - serious
     - A floorplan and an area table came first (design notes, Trimmed TC over production). The core's routing moved over its devices, which took the resistor array from 45 um to 20 um tall and the mirror rows from 48 um to 40.5 um. The core went from 312.2 x 172.2 um to 306.05 x 149.6 um with the larger array and clamp.
     - rows core_area (45 785 um2) and macro_area (93 951 um2)
   * - Y3
     - The near-zero-TC current IZ rests on a VBE slope of -1.8 mV/K, where the kit's npn13G2 gives -1.41 mV/K at 1 uA, so IC already rises slightly with temperature.
     - serious
     - Open. It belongs to the current outputs, which are not built yet.
     - not yet covered
   * - Y4
     - No 5-bit step meets both the range (an LSB of at least 2.3 mV at a spread of 8.5 mV) and a 5 ppm/C limit on the nominal die (at most 1.56 mV).
     - serious
     - The 5-bit array stays and the step is set for the range. With Q0:Q1 at 4:96 the untrimmed sigma is 7.9 mV on the model, so the step is 2.0 mV, from a trim unit of its own (rhigh 2 x 2.665 um). The trim switches are twice as wide (40/0.45 um), which halves the step error at code 16 and the switches' share of the slope. The binding target is 6 ppm/C on the nominal die at every corner.
     - rows tc_corner (3.54 ppm/C at typical), trim_step (2.01 mV at fast_hot) and trim_range at every corner, ``make yield``
   * - Y5
     - An output copy cascoded on VCP has no margin at VDDA - 0.8 V at fast_hot.
     - moderate
     - Open. It belongs to the current outputs, which are not built yet.
     - not yet covered
   * - Y6
     - A VDDA-level IEN cannot be driven by the chip's 1.2 V logic.
     - moderate
     - Open. It belongs to the current outputs, which are not built yet.
     - not yet covered
   * - Y7
     - The overhead of the current outputs is bound by no row.
     - moderate
     - Open. It belongs to the current outputs, which are not built yet.
     - not yet covered
   * - D1
     - The documents gave leaf-level PSRR for the drawn macro, said EN low stops every current, DVDD included, and extended the nominal die's trim error to every die and three corners to every process.
     - moderate
     - Documents narrowed.
     - no bench
