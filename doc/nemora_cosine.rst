.. written by `nemora datasheet cosine` from build/signoff/cosine; do not edit

nemora_cosine datasheet
=======================

1. Description
--------------

nemora_cosine is a subthreshold current-mode cell whose output current, against the differential input dV = in_p - in_n, has a centre lobe above a DC level and a shallower surround lobe below it on either side. in_p and in_n are driven symmetrically about their common mode vcm (in_p = vcm + dV/2, in_n = vcm - dV/2). A Delbrueck bump and a replica of it with both inputs at vc feed a current comparator, and the control vdc trims the balance of the two lobes. The cell runs on a bias reference sunk by ibias, and its output is a current into a node held near mid-supply.

2. Pins
-------

The cell's pins are listed in the following table.

=====  ======  ================================================
Pin    Kind    Function
=====  ======  ================================================
vdd    supply  3.3 V supply
vss    supply  ground and substrate
in_p   input   differential input V1
in_n   input   differential input V2
vc     input   centre voltage of the replica inputs
vdc    input   lobe balance control, trims Iref, neutral at vc
ibias  input   bias reference, 100 nA sunk into the diode NBIAS
iout   output  output current into a node held near vdd/2
=====  ======  ================================================

3. Specification
----------------

The figures of this datasheet come from the whole run of ``signoff run signoff/cosine.toml`` by signoff 1.6c, on the GDS build/gds/nemora_cosine.gds and the netlist cells/nemora_cosine.spice, whose SHA-256 begin with a5d54526826d and a12bd469e198. Its verdict is OPEN, because every check that failed is on the project's pending list. The corners of the specification are listed in the following table.

=========  =======  =====  ===========
Corner     Process  vdd    Temperature
=========  =======  =====  ===========
typical    tt       3.3 V  27 C
slow_cold  ss       3 V    -40 C
fast_hot   ff       3.6 V  85 C
=========  =======  =====  ===========

The binding rows of the specification are given in the following table, each with its limit, the worst value over the corners and mismatch samples, where that value was found, and its status. Each worst value was recomputed from the run's values at every corner and sample, and agrees within 0.1 %.

====================  =============  ==========  =================================  ======
Row                   Limit          Worst       Where                              Status
====================  =============  ==========  =================================  ======
supply_current        <= 2 uA        1.4562 uA   fast_hot                           met
fwhm                  120 to 400 mV  323.91 mV   fast_hot                           met
peak_offset           -45 to 45 mV   25.584 mV   slow_cold, 3sigma of 40 samples    met
centre_peak           >= 1 nA        21.323 nA   fast_hot                           met
surround              >= 5 %         20.822 %    slow_cold                          met
surround_mismatch     >= 5 %         9.0072 %    slow_cold sample 4                 met
fwhm_mismatch         120 to 400 mV  367.55 mV   fast_hot sample 4                  met
centre_peak_mismatch  >= 1 nA        11.783 nA   slow_cold sample 9                 met
settling              <= 50 us       40.899 us   fast_hot                           met
area                  <= 2500 um2    1137.2 um2  the bounding box of nemora_cosine  met
====================  =============  ==========  =================================  ======

The stretch rows of the specification are not binding. The run gives the following.

=============  ===========  ==========  =================================  =============
Row            Limit        Worst       Where                              Status
=============  ===========  ==========  =================================  =============
area_stretch   <= 1200 um2  1137.2 um2  the bounding box of nemora_cosine  met (stretch)
vdc_asymmetry  >= 2         2.3418      slow_cold                          met (stretch)
=============  ===========  ==========  =================================  =============

Each row is defined in the following table.

====================  ===========================================================================================================================================================================================
Row                   Definition
====================  ===========================================================================================================================================================================================
supply_current        largest current into the vdd pin over the input sweep
fwhm                  full width of the centre lobe at half its height above the DC level
peak_offset           differential input at the output peak, \|mean\| + 3 sigma under mismatch
centre_peak           height of the centre lobe above the DC level
surround              depth of the deeper surround lobe below the DC level, in percent of the peak above it
surround_mismatch     the surround row held by every mismatch sample at every corner
fwhm_mismatch         the fwhm row held by every mismatch sample at every corner
centre_peak_mismatch  the centre_peak row held by every mismatch sample at every corner
settling              settling to 1 % of the final change after 100 mV steps of dV that start every 50 mV from 0 to 550 mV, both directions, worst step of those that move iout by 5 % of the centre peak or more
area                  layout bounding box
area_stretch          layout bounding box
vdc_asymmetry         surround-to-peak ratio at vdc = vc + 0.3 V over the ratio at vdc = vc - 0.3 V
====================  ===========================================================================================================================================================================================

4. Output profile
-----------------

The output current is shown below against dV, swept from -1000 mV to 1000 mV at each corner without mismatch.

.. figure:: nemora_cosine/profile.png
   :alt: iout against dV at the three corners

   iout against dV at typical, slow_cold, fast_hot, from the whole run of ``signoff run signoff/cosine.toml`` (signoff 1.6c, verdict OPEN, GDS a5d54526826d, netlist a12bd469e198).

5. Mismatch
-----------

The centre peak and the surround depth of each of the 40 mismatch samples at each corner are plotted below against each other, with the specification's limits of the mismatch rows. The stars mark each corner without mismatch.

.. figure:: nemora_cosine/mismatch.png
   :alt: surround depth against centre peak of the mismatch samples

   Surround depth against centre peak of the mismatch samples at typical, slow_cold, fast_hot, from the whole run of ``signoff run signoff/cosine.toml`` (signoff 1.6c, verdict OPEN, GDS a5d54526826d, netlist a12bd469e198).

6. Step response
----------------

The output current is shown below while dV is stepped between 0 mV and 1000 mV and back, at each corner without mismatch. dV is drawn on the right axis.

.. figure:: nemora_cosine/step.png
   :alt: iout and dV against time at the three corners

   iout against time at typical, slow_cold, fast_hot, from the whole run of ``signoff run signoff/cosine.toml`` (signoff 1.6c, verdict OPEN, GDS a5d54526826d, netlist a12bd469e198).

7. Input range
--------------

Each row's figure is shown below against vcm from 0.9 V to 2.1 V, with symmetric drive, without mismatch and as the worst of the mismatch samples (abs(mean) + 3 sigma for peak_offset). The range where every row holds is given in Verification of the cosine cell, section Input range.

.. figure:: nemora_cosine/range.png
   :alt: each figure against vcm

   Figures against vcm, from the run of ``nemora verify cosine --vcm 0.9:2.1:0.1`` with CACE, 1148 runs with mismatch seeds 1 to 40, in 7342 s (Verification of the cosine cell, section Input range).
