Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. Each finding below is a case that fails the plan, its severity, the
fix that went into the design and the run that covers it, with its result now. Unless another
run is named, results come from the CI run of ``bash .ci/run`` (``signoff run
signoff/falmix.toml``) on the rewired core, extracted with capacitance, and name their bench and
corner.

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
     - ``stb``: unity-gain frequency 10.9 MHz (ss_hot_bcs) to 16.1 MHz (ss_cold), phase margin 80.1 to 83.0 deg, and the angle of T/(1+T) at 400 kHz at most 1.99 deg (ss_hot_bcs). ``trim``: IIP2 after trim 70.31 dBm or more on 10 samples (model).
   * - DR2
     - An NMOS-input OTA at 0.7 V input common mode cannot pull VCTRL to the 0.30 V that the PMOS
       needs at ss_hot, so the IF common mode falls by about 0.5 V.
     - blocking
     - The sensed level and VCM are shifted to about 0.46 V by matched rppd dividers, and the
       PMOS is 500 um wide so that it needs only 0.44 V at ss_hot.
     - ``op`` and ``cm`` at every corner: VCTRL at the LO crossing is 0.62 V at ss_hot, 0.96 V at ff_cold and 1.00 V at ff_hot (``op``). The least saturation margin is 61.7 mV (ss_cold). The IF common mode stays within 0.702 to 0.706 V.
   * - DR3
     - A PDHC pair biased from V_X carries 7 to 23 times its static current with the LO running,
       can latch with the LO stopped, and eats the quad's headroom.
     - blocking
     - PDHC gates AC-coupled from the opposite X node and biased from VBA, a diode replica fed
       from IREF. LO swing held to 0.5 to 0.7 V peak differential.
     - ``gain`` prints V_X, PDHC current and least quad V_DS. ``kick`` pushes 200 uA into XP
       for 5 ns with the LO stopped. At tt, V_X is 0.329 V mean and 0.387 V peak, the PDHC current 12.7 uA mean and the least quad V_DS 0.290 V. At ss_cold they are 0.336 V, 0.399 V and 0.273 V. At most 0.14 uV is left after 150 ns at every corner, so the pair does not latch.
   * - DR4
     - A PDHC current set by V_X follows V_th over the corners, and the published design lost
       6.5 dB of IIP3 over its corners.
     - serious
     - Current-defined PDHC bias (DR3). IIP3 target +5 dBm at tt and -1 dBm at every corner.
     - ``model``: IIP3 +1.75 dBm (ss_cold) to +7.62 dBm, +5.88 dBm at tt. ``twotone``: +1.39 dBm at ss_hot and +3.39 dBm at tt, which misses the +5 dBm target. The IF swing, not the transconductor, sets IIP3 (see the design notes).
   * - DR5
     - Nothing biases the LO buffer's input, so a 0 V-mean LO leaves the CML tail starved.
     - serious
     - LOP and LON AC-coupled by cap_cmim, 2 x 50 ohm rppd to VLB from a CML replica.
     - ``lobias.sp`` block bench at tt: tail 2.25 mA (98% of its mirror ratio) and 0.587 V peak
       differential. ``gain`` row ``lo_swing`` at every corner: 0.515 V (ss_hot_bcs) to 0.617 V (ss_cold).
   * - DR6
     - A slow loop read after 2 us still had 15 to 40% of the LO-induced step left.
     - serious
     - Fast loop (DR1). ``cm`` runs 1.5 us and compares the common-mode averages of its last two
       100 ns LO windows.
     - ``cm`` row ``cm_settle`` (at most 2 mV) at every corner: at most 16 uV.
   * - DR7
     - 32 model two-tones a sample exceed the 30 minute CI.
     - serious
     - Model IM2 from three codes, direct runs at the chosen code and its neighbours, and the
       full sweep as a make target.
     - Superseded by DR26: ``trim`` now runs all 32 codes in one ngspice run with a model instance a
       code, about a minute a sample. On the model before the refit it chose the same code as the
       three-point search on every one of the 10 samples at tt.
   * - DR8
     - With linear loads the model reports compression near -7 dBm where the transistors
       compress near -14 dBm.
     - minor
     - Swing budget with the PMOS and quad in saturation, and output swing limits in the model.
     - The model's pin loads are fitted with the LO running over 0.21 V either way a pin, the
       two-tone's swing. The transistor sweep (``signoff sim signoff/falmix.toml p1dbtransistors
       --corner tt,ss_hot``) compresses at -6.28 and -7.84 dBm, 1.56 and 2.17 dB below the model
       (listed).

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
     - On the first cut ``twotone`` gave +0.79 dBm at tt and -4.86 dBm at ss_hot, so the case
       held. With R_D (DR9) the project row ``iip3_ss_hot`` is met: +1.39 dBm at ss_hot. The model
       carries fitted pin loads and still reads 1.2 to 2.5 dB high (DR24, open).
   * - R2.2
     - A transconductance fit from stepped DC inputs never reaches the PDHC gates through their
       0.5 pF and 56 kohm coupling, so a fitted a3 ignores the PDHC pair.
     - serious
     - The fit must use RF tones near 2 GHz with the LO running, and must change a3 when the
       PDHC coupling is removed.
     - The model's transconductance is fitted from RF tones near 2 GHz with the LO running, once
       with the PDHC coupled and once held (``benches/fit/rftones.sp``).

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
     - R_D (rppd, 4.2 kohm, now 5.2 kohm for the crossing corner) across the IF pins and VQG
       41 mV lower.
     - ``gain``: 7.77 dB (ff_hot) to 10.01 dB (ss_cold) at the five corners. ``twotone``:
       +3.39 dBm at tt and +1.39 dBm at ss_hot. ``make twotone-CORNER`` on the earlier core
       with R_D of 4.2 kohm: +2.65 (ss_cold), +3.93 (ff_hot), +4.85 dBm (ff_cold).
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
     - ``noise`` with rfin in the bench: 12.86 to 18.60 dB, 15.95 dB at tt (estimate). The row stays open.
   * - DR12
     - ``cm`` compared adjacent windows.
     - minor
     - Windows 0.5 us apart.
     - ``cm``: at most 16 uV apart, IF common mode 0.702 to 0.706 V.
   * - DR13
     - Function at tt only, start-up not shown.
     - serious
     - Rows ``function`` and ``startup``.
     - ``gain``: the 50 MHz tone is 73.8 to 91.9 dB clean. ``startup``: 0.702 to 0.706 V
       1.5 us after VDD rises from 0 V.
   * - DR14
     - The stack under the IF pins does not fit in 0.65 V.
     - blocking
     - Lower gain, VQG 41 mV lower, gm at 1.5 mA in 54 um.
     - ``gain``: V_X 0.279 to 0.336 V mean and 0.327 to 0.399 V peak, least quad V_DS 0.273 V.
       ``twotone`` prints the least switch V_DS: 0.120 V at ss_hot and 0.127 V at tt. On the
       earlier core ``make twotone-ss_cold`` gave 0.100 V.
   * - DR15
     - A bleed source loads the X nodes.
     - serious
     - Moot, the bleed was dropped.
     - none needed
   * - DR16
     - An uncompensated sense divider costs 27 deg.
     - serious
     - Capacitors across the upper legs, kept.
     - ``stb``: 80.1 to 83.0 deg, 10.9 to 16.1 MHz. The planted fault without them gives 20.6
       to 27.2 deg and is caught by ``cmfb_pm`` (faults of the CI run).
   * - DR17
     - The bench table exceeds the CI time.
     - serious
     - ``function`` on ``gain``, two-tones at tt and ss_hot only, faults on short benches.
     - The extracted core runs 5 times faster after finger merging (design notes). CI took
       54 min 40 s on 8 cores, against the 30 minutes aimed at (listed).
   * - DR18
     - The model's loop needs DC gain and pole from ``stb``.
     - minor
     - The model's loop takes both from a loop-gain run.
     - ``model`` and ``trim`` fit T0 and the pole from a loop-gain run (``benches/fit/loop.sp``) at each corner and sample.
   * - DR19
     - The PMOS reaches triode at the IF peaks at ss_hot.
     - serious
     - PMOS 1260/0.3 um, R_S 20 ohm rppd.
     - ``twotone`` prints the PMOS margin: 49.5 mV at ss_hot and 203 mV at tt, 0.5 mV short of
       the 50 mV rule at ss_hot since R_D went to 5.2 kohm (listed).
   * - DR20
     - R_D alone cannot serve ff_hot and ss_hot.
     - serious
     - R_D from both corners, the fast-hot crossing kept as a row.
     - ``gain`` at ff_hot with 1.08 V: 7.20 dB. The gain spread from ss_hot to ff_hot is
       still 1.44 dB.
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
     - The missing term was the DC current that each code adds to the IFP PMOS, which moves the
       transistors' IM2 about half a share step the other way. The model now moves its pair offsets with
       the share, fitted to loaded transistor two-tones at codes 15 and 23. ``iip2check`` (tt, samples 1
       and 2): model nulls 3.20 and 16.19 against the transistors' 3.12 and 16.21 from
       ``make trim-transistors``; transistor IIP2 at the model's codes 4 and 16 is 71.37 and 85.31 dBm.
   * - DR24
     - Model IIP3 reads 1.4 to 2.8 dB above the transistor two-tones at four corners.
     - serious
     - Pin load over the two-tone's swing, VCTRL with the LO on, and a swing term in the
       conversion.
     - ``model``: +4.75 dBm at tt and +2.65 dBm at ss_hot against the transistors' +3.39 and
       +1.39 dBm (``twotone``), 1.36 and 1.26 dB high. The row ``iip3_model_error`` (1.5 dB) runs in
       ``twotone`` at tt and ss_hot. The other corners were not rerun against ``make twotone-CORNER``.
   * - DR25
     - No test catches a sign error in the leakage or in the share split.
     - serious
     - A known-answer chain test through the leakage, the offsets, the shares and the search.
     - ``tests/test_trimchain.py``: synthetic tanh pairs with offsets of both signs land on the known
       null, and a swapped leakage sign or share split lands on the wrong side and fails.
   * - DR26
     - The trim bench searches three codes where the specification sweeps them, and the planted
       trim fault is caught only by that shortcut.
     - serious
     - Sweep all 32 codes on the model, and plant a slip that the sweep catches.
     - ``trim`` sweeps all 32 codes in one model run. The planted trim resistors drawn 101 um long in
       place of 10.1 um (``tests/faults/trim_resistors_decimal.patch``) fail the row ``iip2_range``:
       51.27 dBm at sample 1 against 71.49 dBm clean (``signoff sim signoff/falmix.toml trim --corner
       tt --samples 2`` on a patched copy). The reversed bus is no longer caught and is listed.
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
       ``signoff/pending``). ``make rc-gain`` at ff_hot gives 6.85 dB against 7.74 dB
       on the C extraction (before the X path's extra cuts), and the cause is open.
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
     - ``stb``: phase margin 80.1 to 83.0 deg and unity-gain frequency 11.6 to 16.1 MHz over
       the five corners, 18.5% lower than the forced state at ff_cold. ``cm``: a 10 mV VCM step
       with the LO running overshoots by at most 0.4% and settles to 2% in at most 45 ns (five
       corners and ss_hot_bcs). ``kick``: at most 0.14 uV left after 150 ns.
   * - DR33
     - The crossing of slow transistors with fast passives at 85 C and 1.08 V is neither a row
       nor listed, with 6.63 dB of gain and 9.2 uA of PDHC current.
     - serious
     - Corner ``ss_hot_bcs`` in ``signoff/falmix.toml``, where every row without its own corner
       list runs, and ``startup`` and ``cm`` at the other crossings.
     - ``gain`` at ss_hot_bcs: 6.80 dB (7 dB target missed, listed) and a PDHC current of
       9.08 uA (window 10 to 50 uA, listed). ``make crossings`` on the extracted core: the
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
     - The datasheet gives the RF path's coupled-over-held IIP3 (+0.23 to +0.75 dB at -20 dBm,
       -1.31 to +0.74 dB at -26 dBm, ``make rfpath-pdhc``) and the model's share beside the published
       comparison. ``pdhc_share`` carries its three attempts as out of reach.
   * - DR36
     - The trim code is found on a model of a simulated sample, with no procedure for a die.
     - serious
     - A measured three-point procedure on the transistors.
     - ``make trim-transistors`` on 10 samples at tt: nine samples reach 67.04 to 90.78 dBm at the
       procedure's code; sample 6 needs a null near code -22 and stays at 46.72 dBm (listed).
   * - DR37
     - The results of this table were stale.
     - minor
     - Refilled from the sign-off records, each naming its bench and corner.
     - The results above name their bench and corner and come from the last sign-off run.
   * - DR38
     - P1dB comes from the model alone.
     - minor
     - Transistor compression at tt and ss_hot, recorded.
     - ``signoff sim signoff/falmix.toml p1dbtransistors --corner tt,ss_hot``: -6.28 and -7.84 dBm
       on the transistors against -4.73 and -5.67 dBm on the model.
   * - DR39
     - A three-point transistor trim inside CI takes it past two hours.
     - blocking
     - In CI only the model's code and its neighbours on the transistors; the procedure as a make
       target.
     - ``iip2check`` runs the transistors at the model's code and its neighbours (the fit's runs at
       codes 15 and 23 count); the procedure is ``make trim-transistors``. CI time is in
       ``signoff/pending`` (``ci_time``).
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
     - ``gain`` at ss_hot_bcs with 18 uA: 6.23 dB, over the specification's 6 dB and
       under the 7 dB target (listed). The ss_hot two-tone at 22 uA and 0.725 V (``make
       twotone-range``, R_D 4.2 kohm) left the PMOS 18.9 mV beyond V_DSsat at its peak, against
       the 50 mV rule (listed).
   * - DR42
     - A row of codes within one of each other passes the rejected model.
     - serious
     - Rows on the transistors' IIP2 at the model's code.
     - Rows ``iip2_transistor_trimmed`` (at least 60 dBm), ``trim_neighbour_margin`` (within 3 dB of the
       better neighbour) and the stretch row ``trim_null_distance`` (0.5 code). Sample 1 gave -4.13 dB
       of margin at code 4, within what the runs resolve near 75 dBm (listed).
   * - DR43
     - The shunt trim's step shrinks towards the top codes, so the LSB and range bounds cannot
       both hold as stated.
     - minor
     - State the LSB at code 15 and the range at the end codes.
     - ``trim`` prints the LSB at code 15 (0.180 to 0.222%) and the range at codes 0 and 31
       (-3.20 to -2.80% and +2.67 to +3.06%) on 10 samples at tt.
   * - DR56
     - A code found at 27 C, 1.2 V can give less IIP2 than code 15 at the temperature and
       supply ends.
     - minor
     - The datasheet gives trimmed IIP2 at 27 C, 1.2 V only.
     - Every trim run is at tt.

Crossings
---------

``make crossings`` (``benches/crossings.py``) adds each crossing of the ranges as a corner of a
copy of ``signoff/falmix.toml`` and runs ``gain``, ``op``, ``stb``, ``kick``, ``startup`` and
``cm`` once on the extracted core of the first drawn wiring, with R_D at 5.2 kohm (the rewired
core's capacitance-only extraction gives the same operating point at ss_hot and ff_cold, and
its gain differs by at most 0.04 dB at ff_hot). Slow transistors at 85 C and 1.08 V with
bcs passives are the corner ``ss_hot_bcs`` of the sign-off itself, and its figures are in the
tables above and in the datasheet.

.. list-table::
   :header-rows: 1

   * - case
     - gain
     - PDHC current
     - phase margin
     - sat. margin
     - IF common mode after start-up and in ``cm``
     - ``cm`` step overshoot and settling
   * - ss, -40 C, 1.32 V, wcs
     - 10.65 dB
     - 15.9 uA
     - 79.61 deg
     - 65.9 mV
     - 0.7022 V and 0.7022 V
     - 0.28%, 28.8 ns
   * - ff, 85 C, 1.08 V, bcs
     - 7.18 dB (row ``cg_fast_hot_low``)
     - 11.5 uA
     - 81.46 deg
     - 141.4 mV
     - 0.7057 V and 0.7057 V
     - 0.43%, 42 ns
   * - ff, -40 C, 1.32 V, wcs
     - 10.96 dB
     - 17.8 uA
     - 79.13 deg
     - 130.2 mV
     - 0.7024 V and 0.7024 V
     - 0.26%, 26.2 ns
