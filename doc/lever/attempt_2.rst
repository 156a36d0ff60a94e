Curvature lever, attempt 2: weak-inversion mirror of 2000/1 um devices
=======================================================================

Record of one of the three attempts at the curvature lever row (design notes, Curvature lever).

Circuit
   A 2000/1 um weak-inversion mirror (2000 um2 a device), diode on MPB and a stacked diode on MCB, with the twin in a replica of MPB and MCB. Channel-length modulation 3.0 %/V at typical against 0.20 %/V of the strong-inversion stack (``make lambda``).

Measured
   ``signoff sim`` of the curvature and tc benches at typical on copies of the netlists that were not kept: lever 1.73 mV over k = 0.5 to 3, worst TC of 30 mismatch samples 42.7 ppm/C. The trimmed curve rises by 0.15 to 0.33 mV between 105 C and 125 C at k of 0.75 and below; the rise grows with the mirror's width and with the VDS of MPA, so it is the drain junction leakage of the 2000 um wide devices, which cancels between branches only at k = 1.

Result
   The lever meets the row, but tc_mismatch (30 ppm/C) is missed, because gm/I in weak inversion is almost four times that of the strong-inversion stack and the mirror's random error grows with it.
