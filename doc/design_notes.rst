Design notes
============

Every figure in these notes is from the schematic. The run that made it is named beside it: a bench of ``signoff/wraref.toml`` run by ``signoff sim`` at one corner (the same decks and seeds that ``signoff run`` uses), or a make target.

Output voltage
--------------

The kit's first-order zero-TC voltage is about 1.02 V, so the core delivers 1.200 V as a scaled bandgap sum. The bias block copies its VBE/Rb current IC into tap Y of R2 through PB3 and its cascode PC3. Below Y, R2b carries IP + IC into Q4. Above Y, R2a carries IP alone and holds every trim segment, so a trim step is a pure PTAT voltage and trimming the voltage at 27 C also trims the slope.

a = R2b/Rb sets the zero-TC voltage of the sum. R2b was swept for the best box TC after an ideal trim to 1.200 V (``make tap``, typical, k = 1). The TC rises by about 2 ppm/C for each 0.3 % that R2b moves from its best length, 143.1 um (101.4 kohm, a = 0.154).

.. list-table:: Box TC after an ideal trim against the length of R2b (typical)
   :header-rows: 1

   * - R2b length (um)
     - code
     - box TC (ppm/C)
     - bow (mV)
   * - 141.1
     - 17.26
     - 7.10
     - 0.409
   * - 142.4
     - 16.47
     - 2.74
     - 0.418
   * - 142.8
     - 16.22
     - 2.08
     - 0.421
   * - 143.1
     - 16.04
     - 1.83
     - 0.423
   * - 143.4
     - 15.86
     - 2.42
     - 0.425
   * - 143.8
     - 15.61
     - 3.31
     - 0.427
   * - 145.0
     - 14.88
     - 6.41
     - 0.436

The trim LSB is 1.74 kohm, 3.5 mV at Vref. The 30 mismatch samples of ``bench/tc.py`` need codes 5 to 24, which leaves at least 4.6 LSB inside the range at every corner. The IC copy is sized for about 0.35 % one-sigma error: NB1 and NB2 are 40 um2 each (0.24 %) and PB2 and PB3 are 320 um2 each at 0.27 V overdrive (0.27 %).

Operating point
---------------

From the operating point of ``bench/vref.sp`` at code 16.

.. list-table::
   :header-rows: 1

   * - Node or branch
     - typical
     - slow_cold
     - fast_hot
   * - core branch current
     - 2.01 uA
     - 1.06 uA
     - 4.54 uA
   * - VA, VB
     - 0.666 V
     - 0.750 V
     - 0.543 V
   * - VGN
     - 1.444 V
     - 1.624 V
     - 1.207 V
   * - VNB
     - 1.910 V
     - 2.042 V
     - 1.749 V
   * - VDDA - VGP
     - 0.920 V
     - 0.945 V
     - 0.957 V
   * - VDDA - VCP
     - 1.301 V
     - 1.237 V
     - 1.472 V
   * - drop on RT1
     - 0.259 V
     - 0.199 V
     - 0.349 V
   * - tap Y
     - 0.983 V
     - 1.035 V
     - 0.908 V
   * - clamp VDS
     - 0.302 V
     - 0.289 V
     - 0.312 V
   * - smallest saturation margin
     - 0.200 V (MPB)
     - 0.156 V (MPB)
     - 0.131 V (NC0)
   * - supply current (``bench/idd.sp``)
     - 11.09 uA
     - 6.63 uA
     - 22.23 uA

Saturation margin
-----------------

The mirror stacks are four 64/8 um segments (W/L 2, 2048 um2), so their overdrive stays near 0.4 V at fast_hot, where the core runs at 4.5 uA. The cascode gates come from stacks at IP/2, fed by NR1 and NR2, half-size copies of NM0 over one npn unit. Each stack is an rhigh resistor RT over a copy MT of the mirror at the same current density. MT and the cascodes MCA, MCB and MCO see the same body bias, so the mirror VDS is the PTAT drop on RT plus the overdrive difference of MT and MCB. The drop grows from 0.20 V at slow_cold to 0.35 V at fast_hot, which is the direction in which the mirror's VDSAT grows. The cascodes are wide (80/2 um) and in weak inversion, so their own VDSAT is small. ``bench/vref.sp`` prints the smallest VDS - VDSAT over the drain-end mirror segments, the cascodes, PB1, PB3, PC3, NC0, NC1, NR1 and NR2, held at 0.1 V by the row sat_margin. The same bench at both temperature ends of each corner (``signoff sim`` vref with ``--at temp=-40,125``) gives at least 0.131 V of margin and 0.255 V of clamp VDS, the latter at slow_cold process and 125 C.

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

The kit's own bow after trim is +0.42 mV at k = 1 (cap-shaped, from the curvature bench at typical), worth about 2 ppm/C, while trim quantization leaves up to 6.8 ppm/C at the extreme corners. The strong-inversion mirror is kept and the twin is held at k = 1. The lever row stays listed in signoff/pending with its best figure.

.. list-table:: Curvature bench at k = 1 (``signoff sim``, curvature)
   :header-rows: 1

   * - corner
     - lever (mV)
     - bow (mV)
     - TC after an ideal trim (ppm/C)
   * - typical
     - 0.018
     - 0.423
     - 1.83
   * - slow_cold
     - 0.015
     - 0.426
     - 1.83
   * - fast_hot
     - 0.023
     - 0.404
     - 1.71

Corner crossings
----------------

``make crossings`` runs the vref operating point, the start-up and the TC bench (nominal, no mismatch) once at four crossings of the specification's ranges, outside CI. Every block works and every row that applies is met.

.. list-table::
   :header-rows: 1

   * - crossing
     - core current (uA)
     - Vref (V)
     - clamp VDS (V)
     - saturation margin (V)
     - start-up (us)
     - TC after trim (ppm/C)
     - trim margin (LSB)
     - trim error (mV)
   * - sf, -40 C, 3.6 V, bcs passives, wcs HBT
     - 1.767
     - 1.214
     - 0.356
     - 0.153
     - 27.7
     - 2.52
     - 10.8
     - 0.65
   * - fs, 125 C, 3.0 V, wcs passives, bcs HBT
     - 2.728
     - 1.181
     - 0.235
     - 0.172
     - 30.9
     - 3.03
     - 10.8
     - 0.35
   * - ff, 125 C, 3.0 V, bcs
     - 4.540
     - 1.203
     - 0.312
     - 0.132
     - 21.7
     - 8.47
     - 15.4
     - 1.84
   * - ss, -40 C, 3.6 V, wcs
     - 1.061
     - 1.202
     - 0.290
     - 0.158
     - 37.6
     - 6.77
     - 15.4
     - 1.55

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
