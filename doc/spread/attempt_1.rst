TC spread, attempt 1: the drawn design
======================================

Record of one of the three attempts at the row tc_spread, the mean plus three sigma of the TC after the production trim over 30 mismatch samples at typical (design notes, Trimmed TC over production).

Circuit
   Q0:Q1 = 4:96 npn units, the clamp devices at 2000 um2 each (two halves of two 50/10 um segments in series), a 2.0 mV trim step from the 2.665 um trim unit, trim switches of 40/0.45 um, Rb at 196 units from the tap sweep. This is the design as drawn.

Measured
   Mean plus three sigma of the 30 samples 13.8 ppm/C on the schematic (``signoff sim`` tc at typical, commit 3f7034e in the working checkout) and 12.9 ppm/C on the extracted macro (run E). The nominal die gives 3.54 ppm/C at typical. On the model, 1000 dice of this design give 12.6 ppm/C, and the one-source table puts the clamp pair's offset first (10.7 ppm/C alone, 9.9 ppm/C for all the other sources without it).

Result
   Missed by about 3 ppm/C. The clamp pair's constant offset is the largest share, so the next attempt doubles its area.
