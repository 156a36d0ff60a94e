Design review
=============

The plan was reviewed before any design work, a second set of cases was raised against the first circuit, and the plan was reviewed again when the output moved to 1.200 V. Each row gives the failing case, its severity, the fix (or the reason for none) and the test or run that covers it. Figures come from the schematic, in ``signoff run signoff/wraref.toml``, unless a row names another run.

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
     - Not built yet. The core layout, its analog configuration and the planted layout fault are listed in signoff/pending.
     - signoff/pending (core_layout, layout_fault)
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
     - R2b was swept for the best box TC after an ideal trim to 1.200 V, which gives a = 0.154 (101.4 kohm). The TC rises by about 2 ppm/C for each 0.3 % of R2b, so the sweep steps are 0.2 % to 0.3 %. The trim segments sit above tap Y, so a trim step is pure PTAT.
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
