Design review table
===================

1. Scope
--------

This table carries the findings of the design review of the plan (R1 to R12, R19,
R20 and R22) and the cases found in the project's own work (S1 onwards) into the
project. Each row
gives the failing case, its severity, the fix or the reason for none, and the test
or sign-off run that covers it. A row whose cover is not built yet says so and
names the pending row that holds it open.

2. Findings
-----------

The findings are listed in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single series correlator stack is not symmetric once its devices leave
       weak inversion, so the bump peak sits off zero with no mismatch at all.
     - fatal
     - Every correlator (bump, its copy, replica, trim and the comparator) is two
       stacks of S/2 with the gate order swapped. The bump's main correlator sits
       around its copy on one diffusion (ABBA), the replica's fixed stacks around its
       trim stacks, and the comparator is a common-centroid array. The input pair's
       halves are turned columns, mirrored about the tail's column, so the pair is
       not common-centroid (``nemora:pair_centroid``, row R22).
     - ``tests/test_benches.py`` (peak of the schematic's profile at tt within
       5 mV of zero) and the sign-off row ``peak_offset`` (40 samples at each corner).
   * - R2
     - The ``fwhm`` row measures the centre lobe, which is narrower than the bump,
       so a bump sized for 250 mV fails the row at slow_cold once r rises.
     - serious
     - The bump is made about 400 mV wide at tt with a long input pair (two series
       0.3/8 um halves), so that the centre lobe is about 270 mV at every corner
       and r stays below 0.45.
     - The sign-off row ``fwhm`` at typical, slow_cold and fast_hot.
   * - R3
     - With the replica's S equal to the bump's, a sub-nA centre lobe survives and
       the surround figure passes by reading several hundred percent.
     - serious
     - The profile prints true figures when the lobe shrinks or vanishes. The
       ``centre_peak`` and ``fwhm`` rows catch the fault. The ``surround`` entry is
       kept, and listed in the pending list when it escapes.
     - The fault entries ``replica_s_equal_surround``, ``replica_s_equal_fwhm`` and
       ``replica_s_equal_centre``.
   * - R4
     - A lower correlator device four times wider moves the supply current and the
       lobe width too little to fail their rows.
     - serious
     - The patch names the device, the lower device PBCA2 of one stack of the bump
       correlator that feeds iout. The ``supply_current`` and ``fwhm`` entries are
       kept, and listed when they escape. The design is not weakened to catch them.
       A second patch widens PBMA2 in the correlator that feeds the diode NDB.
     - The fault entries ``middle_wide_supply``, ``middle_wide_fwhm``,
       ``middle_wide_offset`` and ``middle_wide_main_offset``.
   * - R5
     - A ``.dc`` sweep of the profile leaves single wrong points at nA levels, which
       move the DC level, the surround and the supply current figures.
     - serious
     - The profile is a quasi-static ramp, 2 V in 40 ms after a 2 ms hold at -1 V
       that is not read. The DC level is the median of the outer 200 mV at each
       end. A run is void when the replica output ``nref`` moves by more than 1 %.
       The raised-limit ``.dc`` sweep was not taken, because on this cell it left a
       stray point at slow_cold in mismatch sample 2 (iout 307 nA instead of
       66 nA at dV = 0.64 V), where the ramp gives none.
     - ``tests/test_benches.py`` (the profile at 40 ms and 80 ms ramps on the
       schematic, every figure within 2 %).
   * - R6
     - A DC current added at the output cannot change the surround-to-peak ratio.
     - minor
     - vdc steers a trim correlator of S = 0.05 between the replica output and
       ground through a pMOS pair against vc, so vdc trims Iref and r. The DC level
       is a fixed mirror of ibias (NDC, PDC, PDO).
     - The stretch row ``vdc_asymmetry``, printed by every sign-off run.
   * - R7
     - Dropping the S factor from the correlator law can escape the prediction
       check when the sized cell has S near 1.
     - minor
     - ``nemora predict bump`` also runs two fixed test correlators, S = 0.5 and
       S = 2, built from one pair and one unit device, so that a law without S is off
       by a factor of 2 on each. The model applies the law with the cell's whole S to
       each of the two swapped stacks, which carry half each, so S = 2 is not blind
       to the fault either.
     - The fault entry ``s_factor_dropped`` (the patch drops S from ``bump.law``;
       signoff's faults check runs ``nemora predict bump`` on the patched copy and
       expects ``predict: FAIL``), and ``tests/test_bump.py``
       (``test_law_without_s_fails_on_both_test_correlators`` and
       ``test_planted_fault_is_caught``). The cosine and sine cells are not covered
       yet (``nemora:prediction_check``).
   * - R8
     - On the first cut's extracted netlist, 2 of 40 mismatch samples at slow_cold
       put the surround under 5 % (2.86 % with signoff's seeds), while the mismatch
       rows ran at the typical corner only. The surround is a small difference of the
       copy current and the comparator's sink, so the comparator's ratio error moves
       it strongly, and it is largest at -40 C, where n UT is smallest.
     - serious
     - The mismatch rows of the surround, the centre lobe width and the centre peak
       run at every corner in the locked specification. The matching budget
       (``nemora budget cosine``) ranked the diodes NDB and NDR and the comparator's
       stacks first, then the copy correlator and the tails. Every device that is
       compared with a diode keeps that diode's unit, so the six comparator devices
       became one 5.6/5.6 um unit, the eight bump correlator devices 2.4/2.4 um, and
       the bias mirror 0.3/8 um, each at its former W/L, until the budget's 3 sigma
       lay inside the rows at slow_cold and fast_hot. The area grew from 1500.7 to
       1763.4 um2.
     - The sign-off rows ``surround_mismatch``, ``fwhm_mismatch`` and
       ``centre_peak_mismatch`` (40 samples at each corner), ``tests/test_budget.py``
       (the budget's sigma of r and of the surround depth against 40 samples at
       slow_cold, the surround held open as ``nemora:miss:budget_spread_surround_na``),
       and ``make mc``.
   * - R9
     - The benches held vdc at vdd/2 while vc stays at 1.65 V, so vdc sat 150 mV under
       vc at slow_cold and 150 mV over it at fast_hot, and the trim pair switched fully.
       r spread from 0.38 to 0.54 over the corners, which kept the sizing search above
       the hand-sized area.
     - serious
     - The lock's corners hold vdc = 1.65 V, and every bench (profile, step, budget,
       the node bench and the CACE template) reads the corner's vdc, the asym bench
       vdc plus and minus its trim. The sizing model takes vdc from the corner.
     - ``tests/test_benches.py`` (every bench reads each level from the corner, and a
       deck that sets vdc to vdd/2, to a number, to another parameter or not at all
       is caught) and the whole run's rows at three corners.
   * - R10
     - The step from 200 to 300 mV can straddle the surround minimum, where its
       change of iout passes through zero and 1 % of it is a fraction of a pA, while
       the sizing model took ln(100) time constants whatever the change.
     - serious
     - iout must fall by 0.2 nA or more through every step of the step bench at
       every corner (a constraint of the search). The model times each of the six
       steps as tau ln(excursion / 1 % of the change), with tau of nbump at the
       step's new level and the excursion from the diode's log law and the sink's
       slope, and adds the overlap and junction capacitance of the node. On the
       sized schematic at slow_cold it gives 13.6 us for the slowest step against
       14.6 us on the step bench, and its nbump capacitance is 95.0 fF against
       109.1 fF on the node bench. A step that moves iout by less than 1 pA fails
       the model as it fails the bench's post.
     - ``tests/test_cosine.py`` (the steps in both directions, the diode law by
       hand, a change near zero refused and one just above 0.2 nA met, a step too
       small to time), ``tests/test_settling.py`` (the capacitance and time
       constant against the node bench, the slowest step against the step bench)
       and the sign-off row ``settling``. The model's change of the 200 to
       300 mV step read 43 % low on an earlier record and reads 41.5 % high on the
       record of the turned columns (``nemora:miss:model_step_change``).
   * - R12
     - The trim stacks, 0.3/2.53 um beside fixed stacks of 2.87/1.61 um, carried
       0.133, 0.181 and 0.109 of the fixed current at typical, slow_cold and
       fast_hot on the sized schematic against a drawn 0.066, so r at balance was
       0.540, 0.520 and 0.550. The steering pair at balance adds to the spread of r.
     - minor
     - The fixed stacks are two fingers and the trim stacks one finger of one
       unit, so the trim's share is a ratio of finger counts. The steering pair's
       size is a variable of the search, and the budget is taken at vdc = vc, where
       the pair splits the trim in halves. On the sized schematic the share is 0.491,
       0.489 and 0.491, and r at balance 0.479, 0.477 and 0.478.
     - ``tests/test_settling.py`` (the share of the trim at three corners on the
       budget bench), ``tests/test_cosine.py`` (the share on the model for two,
       three and four fixed fingers, and a record whose trim is of another unit is
       refused), and ``tests/test_budget.py`` (the steering pair's VT terms of r
       against a hand calculation at slow_cold).
   * - R11
     - Splitting the comparator stack NCA1 over NCA2 into two fingers gives two
       stacks with two middle nets, where the record held one stack on the net cxa.
       The kit's LVS merges parallel devices only, so the netlists differ. The kit's
       PCells contact every source and drain, and the middle_wide faults put a
       12.76 um device against a 3.19 um one in one stack, where two PCells cannot
       overlap on one column.
     - serious
     - The record carries every finger of a split stack as its own pair of devices
       on its own middle net (NCA1_0 and NCA2_0 on cxa_0), and the comparator's
       diodes as repeated instances. A stack of equal fingers is two PCells on one
       shared, contacted column. Two PCells of unequal width are placed 40 nm apart
       and joined by Activ and Metal1 across the gap, so the middle is one contacted
       diffusion and each gate keeps its own width.
     - Signoff's LVS on the cell in its whole run (nemora_cosine, section 6.4),
       signoff's DRC and LVS run once on both middle_wide fault copies outside the
       whole run (section 6.5), ``tests/test_layout.py`` (the drawn GDS of a stack of
       equal widths and of unequal widths in both orders gives the record's W and L
       on one contacted Activ, the common centroid of the array holds for 2, 4 and 6
       fingers, and an odd finger count is refused) and ``tests/test_cosine.py`` (the split
       record gives back its sizes, a middle net a finger).
   * - R19
     - The input pair runs at an inversion coefficient of about 13 to 28, and the
       bump's width follows it. A larger bias at fixed sizes widens the centre lobe
       by about 1.36 at fast_hot, so fwhm_mismatch fails at a supply current of
       0.72 uA.
     - serious
     - The bias lever is priced only with the pair's W raised by the same factor.
       With twice the mirror outputs and twice the pair's W the widest lobe of 40
       samples reads 315 mV against 303 mV (Least area of the cosine cell,
       section 2). The lever doubles the centre peak but leaves the surround's
       bound, which binds, where it was, so the re-sized cell does not take it.
     - ``nemora levers cosine`` (the bias lever measured at three corners with 40
       samples), and the fwhm and fwhm_mismatch rows of the whole run.
   * - R20
     - The inversion-level lever was argued at the peak, where the comparator runs
       at IC 0.07 to 0.16, while the surround is read at about a fifth of the peak
       current. The sizing also capped the comparator at IC 0.5, so the search
       could not reach higher levels.
     - serious
     - The cap is gone. The search holds instead the model's centre peak and
       surround within 10 % of the comparator law, Ipk (1 - r) / (1 + r) and
       (3 - 2 sqrt(2)) r Ipk, at every corner, and the levers measure the same
       law on the schematic's budget bench. The samples were drawn and the bounds
       set at the surround (Least area of the cosine cell, sections 1 and 2).
     - ``tests/test_cosine.py`` (a law error just past 10 % on either side breaks
       its margin) and ``tests/test_calibrate.py`` (the law by hand), the levers'
       table, and the surround_mismatch row of the whole run.
   * - R22
     - A diagonal quad of series halves is not common-centroid in effect: the
       drain-side half of each input pair device carries about 71 % of its stack's
       VT sensitivity, so a diagonal placement cancels only about 58 % of a
       gradient along the row, and it adds a row and a channel.
     - moderate
     - A common-centroid pair is two parallel stacks a device placed A B B A. At
       the least width each stack takes half the device's W/L, so each is four
       series segments of one half's size, and the pair's gate is four times as
       large. ``nemora levers cosine --quad`` prices it against the mirrored pair
       (Least area of the cosine cell, section 7.3). It costs 20 to 49 % of the
       box in the arrangements the generator draws, against the 5 % that the study
       set as the bar, so it is not built and ``nemora:pair_centroid`` stays listed
       with that price.
     - ``tests/test_turned.py`` (the quad keeps each device's W/L at four times its
       gate, its drawn centroids meet within one grid step, and the mirrored pair's
       centroids lie two pitches of a half apart, as by hand) and the pending row.
   * - S1
     - A mismatch sample that raises r can shrink the centre lobe under 1 nA and
       120 mV while the rows that hold ``fwhm`` and ``centre_peak`` without mismatch
       still pass.
     - serious
     - The first cut added two own sign-off rows, ``fwhm_mismatch`` and
       ``centre_peak_mismatch``, at the typical corner. The locked specification now
       holds both rows at every corner, so the own rows were dropped.
     - The locked sign-off rows ``fwhm_mismatch`` and ``centre_peak_mismatch``.
   * - S2
     - The replica's input pair sits at balance, where a VT step between NRP1 and
       NRP2 lowers Iref at second order only, so the linear matching budget gives it
       no term. A sized candidate with the pair at 0.3/1 um read a sigma of r of
       0.0457 in the budget against 0.0772 in 200 mismatch samples at slow_cold, and
       of the centre peak 0.864 against 1.197 nA.
     - serious
     - The sizing model evaluates the figures with the pair's VT step at plus and
       minus 3 sigma and adds the larger change to the budget's spread in squares,
       and the pair's length is a variable of the search (0.3/5.34 um in the sized
       record). The budget of the sized record lies within 6 % of 200 samples at
       slow_cold and fast_hot.
     - ``tests/test_cosine.py`` (the pair's step lowers r at either sign, less for a
       longer pair, and widens the bounds) and the sign-off mismatch rows.
   * - S3
     - A DC sweep of dV with the iteration limits itl1 and itl2 raised to 500 ran
       clean on the cell without mismatch, but under mismatch at slow_cold three of
       40 samples of the schematic (seeds 26, 32 and 36) read a single wrong point
       near the start of the sweep, where ngspice's dynamic and true gmin stepping
       both failed. The point was taken for the centre lobe, so the samples read a
       width of 2 mV, a peak at -0.77 to -0.97 V and a surround of 1.4 to 3.4 %, and
       the verification failed three rows that signoff's ramp holds.
     - serious
     - The CACE profile testbench drives dV as the same slow ramp as signoff's
       profile bench (2 V in 40 ms after 2 ms at -1 V) and reads only the ramp. On
       the same seeds the worst samples at slow_cold then read 171 mV, 1.73 nA and
       15.2 %, and every row holds.
     - ``nemora verify cosine`` on the schematic and the extracted netlist, and
       ``tests/test_verify.py`` (seeds 26 to 36 at slow_cold on the schematic hold
       their width and surround, and the testbench's width and centre peak lie
       within 2 % of signoff's bench at typical without mismatch).
   * - S4
     - At slow_cold the operating point of the profile and asym benches did not
       converge in DC at their reltol of 1e-5, and ngspice fell back to a short
       transient from zero, whose start left starved nodes off their DC values. The
       slow_cold surround read 26.70 % from that start against 26.99 % from a DC
       solution, and signoff noted both benches.
     - moderate
     - The ramp benches set rshunt = 1e14, so that the operating point converges by
       gmin stepping at every corner and sample. It moves DC currents by 7 pA at
       most (nemora_cosine, section 9.1).
     - ``tests/test_benches.py`` (both benches at slow_cold on the schematic take no
       fallback) and the notes of the whole run.
   * - S5
     - The profile at typical rises by about 20 pA near dV = -460 mV on its left
       flank only. DC points give a monotonic flank, so it is a lag of the ramp,
       not a device changing region: nbump, charged by picoamperes after the hold at
       -1 V, trails its DC value by 66 mV there.
     - minor
     - None; the ramp stays, because a DC sweep gave single wrong points (S3). The
       cause is given in nemora_cosine, section 9.3.
     - Not covered by a test. How far the lag moves the surround rows was not
       measured.
   * - S6
     - Steps of dV into the surround settled in up to 357 us; only steps to 300 mV
       were timed.
     - serious
     - Six-unit tails and a follower on the bump diode (nemora_cosine, section 1).
     - The whole run's step bench.
   * - S7
     - No document said how the inputs are driven. With in_n held at 1.0 V and
       in_p moved alone, the peak offset fails its row.
     - minor
     - The documents state symmetric drive (nemora_cosine, sections 1 and 8.4).
     - No test.
