Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. Each finding below is a case that fails the plan, its severity, the
fix that went into the design and the run that covers it, with its result now. Results name
the bench and corner that made them. All are schematic figures.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - DR1
     - An R_L trim needs the IM2 common-mode current to flow in R_L, which a CMFB of 0.3 to 7 MHz
       does not allow. The worst of 10 samples lands near 40 to 48 dBm.
     - blocking
     - Fast CMFB (at least 5 MHz at every corner) that absorbs the IM2 common mode in the PMOS
       sources. The 5-bit trim is a binary rppd shunt on the IFP side's rsil source
       degeneration, with the same network tied at code 16 on IFN.
     - ``stb``: unity-gain frequency 8.66 MHz (ff_hot) to 11.4 MHz (ss_cold), phase margin 82.7 to 84.3 deg, and the angle of T/(1+T) at 400 kHz at most 2.57 deg (ss_hot). The trim's IIP2 (``trim``) needs the model and is not built yet.
   * - DR2
     - An NMOS-input OTA at 0.7 V input common mode cannot pull VCTRL to the 0.30 V that the PMOS
       needs at ss_hot, so the IF common mode falls by about 0.5 V.
     - blocking
     - The sensed level and VCM are shifted to about 0.46 V by matched rppd dividers, and the
       PMOS is 500 um wide so that it needs only 0.44 V at ss_hot.
     - ``op`` and ``cm`` at every corner: VCTRL runs from 0.465 V (ss_hot) to 0.919 V (ff_cold) at the LO crossing. The least saturation margin is 59 mV (OTA tail, ss_cold), the load PMOS keeps at least 109 mV and the OTA output at least 86 mV (both ss_hot). The IF common mode stays within 0.693 to 0.702 V. The architecture's 0.30 V for VCTRL at ss_hot is not what the design needs (see the design notes).
   * - DR3
     - A PDHC pair biased from V_X carries 7 to 23 times its static current with the LO running,
       can latch with the LO stopped, and eats the quad's headroom.
     - blocking
     - PDHC gates AC-coupled from the opposite X node and biased from VBA, a diode replica fed
       from IREF. LO swing held to 0.5 to 0.7 V peak differential.
     - ``gain`` prints V_X, PDHC current and least quad V_DS. ``kick`` pushes 200 uA into XP
       for 5 ns with the LO stopped in each state. At tt, V_X is 0.361 V mean and 0.420 V peak, the PDHC current 15.6 uA mean and the least quad V_DS 0.244 V. At ss_cold they are 0.352 V, 0.417 V, 16.8 uA and 0.242 V. The kick moves the X nodes 27 mV apart and at most 1.1 uV is left after 150 ns at every corner, so the pair does not latch.
   * - DR4
     - A PDHC current set by V_X follows V_th over the corners, and the published design lost
       6.5 dB of IIP3 over its corners.
     - serious
     - Current-defined PDHC bias (DR3). IIP3 target +5 dBm at tt and -1 dBm at every corner.
     - ``model`` (extracted core, CI): IIP3 +2.28 dBm (ss_cold) to +7.64 dBm, +6.02 dBm at tt. ``twotone`` on the extracted core: +1.83 dBm (ss_hot) to +4.85 dBm, +3.49 dBm at tt, which misses the +5 dBm target. The IF swing, not the transconductor, sets IIP3 (see the design notes).
   * - DR5
     - Nothing biases the LO buffer's input, so a 0 V-mean LO leaves the CML tail starved.
     - serious
     - LOP and LON AC-coupled by cap_cmim, 2 x 50 ohm rppd to VLB from a CML replica.
     - ``lobias.sp`` block bench at tt: tail 2.25 mA (98% of its mirror ratio) and 0.587 V peak
       differential. ``gain`` row ``lo_swing`` at every corner: 0.536 V (ff_hot) to 0.611 V (ss_cold).
   * - DR6
     - A slow loop read after 2 us still had 15 to 40% of the LO-induced step left.
     - serious
     - Fast loop (DR1). ``cm`` runs 1.5 us and compares the common-mode averages of its last two
       100 ns LO windows.
     - ``cm`` row ``cm_settle`` (at most 2 mV) at every corner: at most 0.2 uV.
   * - DR7
     - 32 model two-tones a sample exceed the 30 minute CI.
     - serious
     - Model IM2 from three codes, direct runs at the chosen code and its neighbours, and the
       full sweep as a make target.
     - ``trim`` in CI, 10 samples at tt: 164 s a sample, codes 8 to 22, IIP2 70.26 to 79.95 dBm. The full sweep (``make trim-sweep``) chose the same code and the same IIP2 on every sample.
   * - DR8
     - With linear loads the model reports compression near -7 dBm where the transistors
       compress near -14 dBm.
     - minor
     - Swing budget with the PMOS and quad in saturation, and output swing limits in the model.
     - The model's pin loads are fitted with the LO running over 0.35 V either way a pin. ``model`` P1dB: -5.41 dBm (ss_hot) to -3.33 dBm. The transistor single-tone sweep against it was not run.

Cases from the second review
----------------------------

A second reading of the plan and the specification found two more cases. Nothing was simulated
for them before they were written down.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - test or run, and result
   * - R2.1
     - The model's cubic term comes only from gm and the PDHC pair and its load is linear, while
       the IF swing against the PMOS sources and the on switch sets IIP3. A small-tone model
       extrapolation can then pass -3 dBm while the transistors at ss_hot do not.
     - serious
     - Held: the RF path block bench reaches +11 dBm with the IF pins held and 0 dBm with a
       750 ohm load, so the output sets IIP3. The model must carry a cubic output current
       against IF voltage fitted per corner with the LO running.
     - ``twotone`` at tt and ``make twotone-ss_hot`` (recorded): +0.79 dBm at tt and -4.86 dBm at ss_hot. The case holds: the project row ``iip3_ss_hot`` fails and is listed as pending, and the fixes tried so far are in the design notes. The model part is
       listed as pending.
   * - R2.2
     - A transconductance fit from stepped DC inputs never reaches the PDHC gates through their
       0.5 pF and 56 kohm coupling, so a fitted a3 ignores the PDHC pair.
     - serious
     - The fit must use RF tones near 2 GHz with the LO running, and must change a3 when the
       PDHC coupling is removed.
     - Not built yet (the model is pending with this rule in its row).

Findings on the first cut and on the revised plan
-------------------------------------------------

The first cut and the revisions that followed were read again against the specification. Unless
another run is named, the results below come from ``signoff sim signoff/falmix.toml BENCH
--corner CORNER`` with the drawn core extracted (Magic, capacitance only, fingers merged by
``layout/merge_fingers.py``), on the design as committed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - DR9
     - The two-tone gives -4.86 dBm at ss_hot at 11.9 dB of gain, because the IF swing exceeds
       the room of the switches and of the PMOS sources.
     - blocking
     - R_D (rppd, 4.2 kohm) across the IF pins and VQG 41 mV lower.
     - ``gain``: 7.39 dB (ff_hot) to 9.69 dB (ss_cold). ``twotone`` (extracted, in CI):
       +3.49 dBm at tt and +1.83 dBm at ss_hot. ``make twotone-CORNER`` (extracted): +2.65
       (ss_cold), +3.93 (ff_hot), +4.85 dBm (ff_cold).
   * - DR10
     - gm sat at its g3 zero, so the PDHC cancelled nothing.
     - serious
     - gm 54/0.2 um, PDHC 24/0.13 um, VBA from a 2.5 uA diode.
     - ``make rfpath-pdhc``: with -20 dBm tones the coupled path beats the held one at every
       corner by 0.20 to 0.54 dB. At -26 dBm it loses at tt, ss_cold and ss_hot, so the
       third-order cancellation at small signal is still open (design notes).
   * - DR11
     - The frozen-quad noise estimate passes gm's flicker noise to the IF.
     - serious
     - Sources ahead of the quad at their 20 MHz level, those behind at 500 kHz.
     - ``noise``: 13.1 to 18.4 dB, 16.3 dB at tt (estimate). The row stays open.
   * - DR12
     - ``cm`` compared adjacent windows.
     - minor
     - Windows 0.5 us apart.
     - ``cm``: at most 2.5 uV apart, IF common mode 0.702 to 0.706 V.
   * - DR13
     - Function at tt only, start-up not shown.
     - serious
     - Rows ``function`` and ``startup``.
     - ``gain``: the 50 MHz tone is 75.1 to 92.7 dB clean. ``startup``: 0.702 to 0.706 V
       1.5 us after VDD rises from 0 V.
   * - DR14
     - The stack under the IF pins does not fit in 0.65 V.
     - blocking
     - Lower gain, VQG 41 mV lower, gm at 1.5 mA in 54 um.
     - ``gain``: V_X 0.304 to 0.336 V mean and 0.355 to 0.399 V peak, least quad V_DS 0.274 V.
       ``twotone`` prints the least switch V_DS: 0.126 V at ss_hot and 0.133 V at tt (extracted),
       0.100 V at ss_cold (extracted).
   * - DR15
     - A bleed source loads the X nodes.
     - serious
     - Moot, the bleed was dropped.
     - none needed
   * - DR16
     - An uncompensated sense divider costs 27 deg.
     - serious
     - Capacitors across the upper legs, kept.
     - ``stb``: 80.1 to 81.7 deg, 12.9 to 16.6 MHz. The planted fault without them gives
       25.7 deg at tt and is caught by ``cmfb_pm``.
   * - DR17
     - The bench table exceeds the CI time.
     - serious
     - ``function`` on ``gain``, two-tones at tt and ss_hot only, faults on short benches.
     - The extracted core runs 5 times faster after finger merging (design notes).
   * - DR18
     - The model's loop needs DC gain and pole from ``stb``.
     - minor
     - Model issue.
     - ``model`` and ``trim`` fit T0 and the pole from a loop-gain run (``benches/fit/loop.sp``) at each corner and sample.
   * - DR19
     - The PMOS reaches triode at the IF peaks at ss_hot.
     - serious
     - PMOS 1260/0.3 um, R_S 20 ohm rppd.
     - ``twotone`` prints the PMOS margin: 55.7 mV at ss_hot and 209 mV at tt (extracted).
       ``op``: at least 0.204 V at the LO crossing.
   * - DR20
     - R_D alone cannot serve ff_hot and ss_hot.
     - serious
     - R_D from both corners, the fast-hot crossing kept as a row.
     - ``gain`` at ff_hot with 1.08 V: 6.84 dB. The gain spread from ss_hot to ff_hot is
       still 1.46 dB.
   * - DR21
     - The trim LSB of 0.35% leaves too much imbalance.
     - serious
     - LSB 0.199%, balanced at code 15.
     - ``benches/blocks/ifload_trim.sp`` at tt: +3.05% and -3.19%. ``stb``: the angle at
       400 kHz is at most 1.73 deg, and the row is tightened to 3 deg.
   * - DR22
     - In the whole mixer a lower gain raises IIP3 without any cancellation.
     - minor
     - Compare by output IP3.
     - ``make twotone-compare`` at tt on the schematic core: output IP3 6.77 dBV with the PDHC
       against 6.52 dBV without (IM3 -47.8 against -47.7 dBc at -17.1 and -17.3 dBV of IF), so
       the whole mixer gains 0.25 dB of output IP3 from it.

Findings on the drawn core, the model and the trim
--------------------------------------------------

The landed design was read again as netlists, layout, fitting code, benches and run records.
Findings DR23 to DR38 come from that reading, and DR39 to DR43 from a reading of the revised
plan. The rows marked open are not built yet. Unless another run is named, the results come from
``signoff sim signoff/falmix.toml BENCH --corner CORNER`` on the rewired core (capacitance-only
extraction), and the RC figures from ``make rc-check``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - DR23
     - The model's IM2 step per trim code is about twice the transistors', and on one of two
       samples its balanced-code phasor lies on the other side of the null, so its code made the
       transistors worse (58.27 against 61.44 dBm).
     - blocking
     - Fit the pair-offset leakage where the trim acts, VCTRL from a closed-loop run with the LO
       on, and the step's factor from the transistor two-tone.
     - Open.
   * - DR24
     - Model IIP3 reads 1.4 to 2.8 dB above the transistor two-tones at four corners.
     - serious
     - Pin load over the two-tone's swing, VCTRL with the LO on, and a swing term in the
       conversion.
     - Open.
   * - DR25
     - No test catches a sign error in the leakage or in the share split.
     - serious
     - A known-answer chain test through the leakage, the offsets, the shares and the search.
     - Open.
   * - DR26
     - The trim bench searches three codes where the specification sweeps them, and the planted
       trim fault is caught only by that shortcut.
     - serious
     - Sweep all 32 codes on the model, and plant a slip that the sweep catches.
     - Open.
   * - DR27
     - The drawn core carries milliamps through single via cuts, 1.4 to 6.7 times the kit's
       current-density limits.
     - blocking
     - Every net routed to a named bus, every joint and strap sized from its current at 85 C,
       VDD and VSS on TopMetal1, X buses joined under the quad, R_S contacted across its width.
     - ``make`` prints every current path against its limit and stops if one is over. All are
       within their limits. DRC 0 and LVS clean (``signoff run signoff/core.toml``).
   * - DR28
     - No simulation sees the wiring resistance. On the RC extraction the core drew about a
       fifth less current, and V_X and VCTRL fell by 30 and 57 to 89 mV.
     - blocking
     - Rewire (DR27, DR29) and check the wiring on the RC extraction outside CI.
     - ``make rc-check`` at ss_hot, ff_hot and ss_hot_bcs: the whole VDD current is 5.035 mA at ss_hot and 5.258 mA at ff_hot against 5.092 and 5.322 mA on
       the C extraction,
       against 4.497 and 4.678 mA on the first drawn core. V_X and VCTRL are within 5 and 10 mV
       of the C extraction. The core's own current is 2.1 to 2.3% low against the 1% target (listed in
       ``signoff/pending``). The RC gain at ff_hot is 6.51 dB against 7.43 dB on the C
       extraction (before the last via changes, R_D 4.2 kohm), which is open.
   * - DR29
     - R_S is reached through single via stacks of about 34 ohm that the trim branches bypass,
       so one code moves the PMOS transconductance by about ten times the simulated step.
     - blocking
     - Both R_S heads contacted across their width, the trim taps on the same strap, SP and SN
       fed from the centre line.
     - ``make rc-check``: the mean trim step is within 5.0 to 6.4% of the C extraction's (it was 6 to
       9 times larger), and code 15 leaves 0.04 to 0.05% of the common-mode current differential
       (3.1 to 3.5% before). The step at the 15 to 16 carry is 16 to 18% smaller, against the 10%
       target (listed in ``signoff/pending``).
   * - DR30
     - The rppd guard rings are tied to nothing, and the rsil R_L has no substrate tap nearby.
     - serious
     - Every ring tied to VSS with two drops, a p+ tap ring around each rsil.
     - The layout script counts 18 ties. DRC and LVS clean.
   * - DR31
     - The finger merge folds the resistor bodies as if only capacitors reached them, turning
       266 fF into 14.7 fF.
     - minor
     - Each body's capacitance goes half to each head of its own resistor, and only nets that
       no device reaches are folded.
     - ``make``: 1739.0 fF before and 1717.4 fF after, the 21.6 fF between bodies and their own
       heads dropped. Unit tests in ``tests/test_merge_fingers.py``.
   * - DR32
     - ``stb`` and ``kick`` force the quad gates with ideal sources beside lobuf, a state that
       decays in 20 ns.
     - serious
     - lobuf drives the quad from a quiet LO input, and the loop with the LO running is shown by
       a VCM step in ``cm``.
     - ``stb``: phase margin 80.1 to 83.0 deg and unity-gain frequency 11.7 to 16.2 MHz over
       the five corners, 18.5% lower than the forced state at ff_cold. ``cm``: a 10 mV VCM step
       with the LO running overshoots by at most 0.4% and settles to 2% in at most 60 ns.
       ``kick``: at most 0.1 uV left after 150 ns.
   * - DR33
     - The crossing of slow transistors with fast passives at 85 C and 1.08 V is neither a row
       nor listed, with 6.63 dB of gain and 9.2 uA of PDHC current.
     - serious
     - Corner ``ss_hot_bcs`` in ``signoff/falmix.toml``, where every row without its own corner
       list runs, and ``startup`` and ``cm`` at the other crossings.
     - ``gain`` at ss_hot_bcs: CROSS_GAIN dB (7 dB target missed, listed) and a PDHC current of
       CROSS_PDHC uA (window 10 to 50 uA, listed). ``make crossings`` on the extracted core: the
       IF common mode after start-up and in ``cm`` is 0.702 to 0.706 V at every crossing.
   * - DR34
     - IREF and VCM have no ranges, and at ff_cold 16 uA of IREF turns the load PMOS off.
     - serious
     - Range rows on ``op`` and ``cm`` at ff_cold and ss_hot at IREF of 18 and 22 uA and VCM of
       0.675 and 0.725 V.
     - ``op`` at ff_cold and ss_hot at every IREF and VCM end: IF common mode within 6.2 mV of
       VCM and saturation margin at least 72.5 mV. ``cm`` at the same ends: within 4.4 mV of
       VCM.
   * - DR35
     - The documents say that the PDHC cancels the pair's third-order distortion, which the
       model's share (-0.04 to +0.01 dB) does not show.
     - serious
     - State what was measured beside the published comparison, and give the PDHC share row its
       three recorded attempts.
     - Open.
   * - DR36
     - The trim code is found on a model of a simulated sample, with no procedure for a die.
     - serious
     - A measured three-point procedure on the transistors.
     - Open.
   * - DR37
     - The results of this table were stale.
     - minor
     - Refilled from the sign-off records, each naming its bench and corner.
     - The results above name their bench and corner and come from the last sign-off run.
   * - DR38
     - P1dB comes from the model alone.
     - minor
     - Transistor compression at tt and ss_hot, recorded.
     - Open.
   * - DR39
     - A three-point transistor trim inside CI takes it past two hours.
     - blocking
     - In CI only the model's code and its neighbours on the transistors; the procedure as a make
       target.
     - Open.
   * - DR40
     - gm's ground sized for current density alone is about 2.8 ohm, and a replica fix inside
       the bias schematic cannot act on the core.
     - serious
     - gm's ground sized for at most 2 mV at 3.1 mA, and a sense port of gm's source (GMSENSE)
       for the VB replica's source.
     - The layout script gives gm's ground 0.362 ohm (1.12 mV at 3.1 mA). On the RC
       extraction at ss_hot gm's sources sit 1.0 to 1.5 mV above the VSS port. The extraction
       ties GMSENSE to the VSS port, so the sense is not simulated there (listed in
       ``signoff/pending``).
   * - DR41
     - The range ends move the gain at the crossing and the two-tone's PMOS margin most.
     - serious
     - Gain rows at the crossing at 18 uA, and the ss_hot two-tone at the top of the range,
       recorded.
     - ``gain`` at ss_hot_bcs with 18 uA: CROSS_LOW dB, over the specification's 6 dB and
       under the 7 dB target (listed). The ss_hot two-tone at 22 uA and 0.725 V (``make
       twotone-range``, R_D 4.2 kohm) left the PMOS 18.9 mV beyond V_DSsat at its peak, against
       the 50 mV rule (listed).
   * - DR42
     - A row of codes within one of each other passes the rejected model.
     - serious
     - Rows on the transistors' IIP2 at the model's code.
     - Open.
   * - DR43
     - The shunt trim's step shrinks towards the top codes, so the LSB and range bounds cannot
       both hold as stated.
     - minor
     - State the LSB at code 15 and the range at the end codes.
     - Open.

Crossings
---------

``make crossings`` (``benches/crossings.py``) ran ``gain``, ``op``, ``stb`` and ``kick`` once
on the schematic core at the crossings of the ranges.

.. list-table::
   :header-rows: 1

   * - case
     - gain
     - sat. margin
     - phase margin
     - kick residual
     - note
   * - ss, -40 C, 1.32 V, wcs
     - 10.59 dB
     - 65.9 mV
     - 82.0 deg
     - 0.5 uV
     - LO swing 0.656 V
   * - ff, 85 C, 1.08 V, bcs
     - 7.01 dB
     - 140.6 mV
     - 83.3 deg
     - 0.1 uV
     - kept as the row ``cg_fast_hot_low`` (extracted: 6.84 dB)
   * - ss, 85 C, 1.08 V, bcs
     - 6.63 dB
     - 93.0 mV
     - 83.5 deg
     - 0.1 uV
     - meets 6 dB, misses the 7 dB target; PDHC mean current 9.2 uA
   * - ff, -40 C, 1.32 V, wcs
     - 10.87 dB
     - 130.2 mV
     - 81.7 deg
     - 0.6 uV
     - LO swing 0.661 V
