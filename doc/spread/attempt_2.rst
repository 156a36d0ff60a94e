TC spread, attempt 2: clamp devices of 4000 um2
===============================================

Record of one of the three attempts at the row tc_spread (design notes, Trimmed TC over production).

Circuit
   Attempt 1 with every clamp half as four 50/10 um segments in series, 4000 um2 a device, and NR1 and NR2 in the bias as four segments to match. The longer clamp raises the bow after an ideal trim from 0.48 mV to 0.64 mV and moves the best Rb, so the tap sweep was rerun on this copy (best segment length 4.69 um) and Rb set to 195 units. A copy of the netlists of commit 3f7034e, not drawn and not kept.

Measured
   Mean plus three sigma of the 30 samples 11.5 ppm/C on the schematic (``signoff sim`` tc at typical on the copy). The nominal die gives 4.94 ppm/C at typical. Before Rb was re-solved the same copy gave 18.1 ppm/C, with the nominal die at 6.0 ppm/C. On the model the option gives 10.4 ppm/C (``make options`` after run E, with R2b and R2a solved for it).

Result
   Missed by 1.5 ppm/C. The clamp rows would grow from about 8 700 um2 to about 17 000 um2, which takes the macro past its 100 000 um2 row (93 951 um2 today), so the option is not drawn.
