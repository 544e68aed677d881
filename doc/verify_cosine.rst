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

Run by ``nemora verify cosine --source extracted`` with CACE, 246 runs with mismatch seeds 1 to 40, in 4056 s.

The figures below were taken on the extracted netlist (build/extracted/nemora_cosine.spice) at every corner of the specification, without mismatch and for each mismatch sample.

Supply current (supply_current).

=========  ===========  =======  =======  =======  ===================  =======  =======
corner     no mismatch  limit    verdict  samples  worst sample (seed)  limit    verdict
=========  ===========  =======  =======  =======  ===================  =======  =======
typical    1.444 uA     <= 2 uA  pass     40       1.538 uA (35)        <= 2 uA  pass
slow_cold  1.39 uA      <= 2 uA  pass     40       1.492 uA (35)        <= 2 uA  pass
fast_hot   1.456 uA     <= 2 uA  pass     40       1.542 uA (35)        <= 2 uA  pass
=========  ===========  =======  =======  =======  ===================  =======  =======

Centre lobe width (FWHM) (fwhm).

=========  ===========  =============  =======  =======  ===================  =============  =======
corner     no mismatch  limit          verdict  samples  worst sample (seed)  limit          verdict
=========  ===========  =============  =======  =======  ===================  =============  =======
typical    297.4 mV     120 to 400 mV  pass     40       341.4 mV (4)         120 to 400 mV  pass
slow_cold  265.1 mV     120 to 400 mV  pass     40       208.1 mV (9)         120 to 400 mV  pass
fast_hot   323.9 mV     120 to 400 mV  pass     40       367.6 mV (4)         120 to 400 mV  pass
=========  ===========  =============  =======  =======  ===================  =============  =======

Input offset of the peak (peak_offset).

=========  ============  =====  =======  =======  ===================  ===================  ========  =======
corner     no mismatch   limit  verdict  samples  worst sample (seed)  abs(mean) + 3 sigma  limit     verdict
=========  ============  =====  =======  =======  ===================  ===================  ========  =======
typical    0.0005191 mV  --     --       40       23.02 mV (33)        24.7 mV              <= 45 mV  pass
slow_cold  0.0004118 mV  --     --       40       23.95 mV (33)        25.58 mV             <= 45 mV  pass
fast_hot   0.0005442 mV  --     --       40       22.08 mV (33)        23.92 mV             <= 45 mV  pass
=========  ============  =====  =======  =======  ===================  ===================  ========  =======

Centre lobe height (centre_peak).

=========  ===========  =======  =======  =======  ===================  =======  =======
corner     no mismatch  limit    verdict  samples  worst sample (seed)  limit    verdict
=========  ===========  =======  =======  =======  ===================  =======  =======
typical    22.05 nA     >= 1 nA  pass     40       12.19 nA (9)         >= 1 nA  pass
slow_cold  22.95 nA     >= 1 nA  pass     40       11.78 nA (9)         >= 1 nA  pass
fast_hot   21.32 nA     >= 1 nA  pass     40       12.58 nA (9)         >= 1 nA  pass
=========  ===========  =======  =======  =======  ===================  =======  =======

Surround depth (surround).

=========  ===========  ======  =======  =======  ===================  ======  =======
corner     no mismatch  limit   verdict  samples  worst sample (seed)  limit   verdict
=========  ===========  ======  =======  =======  ===================  ======  =======
typical    25.44 %      >= 5 %  pass     40       12.98 % (4)          >= 5 %  pass
slow_cold  20.82 %      >= 5 %  pass     40       9.007 % (4)          >= 5 %  pass
fast_hot   28.07 %      >= 5 %  pass     40       15.81 % (4)          >= 5 %  pass
=========  ===========  ======  =======  =======  ===================  ======  =======

Settling after a 100 mV step (settling).

=========  ===========  ========  =======  =======  ===================  ========  =======
corner     no mismatch  limit     verdict  samples  worst sample (seed)  limit     verdict
=========  ===========  ========  =======  =======  ===================  ========  =======
typical    12.86 us     <= 50 us  pass     40       87.85 us (39)        <= 50 us  FAIL
slow_cold  23.31 us     <= 50 us  pass     40       81.39 us (8)         <= 50 us  FAIL
fast_hot   40.9 us      <= 50 us  pass     40       64.58 us (39)        <= 50 us  FAIL
=========  ===========  ========  =======  =======  ===================  ========  =======

Missed: settling at typical, settling at slow_cold, settling at fast_hot.

.. section: crossings

Crossings
---------

Run by ``nemora verify cosine --crossings`` with CACE, 16 runs with no mismatch samples, in 784 s.

Each bench ran once, without mismatch, on build/extracted/nemora_cosine.spice at each crossing of the process, supply and temperature ranges that is not a corner of the specification, with the typical corner's levels. Slow and cold at 3.0 V is the corner slow_cold itself.

=============  =======  =====  =====  ===================  =========  ================  ================  ============  =============  ======
crossing       process  vdd    temp   supply_current (uA)  fwhm (mV)  peak_offset (mV)  centre_peak (nA)  surround (%)  settling (us)  missed
=============  =======  =====  =====  ===================  =========  ================  ================  ============  =============  ======
slow_cold_3v6  ss       3.6 V  -40 C  1.396                265.1      0.000427          23.29             20.55         24.22          none
slow_hot_3v0   ss       3 V    85 C   1.418                321.3      0.0004673         17.85             35.05         24.96          none
slow_hot_3v6   ss       3.6 V  85 C   1.423                321.5      0.0005316         18.07             34.66         25.62          none
fast_cold_3v0  ff       3 V    -40 C  1.441                269.2      0.000479          27.72             16.22         33.72          none
fast_cold_3v6  ff       3.6 V  -40 C  1.447                269.1      0.0004741         28.1              16.02         35.1           none
fast_hot_3v0   ff       3 V    85 C   1.451                323.9      0.0005547         21.08             28.37         40.17          none
sf_27          sf       3.3 V  27 C   1.433                305.1      0.0005115         22.81             23.53         46.38          none
fs_27          fs       3.3 V  27 C   1.456                289.9      0.0004645         21.34             27.43         14.14          none
=============  =======  =====  =====  ===================  =========  ================  ================  ============  =============  ======

Every figure holds its limits.

.. section: range

Input range
-----------

Run by ``nemora verify cosine --vcm 0.9:2.1:0.1`` with CACE, 1148 runs with mismatch seeds 1 to 40, in 7342 s.

vcm, vc and vdc moved together at the typical corner on cells/nemora_cosine.spice, with the other levels of the corner, and the corner's own vcm of 1.65 V added to the sweep. in_p and in_n are driven symmetrically about vcm (in_p = vcm + dV/2, in_n = vcm - dV/2), as in every bench of the cell. Each cell gives the figure without mismatch, then the worst of the samples (abs(mean) + 3 sigma for the offset).

======  ===================  =============  =================  ================  =============  =============  ======
vcm     supply_current (uA)  fwhm (mV)      peak_offset (mV)   centre_peak (nA)  surround (%)   settling (us)  missed
======  ===================  =============  =================  ================  =============  =============  ======
0.9 V   1.059 / 1.135        289.1 / 310.9  0.0008865 / 30.62  16.99 / 12.63     19.23 / 10.15  9.846 / 33.7   none
1 V     1.254 / 1.329        305 / 332      0.00069 / 31.25    21.12 / 15.11     21.49 / 11.49  7.015 / 30.78  none
1.1 V   1.389 / 1.504        299.8 / 330.4  0.0005665 / 30.85  21.79 / 14.63     24.31 / 13.29  6.689 / 30.37  none
1.2 V   1.419 / 1.551        297.5 / 328    0.0005292 / 30.75  21.74 / 14.25     25.22 / 13.99  6.698 / 30.83  none
1.3 V   1.428 / 1.563        297.3 / 327.8  0.0005185 / 30.74  21.82 / 14.25     25.35 / 14.09  6.755 / 31.4   none
1.4 V   1.434 / 1.569        297.3 / 327.8  0.0005273 / 30.73  21.89 / 14.29     25.39 / 14.12  6.817 / 31.95  none
1.5 V   1.438 / 1.574        297.3 / 327.9  0.0005161 / 30.72  21.96 / 14.33     25.41 / 14.14  6.874 / 32.47  none
1.6 V   1.442 / 1.578        297.4 / 328    0.0005144 / 30.71  22.02 / 14.37     25.43 / 14.15  6.924 / 32.93  none
1.65 V  1.444 / 1.58         297.4 / 328    0.0005034 / 30.71  22.05 / 14.39     25.44 / 14.16  6.945 / 33.13  none
1.7 V   1.446 / 1.582        297.5 / 328.1  0.0005129 / 30.71  22.07 / 14.41     25.44 / 14.16  6.964 / 33.32  none
1.8 V   1.449 / 1.585        297.6 / 328.2  0.0005041 / 30.7   22.12 / 14.44     25.46 / 14.17  6.995 / 33.66  none
1.9 V   1.451 / 1.588        297.7 / 328.3  0.0005093 / 30.7   22.16 / 14.47     25.46 / 14.18  7.015 / 33.93  none
2 V     1.454 / 1.591        297.9 / 328.5  0.0005125 / 30.7   22.2 / 14.49      25.47 / 14.19  7.026 / 34.13  none
2.1 V   1.456 / 1.594        298 / 328.7    0.0005109 / 30.71  22.24 / 14.52     25.48 / 14.19  7.026 / 34.28  none
======  ===================  =============  =================  ================  =============  =============  ======

With symmetric drive, every row holds from vcm = 0.9 V to 2.1 V. The sweep ends below before a row fails. The sweep ends above before a row fails.

This run does not drive one input alone. nemora_cosine, section 8.4, gives the peak offset with in_n held at vcm and in_p moved alone.

.. section: agreement

Agreement
---------

Run by ``nemora verify cosine --agreement``. CACE took 569 s and plain ngspice 492 s for the same 82 runs at the typical corner on the schematic, with mismatch seeds 1 to 40. The table gives the largest difference of each figure between the two, over every run, against a bar of 1 %.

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

====================  ========  ========  ==========  =======
row                   verify    signoff   difference  verdict
====================  ========  ========  ==========  =======
supply_current        1.444 uA  1.444 uA  1.54e-14 %  within
fwhm                  297.4 mV  297.4 mV  0.000672 %  within
centre_peak           22.05 nA  22.05 nA  0.00136 %   within
surround              25.44 %   25.44 %   0.00668 %   within
settling              12.86 us  12.86 us  0.000778 %  within
peak_offset           24.7 mV   24.7 mV   0.000768 %  within
fwhm_mismatch         341.4 mV  341.4 mV  0.000586 %  within
centre_peak_mismatch  12.19 nA  12.19 nA  0.00246 %   within
surround_mismatch     12.98 %   12.98 %   0.00847 %   within
====================  ========  ========  ==========  =======
