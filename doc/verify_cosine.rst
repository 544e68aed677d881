..  written by `nemora verify cosine`; each section is rewritten by the command named in it

Verification of the cosine cell
===============================

Each section below holds the figures of one run of ``nemora verify cosine``, with the command, the engine and the seeds that made it. The limits are the specification's.

.. section: schematic

Corners on the schematic
------------------------

Run by ``nemora verify cosine`` with CACE, 246 runs with mismatch seeds 1 to 40, in 1980 s.

The figures below were taken on the schematic (cells/nemora_cosine.spice) at every corner of the specification, without mismatch and for each mismatch sample.

Supply current (supply_current).

=========  ===========  =======  =======  =======  ===================  =======  =======
corner     no mismatch  limit    verdict  samples  worst sample (seed)  limit    verdict
=========  ===========  =======  =======  =======  ===================  =======  =======
typical    1.444 uA     <= 2 uA  pass     40       1.58 uA (26)         <= 2 uA  pass
slow_cold  1.39 uA      <= 2 uA  pass     40       1.531 uA (26)        <= 2 uA  pass
fast_hot   1.456 uA     <= 2 uA  pass     40       1.584 uA (26)        <= 2 uA  pass
=========  ===========  =======  =======  =======  ===================  =======  =======

Centre lobe width (FWHM) (fwhm).

=========  ===========  =============  =======  =======  ===================  =============  =======
corner     no mismatch  limit          verdict  samples  worst sample (seed)  limit          verdict
=========  ===========  =============  =======  =======  ===================  =============  =======
typical    297.4 mV     120 to 400 mV  pass     40       328 mV (39)          120 to 400 mV  pass
slow_cold  265.1 mV     120 to 400 mV  pass     40       295.1 mV (39)        120 to 400 mV  pass
fast_hot   324 mV       120 to 400 mV  pass     40       354.4 mV (39)        120 to 400 mV  pass
=========  ===========  =============  =======  =======  ===================  =============  =======

Input offset of the peak (peak_offset).

=========  ============  =====  =======  =======  ===================  ===================  ========  =======
corner     no mismatch   limit  verdict  samples  worst sample (seed)  abs(mean) + 3 sigma  limit     verdict
=========  ============  =====  =======  =======  ===================  ===================  ========  =======
typical    0.0005034 mV  --     --       40       -28.21 mV (39)       30.71 mV             <= 45 mV  pass
slow_cold  0.0004199 mV  --     --       40       -28.74 mV (39)       32.08 mV             <= 45 mV  pass
fast_hot   0.0006109 mV  --     --       40       -27.57 mV (39)       29.52 mV             <= 45 mV  pass
=========  ============  =====  =======  =======  ===================  ===================  ========  =======

Centre lobe height (centre_peak).

=========  ===========  =======  =======  =======  ===================  =======  =======
corner     no mismatch  limit    verdict  samples  worst sample (seed)  limit    verdict
=========  ===========  =======  =======  =======  ===================  =======  =======
typical    22.05 nA     >= 1 nA  pass     40       14.39 nA (24)        >= 1 nA  pass
slow_cold  22.95 nA     >= 1 nA  pass     40       14.19 nA (24)        >= 1 nA  pass
fast_hot   21.33 nA     >= 1 nA  pass     40       14.57 nA (24)        >= 1 nA  pass
=========  ===========  =======  =======  =======  ===================  =======  =======

Surround depth (surround).

=========  ===========  ======  =======  =======  ===================  ======  =======
corner     no mismatch  limit   verdict  samples  worst sample (seed)  limit   verdict
=========  ===========  ======  =======  =======  ===================  ======  =======
typical    25.44 %      >= 5 %  pass     40       14.16 % (2)          >= 5 %  pass
slow_cold  20.82 %      >= 5 %  pass     40       9.334 % (2)          >= 5 %  pass
fast_hot   28.01 %      >= 5 %  pass     40       17.27 % (32)         >= 5 %  pass
=========  ===========  ======  =======  =======  ===================  ======  =======

Settling after a 100 mV step (settling).

=========  ===========  ========  =======  =======  ===================  ========  =======
corner     no mismatch  limit     verdict  samples  worst sample (seed)  limit     verdict
=========  ===========  ========  =======  =======  ===================  ========  =======
typical    6.945 us     <= 50 us  pass     40       33.13 us (3)         <= 50 us  pass
slow_cold  11.95 us     <= 50 us  pass     40       47.99 us (14)        <= 50 us  pass
fast_hot   22.08 us     <= 50 us  pass     40       26.2 us (10)         <= 50 us  pass
=========  ===========  ========  =======  =======  ===================  ========  =======

Every figure holds its limits.

.. section: extracted

Corners on the extracted netlist
--------------------------------

Run by ``nemora verify cosine --source extracted`` with CACE, 246 runs with mismatch seeds 1 to 40, in 966 s.

The figures below were taken on the extracted netlist (build/extracted/nemora_cosine.spice) at every corner of the specification, without mismatch and for each mismatch sample.

Supply current (supply_current).

=========  ===========  =======  =======  =======  ===================  =======  =======
corner     no mismatch  limit    verdict  samples  worst sample (seed)  limit    verdict
=========  ===========  =======  =======  =======  ===================  =======  =======
typical    0.3625 uA    <= 2 uA  pass     40       0.4055 uA (39)       <= 2 uA  pass
slow_cold  0.3592 uA    <= 2 uA  pass     40       0.4075 uA (39)       <= 2 uA  pass
fast_hot   0.3658 uA    <= 2 uA  pass     40       0.4049 uA (39)       <= 2 uA  pass
=========  ===========  =======  =======  =======  ===================  =======  =======

Centre lobe width (FWHM) (fwhm).

=========  ===========  =============  =======  =======  ===================  =============  =======
corner     no mismatch  limit          verdict  samples  worst sample (seed)  limit          verdict
=========  ===========  =============  =======  =======  ===================  =============  =======
typical    257.1 mV     120 to 400 mV  pass     40       217.1 mV (34)        120 to 400 mV  pass
slow_cold  235.7 mV     120 to 400 mV  pass     40       186.8 mV (34)        120 to 400 mV  pass
fast_hot   280.2 mV     120 to 400 mV  pass     40       310.3 mV (6)         120 to 400 mV  pass
=========  ===========  =============  =======  =======  ===================  =============  =======

Input offset of the peak (peak_offset).

=========  ===========  =====  =======  =======  ===================  ===================  ========  =======
corner     no mismatch  limit  verdict  samples  worst sample (seed)  abs(mean) + 3 sigma  limit     verdict
=========  ===========  =====  =======  =======  ===================  ===================  ========  =======
typical    0.0015 mV    --     --       40       15.78 mV (39)        25.34 mV             <= 45 mV  pass
slow_cold  0.001271 mV  --     --       40       19.95 mV (39)        29.24 mV             <= 45 mV  pass
fast_hot   0.001391 mV  --     --       40       14.96 mV (30)        23.23 mV             <= 45 mV  pass
=========  ===========  =====  =======  =======  ===================  ===================  ========  =======

Centre lobe height (centre_peak).

=========  ===========  =======  =======  =======  ===================  =======  =======
corner     no mismatch  limit    verdict  samples  worst sample (seed)  limit    verdict
=========  ===========  =======  =======  =======  ===================  =======  =======
typical    3.866 nA     >= 1 nA  pass     40       2.604 nA (34)        >= 1 nA  pass
slow_cold  3.795 nA     >= 1 nA  pass     40       2.222 nA (34)        >= 1 nA  pass
fast_hot   3.983 nA     >= 1 nA  pass     40       2.919 nA (34)        >= 1 nA  pass
=========  ===========  =======  =======  =======  ===================  =======  =======

Surround depth (surround).

=========  ===========  ======  =======  =======  ===================  ======  =======
corner     no mismatch  limit   verdict  samples  worst sample (seed)  limit   verdict
=========  ===========  ======  =======  =======  ===================  ======  =======
typical    31.48 %      >= 5 %  pass     40       14.41 % (26)         >= 5 %  pass
slow_cold  31.58 %      >= 5 %  pass     40       11.3 % (26)          >= 5 %  pass
fast_hot   30.13 %      >= 5 %  pass     40       15.86 % (26)         >= 5 %  pass
=========  ===========  ======  =======  =======  ===================  ======  =======

Settling after a 100 mV step (settling).

=========  ===========  ========  =======  =======  ===================  ========  =======
corner     no mismatch  limit     verdict  samples  worst sample (seed)  limit     verdict
=========  ===========  ========  =======  =======  ===================  ========  =======
typical    5.116 us     <= 50 us  pass     40       7.622 us (16)        <= 50 us  pass
slow_cold  6.497 us     <= 50 us  pass     40       18.26 us (16)        <= 50 us  pass
fast_hot   4.496 us     <= 50 us  pass     40       6.037 us (16)        <= 50 us  pass
=========  ===========  ========  =======  =======  ===================  ========  =======

Every figure holds its limits.

.. section: crossings

Crossings
---------

Run by ``nemora verify cosine --crossings`` with CACE, 16 runs with no mismatch samples, in 231 s.

Each bench ran once, without mismatch, on build/extracted/nemora_cosine.spice at each crossing of the process, supply and temperature ranges that is not a corner of the specification, with the typical corner's levels. Slow and cold at 3.0 V is the corner slow_cold itself.

=============  =======  =====  =====  ===================  =========  ================  ================  ============  =============  ======
crossing       process  vdd    temp   supply_current (uA)  fwhm (mV)  peak_offset (mV)  centre_peak (nA)  surround (%)  settling (us)  missed
=============  =======  =====  =====  ===================  =========  ================  ================  ============  =============  ======
slow_cold_3v6  ss       3.6 V  -40 C  0.3616               235.9      0.001325          3.837             31.32         6.515          none
slow_hot_3v0   ss       3 V    85 C   0.3609               291.5      0.001609          3.833             31.69         3.833          none
slow_hot_3v6   ss       3.6 V  85 C   0.363                291.5      0.001693          3.86              31.57         3.826          none
fast_cold_3v0  ff       3 V    -40 C  0.3622               226.4      0.001304          3.915             30.86         9.204          none
fast_cold_3v6  ff       3.6 V  -40 C  0.3648               226.5      0.001302          3.958             30.6          9.261          none
fast_hot_3v0   ff       3 V    85 C   0.3634               279.9      0.001734          3.947             30.49         4.508          none
sf_27          sf       3.3 V  27 C   0.362                261.4      0.00151           3.905             30.82         4.827          none
fs_27          fs       3.3 V  27 C   0.363                253.2      0.001412          3.844             31.91         5.44           none
=============  =======  =====  =====  ===================  =========  ================  ================  ============  =============  ======

Every figure holds its limits.

.. section: range

Input range
-----------

Run by ``nemora verify cosine --vcm 0.9:2.1:0.1`` with CACE, 1148 runs with mismatch seeds 1 to 40, in 2921 s.

vcm, vc and vdc moved together at the typical corner on cells/nemora_cosine.spice, with the other levels of the corner, and the corner's own vcm of 1.65 V added to the sweep. Each cell gives the figure without mismatch, then the worst of the samples (abs(mean) + 3 sigma for the offset).

======  ===================  =============  ==================  ================  =============  =============  =================
vcm     supply_current (uA)  fwhm (mV)      peak_offset (mV)    centre_peak (nA)  surround (%)   settling (us)  missed
======  ===================  =============  ==================  ================  =============  =============  =================
0.9 V   0.3208 / 0.3391      182.8 / 87.29  -0.0003058 / 24.39  1.396 / 0.3261    75.42 / 35.34  11.5 / 14.29   fwhm, centre_peak
1 V     0.3384 / 0.3576      232.3 / 173.5  0.001204 / 23.56    2.719 / 1.468     42.54 / 23.06  5.356 / 9.729  none
1.1 V   0.3528 / 0.3746      250.7 / 203.9  0.001584 / 22.84    3.532 / 1.972     33.42 / 19.16  4.448 / 7.916  none
1.2 V   0.3567 / 0.3795      253.8 / 207    0.001563 / 22.7     3.717 / 2.076     32.04 / 18.54  4.269 / 7.585  none
1.3 V   0.3586 / 0.3816      255 / 208.1    0.001638 / 22.7     3.774 / 2.11      31.75 / 18.41  4.186 / 7.415  none
1.4 V   0.36 / 0.383         255.7 / 208.8  0.00156 / 22.72     3.809 / 2.132     31.62 / 18.36  4.127 / 7.288  none
1.5 V   0.3611 / 0.3842      256.3 / 209.4  0.001583 / 22.74    3.835 / 2.149     31.54 / 18.33  4.078 / 7.184  none
1.6 V   0.362 / 0.3852       256.9 / 209.9  0.001543 / 22.76    3.857 / 2.163     31.48 / 18.3   4.035 / 7.091  none
1.65 V  0.3625 / 0.3857      257.1 / 210.2  0.001566 / 22.77    3.866 / 2.169     31.46 / 18.3   4.014 / 7.047  none
1.7 V   0.3629 / 0.3861      257.3 / 210.4  0.001611 / 22.78    3.875 / 2.175     31.44 / 18.29  3.996 / 7.006  none
1.8 V   0.3636 / 0.3869      257.8 / 210.8  0.001569 / 22.8     3.891 / 2.185     31.41 / 18.28  3.96 / 6.926   none
1.9 V   0.3643 / 0.3877      258.2 / 211.2  0.001545 / 22.82    3.905 / 2.195     31.38 / 18.27  3.925 / 6.851  none
2 V     0.365 / 0.3883       258.6 / 211.6  0.001567 / 22.85    3.918 / 2.203     31.36 / 18.27  3.893 / 6.778  none
2.1 V   0.3656 / 0.389       259.1 / 212    0.001533 / 22.87    3.93 / 2.211      31.33 / 18.27  3.86 / 6.708   none
======  ===================  =============  ==================  ================  =============  =============  =================

Every row holds from vcm = 1 V to 2.1 V. Below, at 0.9 V, fwhm is the first row to fail. The sweep ends above before a row fails.

.. section: agreement

Agreement
---------

Run by ``nemora verify cosine --agreement``. CACE took 205 s and plain ngspice 189 s for the same 82 runs at the typical corner on the schematic, with mismatch seeds 1 to 40. The table gives the largest difference of each figure between the two, over every run, against a bar of 1 %.

==================  ==================  =========================================
figure              largest difference  run
==================  ==================  =========================================
supply_current      0 %                 profile_typical without mismatch
fwhm                0 %                 profile_typical without mismatch
peak_offset         0 %                 profile_typical without mismatch
centre_peak         0 %                 profile_typical without mismatch
surround            0 %                 profile_typical without mismatch
peak_offset_3sigma  0 %                 profile_typical_mismatch over the samples
settling            0 %                 step_typical without mismatch
==================  ==================  =========================================

The engines agree within 1 %.

On the extracted netlist at typical, CACE ran the sheet's benches and the figures are set beside those of signoff's last whole run (build/signoff/cosine/spec/values.csv), row by row, against a bar of 2 %. The mismatch rows give the worst sample of seeds 1 to 40, which both runs use.

====================  =========  =========  ==========  =======
row                   verify     signoff    difference  verdict
====================  =========  =========  ==========  =======
supply_current        0.3625 uA  0.3625 uA  0 %         within
fwhm                  257.1 mV   257.1 mV   0.00622 %   within
centre_peak           3.866 nA   3.865 nA   0.0103 %    within
surround              31.48 %    31.49 %    0.0435 %    within
settling              5.116 us   5.116 us   0.00254 %   within
peak_offset           25.34 mV   25.34 mV   4.06e-05 %  within
fwhm_mismatch         217.1 mV   217.1 mV   0.00921 %   within
centre_peak_mismatch  2.604 nA   2.604 nA   0.0165 %    within
surround_mismatch     14.41 %    14.42 %    0.0479 %    within
====================  =========  =========  ==========  =======
