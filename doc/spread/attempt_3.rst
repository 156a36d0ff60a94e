TC spread, attempt 3: a finer trim step with the larger clamp
=============================================================

Record of one of the three attempts at the row tc_spread (design notes, Trimmed TC over production).

Circuit
   Attempt 2 with the trim unit shortened to 2.385 um, which takes the step from 2.0 mV to 1.79 mV, so the quantization of the trim leaves less slope. Rb at 195 units as in attempt 2. A copy of the netlists, not drawn and not kept.

Measured
   Mean plus three sigma of the 30 samples 12.2 ppm/C on the schematic (``signoff sim`` tc at typical on the copy). The nominal die gives 3.45 ppm/C at typical. On the model the option gives 11.3 ppm/C, and one die in 1000 at typical needs a code outside the range (``make options`` after run E).

Result
   Missed by 2.2 ppm/C. The three attempts draw different samples (every added device changes the draws), so their difference of about 1 ppm/C is within the spread of the statistic itself. On the model, the sources other than the clamp offset already give 9.9 ppm/C together on the drawn design: the resistor units 8.1 ppm/C alone, the PB copy 6.2 ppm/C, the mirror stacks 6.1 ppm/C, the npn areas through the trim's quantization 5.7 ppm/C and the buffer's offset 4.8 ppm/C. Of every option run by ``make options``, only clamp devices of 8000 um2 each, four times the drawn area, come under 10 ppm/C on the model (9.6, 9.8 and 9.6 ppm/C at typical, slow_cold and fast_hot). Their clamp rows would take about 35 000 um2 against the 8 700 um2 drawn, and the macro has about 6 000 um2 left under its 100 000 um2 row, so the row is out of reach within the specification's area and its 5-bit trim. It stays unmet with its best figure.
