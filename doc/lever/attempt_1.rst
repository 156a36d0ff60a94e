Curvature lever, attempt 1: strong-inversion mirror, twin in the IP/2 stack
============================================================================

Record of one of the three attempts at the curvature lever row (design notes, Curvature lever).

Circuit
   The mirror stacks of the design: four 64/8 um segments a device (W/L 2, 2048 um2). The twin MTW is the VN stack's copy of MT at k times its width, so VN - VCP = VOV(MT)·(1/√k - 1) moves the VDS of MPA and, through channel-length modulation, the ratio of the core currents.

Measured
   Lever over k = 0.5 to 3 after an ideal trim: 0.018 mV at typical, 0.015 mV at slow_cold and 0.023 mV at fast_hot (the curvature bench, ``signoff sim`` at each corner, extracted core, before the buffer). With the buffer, on VREF, the same bench gives 0.019 mV, 0.016 mV and 0.025 mV (``signoff run`` on commit 7888cc8). Channel-length modulation of the stack 0.20 %/V at typical (``make lambda``). Worst TC of 30 mismatch samples at typical 17.7 ppm/C (the tc bench on the schematic of that time).

Result
   The lever is about a seventeenth of the 0.3 mV row. The mirror is kept, because it is the one that meets tc_mismatch, and the twin is held at k = 1.
