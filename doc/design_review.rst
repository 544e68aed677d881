Design review table
===================

1. Scope
--------

This table carries the findings of the design review of the plan (R1 to R7) and
the cases of the second review of the plan (S1 onwards) into the project. Each row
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
       stacks of S/2 with the gate order swapped, placed ABBA in its row. The input
       pairs are cross-quads of two series halves each.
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
     - The prediction check also runs on fixed test correlators with S = 0.5 and 2.
     - Not built yet. The prediction-check issue covers it with the fault
       ``s_factor_dropped``, held open as ``nemora:fault:s_factor_dropped`` and
       ``nemora:prediction_check``.
   * - S1
     - A mismatch sample that raises r can shrink the centre lobe under 1 nA and
       120 mV while the locked rows, which hold ``fwhm`` and ``centre_peak`` only
       without mismatch, still pass.
     - serious
     - Two own sign-off rows, ``fwhm_mismatch`` and ``centre_peak_mismatch``, hold
       both figures to the specification's limits in each of the 40 samples at the
       typical corner. The output stage's nMOS devices were sized at 2/2 um and the
       pMOS correlators at 2/2 um so that r stays inside its window.
     - The sign-off rows ``fwhm_mismatch`` and ``centre_peak_mismatch``.
