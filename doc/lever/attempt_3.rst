Curvature lever, attempt 3: weak-inversion mirror of 4000/2 um devices
=======================================================================

Record of one of the three attempts at the curvature lever row (design notes, Curvature lever).

Circuit
   As attempt 2 with 4000/2 um devices (8000 um2 a device, 24000 um2 of mirror). Channel-length modulation 1.4 %/V at typical (``make lambda``).

Measured
   ``signoff sim`` of the curvature and tc benches at typical on copies of the netlists that were not kept: lever 0.26 mV over k = 0.5 to 3, worst TC of 30 mismatch samples 24.5 ppm/C.

Result
   The larger devices bring tc_mismatch back under 30 ppm/C, but the lever falls below the 0.3 mV row, and the mirror takes about a quarter of the core's area.
