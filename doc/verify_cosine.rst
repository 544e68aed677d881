..  written by `nemora verify cosine`; each section is rewritten by the command named in it

Verification of the cosine cell
===============================

Each section below holds the figures of one run of ``nemora verify cosine``, with the command, the engine and the seeds that made it. The limits are the specification's.

.. section: schematic

Corners on the schematic
------------------------

Run by ``nemora verify cosine`` with CACE, 246 runs with mismatch seeds 1 to 40, in 442 s.

The figures below were taken on the schematic (cells/nemora_cosine.spice) at every corner of the specification, without mismatch and for each mismatch sample.

Supply current (supply_current).

=========  ===========  =======  =======  =======  ===================  =======  =======
corner     no mismatch  limit    verdict  samples  worst sample (seed)  limit    verdict
=========  ===========  =======  =======  =======  ===================  =======  =======
typical    0.3618 uA    <= 2 uA  pass     40       0.3841 uA (22)       <= 2 uA  pass
slow_cold  0.3587 uA    <= 2 uA  pass     40       0.3842 uA (22)       <= 2 uA  pass
fast_hot   0.3649 uA    <= 2 uA  pass     40       0.3849 uA (22)       <= 2 uA  pass
=========  ===========  =======  =======  =======  ===================  =======  =======

Centre lobe width (FWHM) (fwhm).

=========  ===========  =============  =======  =======  ===================  =============  =======
corner     no mismatch  limit          verdict  samples  worst sample (seed)  limit          verdict
=========  ===========  =============  =======  =======  ===================  =============  =======
typical    257.1 mV     120 to 400 mV  pass     40       217.8 mV (25)        120 to 400 mV  pass
slow_cold  234.3 mV     120 to 400 mV  pass     40       190.1 mV (25)        120 to 400 mV  pass
fast_hot   282.5 mV     120 to 400 mV  pass     40       310.4 mV (21)        120 to 400 mV  pass
=========  ===========  =============  =======  =======  ===================  =============  =======

Input offset of the peak (peak_offset).

=========  ============  =====  =======  =======  ===================  ===================  ========  =======
corner     no mismatch   limit  verdict  samples  worst sample (seed)  abs(mean) + 3 sigma  limit     verdict
=========  ============  =====  =======  =======  ===================  ===================  ========  =======
typical    0.0008902 mV  --     --       40       17.42 mV (18)        23.48 mV             <= 45 mV  pass
slow_cold  0.0005499 mV  --     --       40       -19.04 mV (34)       26.65 mV             <= 45 mV  pass
fast_hot   0.001108 mV   --     --       40       16.54 mV (18)        21.76 mV             <= 45 mV  pass
=========  ============  =====  =======  =======  ===================  ===================  ========  =======

Centre lobe height (centre_peak).

=========  ===========  =======  =======  =======  ===================  =======  =======
corner     no mismatch  limit    verdict  samples  worst sample (seed)  limit    verdict
=========  ===========  =======  =======  =======  ===================  =======  =======
typical    4.25 nA      >= 1 nA  pass     40       2.567 nA (25)        >= 1 nA  pass
slow_cold  4.141 nA     >= 1 nA  pass     40       2.193 nA (25)        >= 1 nA  pass
fast_hot   4.432 nA     >= 1 nA  pass     40       2.932 nA (25)        >= 1 nA  pass
=========  ===========  =======  =======  =======  ===================  =======  =======

Surround depth (surround).

=========  ===========  ======  =======  =======  ===================  ======  =======
corner     no mismatch  limit   verdict  samples  worst sample (seed)  limit   verdict
=========  ===========  ======  =======  =======  ===================  ======  =======
typical    26.75 %      >= 5 %  pass     40       16.04 % (21)         >= 5 %  pass
slow_cold  27.2 %       >= 5 %  pass     40       14.5 % (21)          >= 5 %  pass
fast_hot   24.47 %      >= 5 %  pass     40       15.67 % (21)         >= 5 %  pass
=========  ===========  ======  =======  =======  ===================  ======  =======

Settling after a 100 mV step (settling).

=========  ===========  ========  =======  =======  ===================  ========  =======
corner     no mismatch  limit     verdict  samples  worst sample (seed)  limit     verdict
=========  ===========  ========  =======  =======  ===================  ========  =======
typical    4.901 us     <= 50 us  pass     40       8.842 us (13)        <= 50 us  pass
slow_cold  6.862 us     <= 50 us  pass     40       13.05 us (29)        <= 50 us  pass
fast_hot   4.131 us     <= 50 us  pass     40       6.206 us (13)        <= 50 us  pass
=========  ===========  ========  =======  =======  ===================  ========  =======

Every figure holds its limits.

.. section: extracted

Corners on the extracted netlist
--------------------------------

Run by ``nemora verify cosine --source extracted`` with CACE, 246 runs with mismatch seeds 1 to 40, in 679 s.

The figures below were taken on the extracted netlist (build/extracted/nemora_cosine.spice) at every corner of the specification, without mismatch and for each mismatch sample.

Supply current (supply_current).

=========  ===========  =======  =======  =======  ===================  =======  =======
corner     no mismatch  limit    verdict  samples  worst sample (seed)  limit    verdict
=========  ===========  =======  =======  =======  ===================  =======  =======
typical    0.3618 uA    <= 2 uA  pass     40       0.3906 uA (24)       <= 2 uA  pass
slow_cold  0.3587 uA    <= 2 uA  pass     40       0.3906 uA (24)       <= 2 uA  pass
fast_hot   0.3649 uA    <= 2 uA  pass     40       0.3914 uA (24)       <= 2 uA  pass
=========  ===========  =======  =======  =======  ===================  =======  =======

Centre lobe width (FWHM) (fwhm).

=========  ===========  =============  =======  =======  ===================  =============  =======
corner     no mismatch  limit          verdict  samples  worst sample (seed)  limit          verdict
=========  ===========  =============  =======  =======  ===================  =============  =======
typical    257.1 mV     120 to 400 mV  pass     40       194.1 mV (40)        120 to 400 mV  pass
slow_cold  234.3 mV     120 to 400 mV  pass     40       155.8 mV (40)        120 to 400 mV  pass
fast_hot   281.1 mV     120 to 400 mV  pass     40       308.7 mV (29)        120 to 400 mV  pass
=========  ===========  =============  =======  =======  ===================  =============  =======

Input offset of the peak (peak_offset).

=========  ============  =====  =======  =======  ===================  ===================  ========  =======
corner     no mismatch   limit  verdict  samples  worst sample (seed)  abs(mean) + 3 sigma  limit     verdict
=========  ============  =====  =======  =======  ===================  ===================  ========  =======
typical    0.001403 mV   --     --       40       23.94 mV (39)        26.44 mV             <= 45 mV  pass
slow_cold  0.0009738 mV  --     --       40       27.43 mV (39)        30.5 mV              <= 45 mV  pass
fast_hot   0.001669 mV   --     --       40       21.98 mV (39)        24.28 mV             <= 45 mV  pass
=========  ============  =====  =======  =======  ===================  ===================  ========  =======

Centre lobe height (centre_peak).

=========  ===========  =======  =======  =======  ===================  =======  =======
corner     no mismatch  limit    verdict  samples  worst sample (seed)  limit    verdict
=========  ===========  =======  =======  =======  ===================  =======  =======
typical    4.25 nA      >= 1 nA  pass     40       2.189 nA (40)        >= 1 nA  pass
slow_cold  4.141 nA     >= 1 nA  pass     40       1.619 nA (40)        >= 1 nA  pass
fast_hot   4.395 nA     >= 1 nA  pass     40       2.623 nA (40)        >= 1 nA  pass
=========  ===========  =======  =======  =======  ===================  =======  =======

Surround depth (surround).

=========  ===========  ======  =======  =======  ===================  ======  =======
corner     no mismatch  limit   verdict  samples  worst sample (seed)  limit   verdict
=========  ===========  ======  =======  =======  ===================  ======  =======
typical    26.77 %      >= 5 %  pass     40       12.34 % (8)          >= 5 %  pass
slow_cold  27.21 %      >= 5 %  pass     40       9.925 % (8)          >= 5 %  pass
fast_hot   25.38 %      >= 5 %  pass     40       13.37 % (8)          >= 5 %  pass
=========  ===========  ======  =======  =======  ===================  ======  =======

Settling after a 100 mV step (settling).

=========  ===========  ========  =======  =======  ===================  ========  =======
corner     no mismatch  limit     verdict  samples  worst sample (seed)  limit     verdict
=========  ===========  ========  =======  =======  ===================  ========  =======
typical    6.87 us      <= 50 us  pass     40       12.78 us (32)        <= 50 us  pass
slow_cold  9.763 us     <= 50 us  pass     40       25.68 us (20)        <= 50 us  pass
fast_hot   5.711 us     <= 50 us  pass     40       8.99 us (32)         <= 50 us  pass
=========  ===========  ========  =======  =======  ===================  ========  =======

Every figure holds its limits.

.. section: crossings

Crossings
---------

Run by ``nemora verify cosine --crossings`` with CACE, 16 runs with no mismatch samples, in 239 s.

Each bench ran once, without mismatch, on build/extracted/nemora_cosine.spice at each crossing of the process, supply and temperature ranges that is not a corner of the specification, with the typical corner's levels. Slow and cold at 3.0 V is the corner slow_cold itself.

=============  =======  =====  =====  ===================  =========  ================  ================  ============  =============  ======
crossing       process  vdd    temp   supply_current (uA)  fwhm (mV)  peak_offset (mV)  centre_peak (nA)  surround (%)  settling (us)  missed
=============  =======  =====  =====  ===================  =========  ================  ================  ============  =============  ======
slow_cold_3v6  ss       3.6 V  -40 C  0.361                234.5      0.001005          4.195             26.97         9.806          none
slow_hot_3v0   ss       3 V    85 C   0.3602               295.2      0.001818          4.324             25.72         4.785          none
slow_hot_3v6   ss       3.6 V  85 C   0.3622               295.2      0.001723          4.361             25.61         4.776          none
fast_cold_3v0  ff       3 V    -40 C  0.3617               221.9      0.0008638         4.12              28.21         15.9           none
fast_cold_3v6  ff       3.6 V  -40 C  0.3642               222.1      0.0009641         4.176             27.96         16.11          none
fast_hot_3v0   ff       3 V    85 C   0.3626               280.8      0.00161           4.349             25.71         5.728          none
sf_27          sf       3.3 V  27 C   0.3614               260.5      0.001389          4.258             26.58         6.467          none
fs_27          fs       3.3 V  27 C   0.3622               254.1      0.001458          4.261             26.74         7.322          none
=============  =======  =====  =====  ===================  =========  ================  ================  ============  =============  ======

Every figure holds its limits.

.. section: range

Input range
-----------

Run by ``nemora verify cosine --vcm 0.9:2.1:0.1`` with CACE, 1148 runs with mismatch seeds 1 to 40, in 2074 s.

vcm, vc and vdc moved together at the typical corner on cells/nemora_cosine.spice, with the other levels of the corner, and the corner's own vcm of 1.65 V added to the sweep. Each cell gives the figure without mismatch, then the worst of the samples (abs(mean) + 3 sigma for the offset).

======  ===================  =============  =================  ================  =============  =============  =================
vcm     supply_current (uA)  fwhm (mV)      peak_offset (mV)   centre_peak (nA)  surround (%)   settling (us)  missed
======  ===================  =============  =================  ================  =============  =============  =================
0.9 V   0.3237 / 0.3417      188.2 / 114    -0.001335 / 25.09  1.645 / 0.616     62.08 / 31.06  15.33 / 24.34  fwhm, centre_peak
1 V     0.3399 / 0.3586      235.4 / 188.7  0.0004056 / 24.2   3.095 / 1.827     35.28 / 20.1   6.408 / 12.6   none
1.1 V   0.353 / 0.3741       251.5 / 212.3  0.0008477 / 23.55  3.915 / 2.358     28.31 / 16.79  5.366 / 9.86   none
1.2 V   0.3566 / 0.3785      254.3 / 215    0.0008184 / 23.41  4.099 / 2.467     27.24 / 16.26  5.167 / 9.448  none
1.3 V   0.3583 / 0.3804      255.3 / 216    0.0008335 / 23.42  4.157 / 2.504     27 / 16.15     5.078 / 9.253  none
1.4 V   0.3595 / 0.3817      255.9 / 216.7  0.0008684 / 23.43  4.192 / 2.528     26.89 / 16.1   5.016 / 9.109  none
1.5 V   0.3605 / 0.3827      256.5 / 217.2  0.0008526 / 23.45  4.219 / 2.546     26.82 / 16.07  4.965 / 8.993  none
1.6 V   0.3614 / 0.3836      256.9 / 217.6  0.0008728 / 23.47  4.24 / 2.561      26.77 / 16.05  4.921 / 8.889  none
1.65 V  0.3618 / 0.3841      257.1 / 217.8  0.0008902 / 23.48  4.25 / 2.567      26.75 / 16.04  4.901 / 8.842  none
1.7 V   0.3621 / 0.3844      257.3 / 218    0.0008792 / 23.49  4.259 / 2.573     26.73 / 16.03  4.881 / 8.794  none
1.8 V   0.3628 / 0.3852      257.7 / 218.4  0.0008146 / 23.51  4.275 / 2.585     26.7 / 16.02   4.844 / 8.706  none
1.9 V   0.3634 / 0.3858      258.1 / 218.8  0.0008636 / 23.53  4.289 / 2.595     26.67 / 16.01  4.807 / 8.621  none
2 V     0.364 / 0.3864       258.5 / 219.2  0.0009076 / 23.55  4.302 / 2.604     26.65 / 16     4.771 / 8.533  none
2.1 V   0.3645 / 0.3869      258.8 / 219.5  0.0008956 / 23.57  4.314 / 2.613     26.63 / 16     4.736 / 8.448  none
======  ===================  =============  =================  ================  =============  =============  =================

Every row holds from vcm = 1 V to 2.1 V. Below, at 0.9 V, fwhm is the first row to fail. The sweep ends above before a row fails.

.. section: agreement

Agreement
---------

Run by ``nemora verify cosine --agreement``. CACE took 110 s and plain ngspice 103 s for the same 82 runs at the typical corner on the schematic, with mismatch seeds 1 to 40. The table gives the largest difference of each figure between the two, over every run, against a bar of 1 %.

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
supply_current        0.3618 uA  0.3618 uA  0 %         within
fwhm                  257.1 mV   257.1 mV   0.00583 %   within
centre_peak           4.25 nA    4.249 nA   0.0101 %    within
surround              26.77 %    26.78 %    0.0478 %    within
settling              6.87 us    6.87 us    0.00655 %   within
peak_offset           26.44 mV   26.44 mV   0.000109 %  within
fwhm_mismatch         194.1 mV   194 mV     0.0119 %    within
centre_peak_mismatch  2.189 nA   2.188 nA   0.021 %     within
surround_mismatch     12.34 %    12.35 %    0.0632 %    within
====================  =========  =========  ==========  =======
