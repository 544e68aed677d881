..  written by `nemora verify cosine`; each section is rewritten by the command named in it

Verification of the cosine cell
===============================

Each section below holds the figures of one run of ``nemora verify cosine``, with the command, the engine and the seeds that made it. The limits are the specification's.

.. section: schematic

Corners on the schematic
------------------------

Run by ``nemora verify cosine`` with CACE, 246 runs with mismatch seeds 1 to 40, in 572 s.

The figures below were taken on the schematic (cells/nemora_cosine.spice) at every corner of the specification, without mismatch and for each mismatch sample.

Supply current (supply_current).

=========  ===========  =======  =======  =======  ===================  =======  =======
corner     no mismatch  limit    verdict  samples  worst sample (seed)  limit    verdict
=========  ===========  =======  =======  =======  ===================  =======  =======
typical    0.3615 uA    <= 2 uA  pass     40       0.3825 uA (22)       <= 2 uA  pass
slow_cold  0.3589 uA    <= 2 uA  pass     40       0.3829 uA (22)       <= 2 uA  pass
fast_hot   0.3646 uA    <= 2 uA  pass     40       0.3835 uA (22)       <= 2 uA  pass
=========  ===========  =======  =======  =======  ===================  =======  =======

Centre lobe width (FWHM) (fwhm).

=========  ===========  =============  =======  =======  ===================  =============  =======
corner     no mismatch  limit          verdict  samples  worst sample (seed)  limit          verdict
=========  ===========  =============  =======  =======  ===================  =============  =======
typical    249.8 mV     120 to 400 mV  pass     40       215.8 mV (25)        120 to 400 mV  pass
slow_cold  231.9 mV     120 to 400 mV  pass     40       195.7 mV (25)        120 to 400 mV  pass
fast_hot   272.3 mV     120 to 400 mV  pass     40       297.6 mV (21)        120 to 400 mV  pass
=========  ===========  =============  =======  =======  ===================  =============  =======

Input offset of the peak (peak_offset).

=========  =============  =====  =======  =======  ===================  ===================  ========  =======
corner     no mismatch    limit  verdict  samples  worst sample (seed)  abs(mean) + 3 sigma  limit     verdict
=========  =============  =====  =======  =======  ===================  ===================  ========  =======
typical    -0.0009875 mV  --     --       40       16.65 mV (18)        21.78 mV             <= 45 mV  pass
slow_cold  -0.0009355 mV  --     --       40       17.84 mV (18)        24.2 mV              <= 45 mV  pass
fast_hot   -0.00129 mV    --     --       40       15.9 mV (18)         20.44 mV             <= 45 mV  pass
=========  =============  =====  =======  =======  ===================  ===================  ========  =======

Centre lobe height (centre_peak).

=========  ===========  =======  =======  =======  ===================  =======  =======
corner     no mismatch  limit    verdict  samples  worst sample (seed)  limit    verdict
=========  ===========  =======  =======  =======  ===================  =======  =======
typical    4.061 nA     >= 1 nA  pass     40       2.604 nA (25)        >= 1 nA  pass
slow_cold  4.164 nA     >= 1 nA  pass     40       2.46 nA (25)         >= 1 nA  pass
fast_hot   4.132 nA     >= 1 nA  pass     40       2.839 nA (25)        >= 1 nA  pass
=========  ===========  =======  =======  =======  ===================  =======  =======

Surround depth (surround).

=========  ===========  ======  =======  =======  ===================  ======  =======
corner     no mismatch  limit   verdict  samples  worst sample (seed)  limit   verdict
=========  ===========  ======  =======  =======  ===================  ======  =======
typical    28.82 %      >= 5 %  pass     40       18.21 % (21)         >= 5 %  pass
slow_cold  26.87 %      >= 5 %  pass     40       15.54 % (21)         >= 5 %  pass
fast_hot   27.24 %      >= 5 %  pass     40       18.13 % (21)         >= 5 %  pass
=========  ===========  ======  =======  =======  ===================  ======  =======

Settling after a 100 mV step (settling).

=========  ===========  ========  =======  =======  ===================  ========  =======
corner     no mismatch  limit     verdict  samples  worst sample (seed)  limit     verdict
=========  ===========  ========  =======  =======  ===================  ========  =======
typical    9.443 us     <= 50 us  pass     40       16.84 us (13)        <= 50 us  pass
slow_cold  13.54 us     <= 50 us  pass     40       22.88 us (25)        <= 50 us  pass
fast_hot   7.877 us     <= 50 us  pass     40       11.6 us (13)         <= 50 us  pass
=========  ===========  ========  =======  =======  ===================  ========  =======

Every figure holds its limits.

.. section: extracted

Corners on the extracted netlist
--------------------------------

Run by ``nemora verify cosine --source extracted`` with CACE, 246 runs with mismatch seeds 1 to 40, in 880 s.

The figures below were taken on the extracted netlist (build/extracted/nemora_cosine.spice) at every corner of the specification, without mismatch and for each mismatch sample.

Supply current (supply_current).

=========  ===========  =======  =======  =======  ===================  =======  =======
corner     no mismatch  limit    verdict  samples  worst sample (seed)  limit    verdict
=========  ===========  =======  =======  =======  ===================  =======  =======
typical    0.3615 uA    <= 2 uA  pass     40       0.4013 uA (24)       <= 2 uA  pass
slow_cold  0.3592 uA    <= 2 uA  pass     40       0.4029 uA (24)       <= 2 uA  pass
fast_hot   0.3646 uA    <= 2 uA  pass     40       0.4011 uA (24)       <= 2 uA  pass
=========  ===========  =======  =======  =======  ===================  =======  =======

Centre lobe width (FWHM) (fwhm).

=========  ===========  =============  =======  =======  ===================  =============  =======
corner     no mismatch  limit          verdict  samples  worst sample (seed)  limit          verdict
=========  ===========  =============  =======  =======  ===================  =============  =======
typical    249.8 mV     120 to 400 mV  pass     40       214 mV (37)          120 to 400 mV  pass
slow_cold  232.1 mV     120 to 400 mV  pass     40       191.3 mV (37)        120 to 400 mV  pass
fast_hot   270.5 mV     120 to 400 mV  pass     40       308.1 mV (7)         120 to 400 mV  pass
=========  ===========  =============  =======  =======  ===================  =============  =======

Input offset of the peak (peak_offset).

=========  =============  =====  =======  =======  ===================  ===================  ========  =======
corner     no mismatch    limit  verdict  samples  worst sample (seed)  abs(mean) + 3 sigma  limit     verdict
=========  =============  =====  =======  =======  ===================  ===================  ========  =======
typical    -0.000925 mV   --     --       40       18.89 mV (19)        24.62 mV             <= 45 mV  pass
slow_cold  -0.0008313 mV  --     --       40       20.95 mV (19)        27.56 mV             <= 45 mV  pass
fast_hot   -0.00131 mV    --     --       40       17.73 mV (19)        23 mV                <= 45 mV  pass
=========  =============  =====  =======  =======  ===================  ===================  ========  =======

Centre lobe height (centre_peak).

=========  ===========  =======  =======  =======  ===================  =======  =======
corner     no mismatch  limit    verdict  samples  worst sample (seed)  limit    verdict
=========  ===========  =======  =======  =======  ===================  =======  =======
typical    4.061 nA     >= 1 nA  pass     40       2.661 nA (37)        >= 1 nA  pass
slow_cold  4.169 nA     >= 1 nA  pass     40       2.458 nA (37)        >= 1 nA  pass
fast_hot   4.085 nA     >= 1 nA  pass     40       2.884 nA (37)        >= 1 nA  pass
=========  ===========  =======  =======  =======  ===================  =======  =======

Surround depth (surround).

=========  ===========  ======  =======  =======  ===================  ======  =======
corner     no mismatch  limit   verdict  samples  worst sample (seed)  limit   verdict
=========  ===========  ======  =======  =======  ===================  ======  =======
typical    28.85 %      >= 5 %  pass     40       18.46 % (36)         >= 5 %  pass
slow_cold  26.77 %      >= 5 %  pass     40       15.08 % (36)         >= 5 %  pass
fast_hot   28.52 %      >= 5 %  pass     40       19.74 % (17)         >= 5 %  pass
=========  ===========  ======  =======  =======  ===================  ======  =======

Settling after a 100 mV step (settling).

=========  ===========  ========  =======  =======  ===================  ========  =======
corner     no mismatch  limit     verdict  samples  worst sample (seed)  limit     verdict
=========  ===========  ========  =======  =======  ===================  ========  =======
typical    12.13 us     <= 50 us  pass     40       17.92 us (25)        <= 50 us  pass
slow_cold  17.63 us     <= 50 us  pass     40       36.17 us (25)        <= 50 us  pass
fast_hot   10.05 us     <= 50 us  pass     40       13.43 us (25)        <= 50 us  pass
=========  ===========  ========  =======  =======  ===================  ========  =======

Every figure holds its limits.

.. section: crossings

Crossings
---------

Run by ``nemora verify cosine --crossings`` with CACE, 16 runs with no mismatch samples, in 316 s.

Each bench ran once, without mismatch, on build/extracted/nemora_cosine.spice at each crossing of the process, supply and temperature ranges that is not a corner of the specification, with the typical corner's levels. Slow and cold at 3.0 V is the corner slow_cold itself.

=============  =======  =====  =====  ===================  =========  ================  ================  ============  =============  ======
crossing       process  vdd    temp   supply_current (uA)  fwhm (mV)  peak_offset (mV)  centre_peak (nA)  surround (%)  settling (us)  missed
=============  =======  =====  =====  ===================  =========  ================  ================  ============  =============  ======
slow_cold_3v6  ss       3.6 V  -40 C  0.3615               232.4      -0.000917         4.229             26.4          17.73          none
slow_hot_3v0   ss       3 V    85 C   0.3603               281.5      -0.001402         3.931             30.21         8.398          none
slow_hot_3v6   ss       3.6 V  85 C   0.3622               281.4      -0.001553         3.965             30.07         8.381          none
fast_cold_3v0  ff       3 V    -40 C  0.3616               222.6      -0.0006989        4.282             26.11         29.83          none
fast_cold_3v6  ff       3.6 V  -40 C  0.3642               222.9      -0.0006319        4.342             25.8          30.34          none
fast_hot_3v0   ff       3 V    85 C   0.3624               270.1      -0.001083         4.038             28.98         10.08          none
sf_27          sf       3.3 V  27 C   0.3612               253.6      -0.000818         4.09              28.41         11.36          none
fs_27          fs       3.3 V  27 C   0.3619               246.3      -0.001169         4.045             29.11         13.02          none
=============  =======  =====  =====  ===================  =========  ================  ================  ============  =============  ======

Every figure holds its limits.

.. section: range

Input range
-----------

Run by ``nemora verify cosine --vcm 0.9:2.1:0.1`` with CACE, 1148 runs with mismatch seeds 1 to 40, in 2643 s.

vcm, vc and vdc moved together at the typical corner on cells/nemora_cosine.spice, with the other levels of the corner, and the corner's own vcm of 1.65 V added to the sweep. Each cell gives the figure without mismatch, then the worst of the samples (abs(mean) + 3 sigma for the offset).

======  ===================  =============  ==================  ================  =============  =============  ===========
vcm     supply_current (uA)  fwhm (mV)      peak_offset (mV)    centre_peak (nA)  surround (%)   settling (us)  missed
======  ===================  =============  ==================  ================  =============  =============  ===========
0.9 V   0.3198 / 0.3363      189.1 / 141    -0.005344 / 22.76   1.713 / 0.9649    58.9 / 32.74   34.46 / 36.68  centre_peak
1 V     0.3394 / 0.3569      229.4 / 194.7  -0.00218 / 22.34    2.986 / 1.905     37.44 / 22.69  12.24 / 25.11  none
1.1 V   0.3533 / 0.3732      244.9 / 211.2  -0.001296 / 21.84   3.762 / 2.415     30.36 / 19.02  10.22 / 18.58  none
1.2 V   0.3569 / 0.3775      247.5 / 213.6  -0.001021 / 21.73   3.936 / 2.519     29.24 / 18.42  9.863 / 17.81  none
1.3 V   0.3584 / 0.3792      248.3 / 214.4  -0.001147 / 21.73   3.986 / 2.551     29.02 / 18.3   9.72 / 17.5    none
1.4 V   0.3595 / 0.3804      248.9 / 214.9  -0.001039 / 21.74   4.014 / 2.571     28.93 / 18.26  9.622 / 17.27  none
1.5 V   0.3604 / 0.3813      249.3 / 215.3  -0.001102 / 21.75   4.036 / 2.586     28.87 / 18.24  9.543 / 17.08  none
1.6 V   0.3612 / 0.3821      249.6 / 215.6  -0.001003 / 21.77   4.053 / 2.598     28.83 / 18.22  9.474 / 16.92  none
1.65 V  0.3615 / 0.3825      249.8 / 215.8  -0.0009875 / 21.78  4.061 / 2.604     28.82 / 18.21  9.443 / 16.84  none
1.7 V   0.3618 / 0.3828      249.9 / 215.9  -0.001081 / 21.79   4.068 / 2.609     28.8 / 18.21   9.411 / 16.77  none
1.8 V   0.3624 / 0.3835      250.3 / 216.3  -0.0008957 / 21.8   4.081 / 2.619     28.78 / 18.2   9.35 / 16.62   none
1.9 V   0.363 / 0.384        250.6 / 216.6  -0.001099 / 21.82   4.093 / 2.627     28.76 / 18.19  9.288 / 16.47  none
2 V     0.3635 / 0.3846      250.9 / 216.9  -0.001011 / 21.84   4.103 / 2.635     28.74 / 18.19  9.231 / 16.32  none
2.1 V   0.3639 / 0.385       251.2 / 217.2  -0.001155 / 21.86   4.113 / 2.642     28.72 / 18.19  9.171 / 16.17  none
======  ===================  =============  ==================  ================  =============  =============  ===========

Every row holds from vcm = 1 V to 2.1 V. Below, at 0.9 V, centre_peak is the first row to fail. The sweep ends above before a row fails.

.. section: agreement

Agreement
---------

Run by ``nemora verify cosine --agreement``. CACE took 211 s and plain ngspice 160 s for the same 82 runs at the typical corner on the schematic, with mismatch seeds 1 to 40. The table gives the largest difference of each figure between the two, over every run, against a bar of 1 %.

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
supply_current        0.3615 uA  0.3615 uA  1.54e-14 %  within
fwhm                  249.8 mV   249.8 mV   0.01 %      within
centre_peak           4.061 nA   4.06 nA    0.0175 %    within
surround              28.85 %    28.87 %    0.0783 %    within
settling              12.13 us   12.14 us   0.00659 %   within
peak_offset           24.62 mV   24.62 mV   7.61e-05 %  within
fwhm_mismatch         214 mV     214 mV     0.0154 %    within
centre_peak_mismatch  2.661 nA   2.66 nA    0.0274 %    within
surround_mismatch     18.46 %    18.48 %    0.0871 %    within
====================  =========  =========  ==========  =======
