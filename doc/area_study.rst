Least area of the cosine cell
=============================

1. Calibration of the mismatch model
------------------------------------

The sizing step of the cosine cell (nemora_cosine, section 6) holds the mismatch
rows on its model: each device's VT and beta are shifted by one sigma of the fitted
Pelgrom constants, the changes add in squares, and the 3 sigma bounds must lie
inside the rows. This section sets that model beside mismatch samples of the
schematic.

1.1 Samples
~~~~~~~~~~~

``nemora calibrate cosine --run -n 200 --seed 3001`` ran the budget bench
(benches/budget.sp, the profile ramp with ammeters in the diodes NDB and NDR) on the
schematic of the record that signoff's whole run of commit c877a97 signed off, at
the three corners of the specification. It used the seeds 3001 to 3200, which no
other run of the project uses: signoff draws seeds 1 to 40, the datasheet's
verification the same, the earlier budget comparisons 1 to 200 and the score of the
extracted netlist 1001 to 1200. The record is kept as
tests/cases/calibration/cosine.json and the samples, with the schematic's figures
without mismatch, as tests/cases/calibration/cosine_CORNER.csv. Each sample file
names the record and its sha256, and ``nemora calibrate cosine`` refuses samples of
a record that has changed. The 600 runs took 68 s on eight cores.

For each figure the command gives the model's nominal value, its sigma and its 3
sigma bound, the samples' mean and deviation with the 90 % confidence interval of
the deviation (from the chi-square distribution of 199 degrees of freedom), the
worst sample and the bound of the distribution fitted to the samples. r and the
surround are ratios of currents, whose samples lie log-normal: at slow_cold the
surround's skewness is 1.73, and that of its logarithm 0.36. Their bound is that
of a normal fit to the logarithms, and their sigma is compared in ln, where the
model's sigma over its nominal is the sigma of ln. The centre peak, width and peak
position are fitted as normal. The peak offset is abs(mean) + 3 sigma, as the row
reads it.

1.2 The model before the mend
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model as it sized the record of commit c877a97 is set beside the samples at
slow_cold in the following table. Its sigmas carried a global scale of 1.10.

============  ==========  =========  ==========  ==========  ====================  ==========
Figure        Model       Model sd   Model bnd   Samples     Sample sd (90 %)      Fit bnd
============  ==========  =========  ==========  ==========  ====================  ==========
r             0.537       0.0477     .           0.486       0.0356 (0.033-0.039)  .
centre_na     3.75 nA     0.898      1.06        4.15        0.776 (0.717-0.846)   1.82
fwhm_mv       225.2 mV    21.1       162.1       230.7       17.3 (16.0-18.8)      178.8
surround_pct  30.8 %      14.0       5.08        29.2        12.3 (11.4-13.4)      8.78
peak offset   .           9.76       29.3        .           9.57 (8.85-10.4)      29.0
============  ==========  =========  ==========  ==========  ====================  ==========

Three faults set the model's bounds on the limits at slow_cold, and none of them is
a sigma too small.

* The model read r 11 % high (0.537 against 0.482 on the schematic's budget bench
  without mismatch), which lowered the centre peak from 4.15 to 3.75 nA and raised
  the surround. The replica unit is 0.95 um wide, and the fits were made at 0.3 and
  3 um only. A pMOS of 0.95/1.44 um took a VT0 4.3 mV under its own fit at ss and
  -40 C, because the threshold does not follow 1/W between the two widths, so the
  model read the unit's current 11 to 14 % high.
* The global scale of 1.10 put every sigma above its interval. It was set because
  an earlier ngspice budget read r about 10 % under its samples, and the samples
  here do not show that.
* The surround's bound was the ratio x at which surround_na - x centre_na / 100
  lies 3 sigma from zero, with both parts linear in the mismatch. The surround
  depth itself falls less than linearly as r falls, so that bound lay at 5.08 %
  where the samples' log-normal fit gives 8.78 % and their least value was 9.60 %.

1.3 The mend
~~~~~~~~~~~~

The model was mended in three places, each for its own cause.

* The device fits take a third width, 1 um (Device fits and the fit check, section
  1). The model's r then reads 0.500 at slow_cold against 0.482, 3.4 to 3.7 % high
  at the three corners, inside the 5 % of the test that the listed miss
  ``nemora:miss:model_r_narrow_unit`` held open. The re-sized record of section 4
  has a replica unit of 0.65 um, between the fitted widths of 0.3 and 1 um, where
  the model reads r 5.0 to 5.4 % high, so the miss was listed with those figures.
  On the record of part 2 (section 8), whose unit is 0.8/1.84 um, it reads r within
  0.6 %, and the row was removed.
* The global scale is gone. The sigmas are the model's own.
* Each bound that a row holds is the model's figure at the point of the mismatch
  space, in sigmas of each device, where the linear budget puts the figure 3 sigma
  from its nominal (``cosine.worst_point``). A figure that is linear in the
  mismatch gives nominal -+ 3 sigma there, and the surround gives its own value at
  that point, which carries the bend of the ratio. The replica pair's second-order
  term still adds in squares (design review S2).

The mended model beside the same samples is given in the following table, from
``nemora calibrate cosine``. Each cell gives the model's figure, then the samples'
figure. The sigma of r and of the surround is that of ln.

==============  ===========================  ===========================  ===========================
Figure          typical                      slow_cold                    fast_hot
==============  ===========================  ===========================  ===========================
r, mean         0.510, 0.496                 0.500, 0.486                 0.514, 0.500
r, sd of ln     0.0671, 0.0593 (above)       0.0808, 0.0728 (above)       0.0586, 0.0510 (above)
centre, mean    4.05, 4.05 nA                4.16, 4.15 nA                4.00, 4.13 nA
centre, sd      0.666, 0.632 (inside)        0.813, 0.776 (inside)        0.575, 0.543 (inside)
centre, bound   2.13, 2.16 nA                1.83, 1.82 nA                2.35, 2.50 nA
fwhm, sd        15.8, 15.6 mV (inside)       17.4, 17.3 mV (inside)       14.9, 14.2 mV (inside)
fwhm, bound     192.0, 202.2 mV              166.8, 178.8 mV              215.8, 229.1 mV
surround, sd    0.313, 0.298 (inside)        0.390, 0.377 (inside)        0.265, 0.251 (inside)
surround, bnd   10.76, 11.87 %               7.91, 8.78 %                 12.73, 12.89 %
surround least  ., 13.09 %                   ., 9.60 %                    ., 14.02 %
offset sd       7.71, 8.50 mV (below)        8.70, 9.57 mV (below)        7.20, 7.91 mV (below)
offset          23.1, 25.7 mV                26.1, 29.0 mV                21.6, 23.9 mV
==============  ===========================  ===========================  ===========================

Every bound of the model lies at or inside the fitted bound on the side that the row
holds, the centre peak's within 0.6 %, and the surround's 10 % under it at
slow_cold. The sigma of r lies above its interval and that of the peak position
below it at all three corners. The three corners draw the same seeds, so they are
one draw, not three. A second draw of 400 samples at slow_cold, seeds 3201 to 3600
(``nemora calibrate cosine --run --corners slow_cold -n 400 --seed 3201 --samples
tests/cases/calibration/second``, committed beside the first), gave the following
figures, and every sigma of the model lies inside its interval there.

==============  ==========  ===========================
Figure          Model       400 samples (90 %)
==============  ==========  ===========================
r, sd of ln     0.0808      0.0837 (0.0791 to 0.0889)
centre, sd      0.813       0.820 (0.775 to 0.871)
fwhm, sd        17.4        17.7 (16.7 to 18.8)
surround, sd    0.390       0.395 (0.373 to 0.419)
offset sd       8.70        8.91 (8.42 to 9.47)
centre, bound   1.83 nA     1.78 nA fitted, 1.88 nA least
surround, bnd   7.91 %      7.96 % fitted, 7.90 % least
offset          26.1 mV     27.4 mV
==============  ==========  ===========================

The model's sigma of r and of the peak position was therefore not mended. The
ngspice budget of the same record (``nemora budget cosine --designs
tests/cases/calibration``), which shifts the kit's devices in the schematic rather
than the model's, gave 8.72 mV for the peak position at slow_cold and 7.80 mV at
typical, the model's figures within 0.2 and 1.2 %, so the model's sensitivities are not the
cause either. The model's offset lies 5 % under the fitted 27.4 mV at slow_cold,
inside the sizing's 15 % margin on that row.

2. Area levers
--------------

``nemora levers cosine --record tests/cases/calibration/cosine.json`` moves the
sizes of the calibrated record one lever at a time, prices each candidate on the
mended model (its gate, its drawn box and the model's bounds at 3 sigma over the
three corners) and runs 40 mismatch samples of its schematic at each corner with
the seeds 5001 to 5040, which no other run uses. The candidates' records are
written to build/levers. The run took about 22 minutes on two cores. The last row is the
re-sized record of section 4, from ``nemora levers cosine --only record`` on it. Its figures are given
in the following table, each bound of the model beside the worst sample. The law
column is the largest error of the centre peak or the surround against the
comparator law on the schematic without mismatch, over the three corners.

===========================  =====  ====  ===========  ============  =================  ===========  ======
Lever                        Gate   Box   Centre, nA   Surround, %   Width, mV          Offset, mV   Law
===========================  =====  ====  ===========  ============  =================  ===========  ======
record                       270.2  1023  1.83 / 1.81  7.91 / 12.44  167-308 / 163-303  26.1 / 24.5  8.3 %
comparator area 1/2          196.3  970   1.53 / 1.35  6.07 / 12.69  152-312 / 141-302  26.1 / 24.5  9.5 %
comparator area 1/4          159.5  986   0.94 / 0.66  3.65 / 8.91   119-318 / 99-302   26.1 / 24.5  11.6 %
comparator IC x2             270.1  1273  1.86 / 1.91  8.11 / 12.21  169-308 / 167-303  26.1 / 24.6  7.2 %
comparator IC x3             270.5  1418  1.89 / 1.98  8.27 / 12.11  170-307 / 170-304  26.2 / 24.6  6.8 %
comparator 1/2, IC x2        196.6  968   1.60 / 1.52  6.35 / 12.32  156-311 / 150-303  26.1 / 24.5  7.8 %
bias x2, pair W x2           289.2  .     4.00 / 3.97  8.37 / 12.98  195-325 / 182-315  26.2 / 23.0  7.9 %
re-sized record (section 4)  172.6  942   1.27 / 1.15  5.74 / 11.62  143-323 / 133-314  29.1 / 26.7  9.4 %
===========================  =====  ====  ===========  ============  =================  ===========  ======

The comparator's area (W and L scaled alike) is the lever that pays in gate. At half
its area the cell keeps every row on the model and in the samples, and its gate falls
by 74 um2, but the box only by 53 um2, because the box follows the widest rows, and
the comparator's rows are not the only ones at that width. At a quarter of its area
the model breaks the centre peak, the width and the surround at slow_cold, and the
samples confirm the first two (0.66 nA and 99 mV).

The same seed gives the least centre peak and the narrowest lobe of every
candidate. On the record it lies 2.9 sigma of the model under the nominal, where
the 200 samples of section 1 reached 2.5 sigma at most. On the cell sized to 3
sigma bounds (section 4.2, first attempt) the same seed lay past the bound and
failed the row, which is why the sizing holds its bounds at 3.21 sigma.

The inversion level was swept at the same gate area by halving and thirding the
comparator's W/L. On the record the comparator's diodes run at an inversion
coefficient of 0.16 at the peak at slow_cold, on the model. The surround is read
where Ibump = (sqrt(2) - 1) Iref, about 0.2 of the peak current at r = 0.5, so
there they run at about 0.03, and the two steps of the sweep move that to 0.07 and
0.10. Its matching improves a little, as gm/ID falls (the centre's
bound from 1.83 to 1.89 nA and the surround's from 7.91 to 8.27 % at IC x3), but
each device grows in length, which the rows carry in their width, and the box grows
by 24 and 39 %. At half the area the higher level recovers part of the matching
(1.60 against 1.53 nA) for the same box. The law column stays within the 10 % of the
search's check for every lever but the quarter area (11.6 %). On the record the
centre peak lies 5 to 6 % under the law and the surround up to 8 % over it. The
error falls as the inversion level rises (8.3, 7.2 and 6.8 %) and grows as the
comparator shortens (9.5 and 11.6 %), so it comes from the drain voltages of the
copy and the stacks rather than from the inversion level. The
model, which has no channel-length modulation, reads the law within 0.5 %.

The bias lever (each mirror output repeated, and the pair's W doubled, design
review R19) doubles the centre peak and holds the width (315 mV at most against
303 mV), but leaves the surround's bound where it was, because the surround is a
ratio of two currents of the same bias. Once the comparator shrinks, the surround
and the centre's floor bind together at slow_cold, so the lever does not pay. It
costs 19 um2 of gate and a mirror row that the layout does not draw, so its box is
not given.

The simpler cosine cell of 30 devices that the review measured (plan, section 1.4)
holds the offset and the surround with 80 um2 of gate and fails only the centre
lobe's floor and least width under mismatch (0.61 nA and 91 mV at slow_cold). That
is where the present topology also binds once its comparator shrinks. This study
proposes no new topology, so none was priced or measured.

3. Lower bound of the gate
--------------------------

``nemora levers cosine --lower-bound`` runs the sizing's search with the least gate
area as its objective instead of the drawn box, on the same model, constraints and
grid. Two starts were run, "wide unit, short comparator" and "long pair, widest
unit" (``--only``), on two cores for about 15 minutes, with the bounds at 3.21 sigma
as the sizing holds them (section 4). The least gate found is 190.5 um2, from the
second start. Its binding constraints are the surround and the centre peak at
slow_cold (margins of 2.0 and 2.5 %). Drawn with today's structures it takes
1174.2 um2, a share of 16.2 %, because its long comparator (5.06/2.96 um) and pair
(0.3/9.77 um) widen the rows. At a gate share of 40 % the same gate would take
476 um2, and at 50 % 381 um2. The search is local, so 190.5 um2 is the least gate
that these starts found, not a proven minimum. With the bounds at 3.5 sigma the
same two starts found 209.5 um2.

4. Re-sized cell
----------------

4.1 Spread of the bounds
~~~~~~~~~~~~~~~~~~~~~~~~

The calibrated model's 3 sigma bounds lie at or inside the samples' fitted bounds,
so a cell sized to them meets each row with a chance of 1 - 1.3e-3 in every sample.
Every sample of signoff's 40 and of the fresh draw of 120 at slow_cold must hold
every row, and at 3 sigma a row holds all 160 only with a chance of 81 %. The
sizing therefore holds the centre peak, width and surround bounds at 3.21 sigma,
where that chance is 90 % (``cosine.SAMPLE_SPREAD``). The peak offset is a statistic
of the draw, abs(mean) + 3 sigma, so it stays at 3 sigma with its 15 % margin.

4.2 Attempts
~~~~~~~~~~~~

Three attempts at the least box were made with today's layout structures. Each
search is ``nemora size cosine --s-bump 0.5 --s-bias 0.48 -j 6`` on six cores, about
20 minutes for its eleven starts.

1. The search on the mended model with 3 sigma bounds kept "wide unit, short
   comparator" at 921.8 um2 with 169.8 um2 of gate (a comparator of 2.99/4.55 um).
   signoff's whole run of that record passed DRC, LVS and every binding row (the
   least centre peak of its 40 samples was 2.01 nA at slow_cold). On its schematic
   the 40 samples of seeds 5001 to 5040 read a least centre peak of 0.99 nA and a
   narrowest lobe of 122 mV at slow_cold, the first under its row. This is the
   same seed as in section 2, and it led to the spread of 4.1.
2. The same search with the bounds at 3.21 sigma kept "landed on rows" at
   941.7 um2 with 172.6 um2 of gate. The same seeds read a least centre peak of
   1.15 nA, a least surround of 11.62 % and lobes from 133 to 314 mV.
3. Other arrangements of the thin rows were drawn as plans on the sizes of attempt
   2, without a search of their own. Three that put the pair's two halves in rows
   of their own, so that the pair's row no longer sets the width, gave 1000.7,
   1053.9 and 1147.5 um2, because the pMOS row of the loads and correlators
   (36.3 um) and the replica's row (35.8 um) then set the width and each added row
   adds a channel. Three that save a row by pairing the thin chains (the tails
   beside the mirror and the pair beside the replica pair, and two others) gave
   1159.0 to 1349.8 um2, because the row they save is 1.0 um of height while the
   width grows to 51 to 59 um. None was kept.

The record of attempt 2 is the re-sized cell. Its box of 39.82 by 23.65 um misses
800 um2. The width is set by the pair's row (four series halves of 0.3/8.18 um,
36.8 um) and by the pMOS row (24 gates of 1 um, 36.3 um), which the search balances
against each other, and the height by seven rows whose devices take 7.7 um and
whose channels, ring and well margins take the other 15.9 um. The gate share is
18.3 %. The comparator's gate fell from 147.6 to 75.3 um2, and the gate from 270.2
to 172.6 um2, but the box fell by 8 %, because the thin devices' rows and the
channels do not shrink with the gate. Turning the thin rows along the columns
(the second part of the study) is what the box needs next.

5. Verification of the re-sized cell
------------------------------------

signoff's whole run of the re-sized record (``signoff run signoff/cosine.toml``)
passed DRC, LVS, the rebuilt views and all 11 binding rows on the extracted
netlist, with only the three listed fault escapes open (nemora_cosine, section
6.4). ``nemora verify cosine --crossings`` ran both testbenches on the extracted
netlist at the eight crossings of the ranges that are not corners, and every row
held (Verification of the cosine cell, section Crossings).

A fresh draw of 120 samples at slow_cold on the extracted netlist, with the seeds
9001 to 9120, which no other run uses (``nemora mc cosine --corner slow_cold -n 120
--seed 9001``, 52 s on three cores), put no sample outside any row. Its worst
figures are set beside the model's bounds in the following table.

=====================  ===================  ===================  ============
Row                    Model bound          Worst of 120 (seed)  Limit
=====================  ===================  ===================  ============
centre_peak_mismatch   1.08 nA              2.249 nA (9060)      >= 1 nA
surround_mismatch      5.04 %               9.26 % (9112)        >= 5 %
fwhm_mismatch          132.7 to 293.0 mV    173.1 mV (9060)      120-400 mV
peak_offset, 3 sigma   29.1 mV              32.2 mV              +-45 mV
supply_current         0.358 uA (nominal)   0.389 uA (9093)      <= 2 uA
=====================  ===================  ===================  ============

The worst samples lie well inside the model's bounds, as 120 samples at 3.21 sigma
bounds should. The peak offset reads 11 % over the model, inside the sizing's 15 %
margin on that row.

6. Result
---------

The re-sized cell is signed off at 941.7 um2 with 172.6 um2 of gate, against
1023.0 um2 and 270.2 um2 before. The gate meets the 200 um2 that this part of the
study aimed at, and the box misses the 800 um2. The calibration showed that the
model's bounds held a margin of about a factor of two in the comparator's area
(its gate fell from 147.6 to 75.3 um2) once its three faults were mended, and
that a 40-sample draw needs bounds past 3 sigma to hold a 120-sample draw. The box
is set by the rows, not by the gate. Four rows of about 36 um (the pair, the tails
and replica pair, the pMOS loads and correlators, and the replica's stacks) set the
width, and the channels between seven rows take two thirds of the height. Turning
the thin rows along the columns, sharing dummies and ties, and the common-centroid
pair are the second part of the study.

7. The drawing packed (part 2)
------------------------------

The second part of the study changes the drawing rather than the sizes. The
generator gained three structures, each drawn, checked by signoff's DRC, LVS and
extraction on a record of the re-sized cell's sizes (``nemora layout cosine`` on a
copy of the record with the arrangement changed), and offered to the sizing's
search as arrangements of its own.

7.1 Turned columns
~~~~~~~~~~~~~~~~~~

A turned column is one single-finger PCell rotated a quarter turn, so that its gate
length runs up the column. Its source or drain contact lies at the bottom and the
other at the top, and its own poly strap, gate contact and Metal1 pad run along
its left side. Columns of the least width stand 1.14 um apart: the rotated gate's
end cap reaches 0.18 um past the Activ, and the next strap keeps the least poly
spacing from it. A wider column keeps the same
strap, gap, end cap and spacing around its finger; a copy of the record with the
tails 0.385 um, the pair 0.45 um and the replica pair 0.5 um wide also passed
signoff's DRC and LVS. A column of length L is L + 0.68 um tall.

Columns side by side form a block at the left of a run of consecutive nMOS rows,
on the first row's base. The rows beside the block start 0.4 um right of it, and
the channels between those rows span only the rows. Each column's lower stubs fall
into the channel under the run of rows, and its upper stubs rise into the channel
over it, which starts above the block's tallest column. A stub leaves a column's
gate pad at the top or the bottom, as the record asks, and a column may have its
drain at the bottom, so that the middles of the pair's stacks and the pair's tail
each meet in one channel. The block holds nMOS devices only and refuses a device of
several fingers.

Three arrangements use it:

* "thin columns": the four bias mirror devices, the input pair's four halves and the
  replica pair as ten columns (NRP1 NTAILR NRP2 NDC NBIAS NIN1B NIN1A NTAILB NIN2A
  NIN2B) beside the comparator's array in three rows, under the two pMOS rows;
* "thin columns, three pMOS rows": the same with three pMOS rows;
* "replica pair turned": only the replica pair as columns beside the comparator's
  two rows, with the tails beside the mirror in one row and the pair in its own.

A fourth new arrangement, "replica pair beside the comparator", keeps every device
in rows: the replica pair's chain follows the comparator's first row, and the tails
share a row with the mirror.

The comparator's array of two fingers a device takes a second form for the first
two. In three rows, the diodes and the A stack lie in the outer rows, one finger
each, in reversed order (NDB NCA1 NCA2 NDR over NDR NCA2 NCA1 NDB), and the B stack's
two fingers fill the middle row (NCB2 NCB1 NCB1 NCB2), each row in two chains. Every
device's fingers then lie point-symmetric about the array's centre. The channels
between the three rows are made equally high, so that the rows lie at one pitch.

7.2 Dummies and the tie row
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ten turned columns hold three groups (the replica pair, the bias mirror and the
input pair) and share one dummy column at each end of the block, of the neighbour's
length, with its gate and both ends joined in Metal1 and wired to vss. A row beside
the block cannot reach the ring with its left dummy, so that dummy takes a wire of
its own or is joined to its neighbour's outer column where that lies on vss. The
rows keep their own end dummies. A dummy between two chains of one row would add a
device where the chains now sit 0.22 um apart, so none was added.

The n-well's single ntap1 line, which sat over the top pMOS row, now lies between
the two pMOS rows, shared by the rows on either side. The first row's gates rise
into the channel under the line and the second row's sources and drains fall into
the channel over it, so no stub crosses the line. On the re-sized record this takes
the box from 941.7 to 929.0 um2 (the plan of ``nemora layout cosine --text``). The
line under both pMOS rows, at the well's lower edge, gave 946.5 um2 in the same
probe. In the signed-off record, whose three pMOS rows hold the tie under the
second, every P+ Activ of the well lies within 6.1 um of the tie in y, against the
kit's 20 um rule for latch-up (LU.a, which the maximal deck holds and signoff's deck
does not run).

7.3 The common-centroid pair, priced
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A common-centroid input pair is two parallel stacks a device placed A B B A (design
review R22). At the least width each stack takes half the device's W/L, so it is
four series segments of one half's size, and the pair's gate is four times as large.
The second stack of each device is mirrored, so that every segment rank has its
centroid at the middle. ``nemora levers cosine --quad`` draws the quad in each
arrangement (as turned columns where the pair is turned, else as four rows in the
pair row's place, at one pitch) and sets it beside the mirrored pair.

The prices at the signed-off record's sizes are given in the following table, from
``nemora levers cosine --quad --only 'thin columns, three pMOS rows;thin
columns;replica pair turned;thin rows apart'``. The shift is the peak's move under a
gradient of 0.1 mV/um along the pair, mirrored and then as the quad, and the offset
is the model's abs(mean) + 3 sigma of the peak position at slow_cold, mirrored and
then with the pair's share of its variance quartered.

==============================  ========  ========  ========  =======  ======  ======  ============  ============
Arrangement                     Box       Quad box  Price     Of box   Gate    Quad    Shift mV      Offset mV
==============================  ========  ========  ========  =======  ======  ======  ============  ============
thin columns, three pMOS rows   878.1     1310.1    432.0     49.2%    183.9   215.5   0.34 / 0.00   28.2 / 25.8
thin columns                    1075.8    1189.0    113.2     12.9%    183.9   215.5   0.34 / 0.00   28.2 / 25.8
replica pair turned             1132.6    1346.9    214.2     24.4%    183.9   215.5   1.83 / 0.00   28.2 / 25.8
thin rows apart                 1074.7    1288.9    214.2     24.4%    183.9   215.5   1.83 / 0.00   28.2 / 25.8
==============================  ========  ========  ========  =======  ======  ======  ============  ============

The quad removes the first-order gradient term, which is 1.83 mV at 0.1 mV/um in
the pair's row and 0.34 mV in the turned block, and the pair's four times larger
gate takes its 21.3 % of the peak position's variance at slow_cold to a quarter,
which lowers the offset's figure from 28.2 to 25.8 mV on the model against the
row's 45 mV. Its price is 12.9 to 49.2 % of the box, and 432.0 um2 (49.2 %) in the
signed-off arrangement, far over the study's bar of 5 %, so it is not built, and
``nemora:pair_centroid`` stays listed with that price.

7.4 The footprint estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizing's footprint takes the box's width from the rows as the plan places them,
now with the block beside its rows, and the height from the sum of the rows' heights
and the channels of one drawn plan. Where a block stands over the rows beside it and
the channels between them, the estimate adds the block's excess over that span.
``tests/test_turned.py`` holds the estimate of one plan within 15 % of the drawn box
when the tails' length, which sets the block's height, moves from 6 to 10 um, and
``tests/test_layout.py`` holds it for every size of the record moved by the
search's trust region.

8. Attempts and what sets the box
---------------------------------

8.1 Attempts
~~~~~~~~~~~~

Three attempts were made with the structures of section 7.

1. The arrangements were drawn on the sizes of the record of section 4, with the
   shared tie row, and set beside the arrangement of part 1 on the same sizes (the
   generator's plan of each arrangement on those sizes, the box that ``nemora
   layout cosine --text`` prints):

   ====================================  ========
   Arrangement                           Box um2
   ====================================  ========
   thin rows apart (part 1)              929.0
   replica pair beside the comparator    967.8
   thin columns                          1003.5
   thin columns, three pMOS rows         1029.7
   replica pair turned                   1041.3
   ====================================  ========

   None was smaller on those sizes. The turned block frees the three thin rows,
   but its upper stubs need tracks in the channel between the nMOS and the pMOS
   rows, which grew from 2 to 7 tracks (1.14 to 3.34 um), and the pMOS row of 24
   gates still set the width.
2. The search on every arrangement, ``nemora size cosine --s-bump 0.5 --s-bias
   0.48 -j 3`` (eleven starts on three cores, about 17 minutes), kept "landed on
   rows" at 927.0 um2 in the part 1 arrangement, with 181.0 um2 of gate (19.5 %).
   Several starts held a turned arrangement or "replica pair beside the
   comparator" for some of their passes (the run's log), and none ended under
   927.0 um2. The search is local, and each pass holds the arrangement of least
   box at its start, so a start that begins in the rows stays near them.
3. The same search on the turned arrangements only, ``nemora size cosine --s-bump
   0.5 --s-bias 0.48 -j 3 --arrangements 'thin columns;thin columns, three pMOS
   rows;replica pair turned'``, kept "long pair, widest unit" at 878.1 um2 in "thin
   columns, three pMOS rows", with 183.9 um2 of gate (20.9 %). Its pMOS devices
   fill three rows of 26 to 30 um, so the nMOS band of the block and the
   three-row array (31.4 um) sets the width, and the block's tallest column
   (9.46 um, the pair's halves of 8.78 um) stands within the array's rows. A first run of this attempt, while the generator turned only
   columns of the least width and so drew none of the search's wider candidates,
   kept "short unit" at 927.6 um2 in "thin columns".

The record of attempt 3 is the signed-off cell, 63.6 um2 (6.8 %) under the record
of part 1 and 48.9 um2 under attempt 2. Its model bounds at slow_cold are a centre
peak of 1.08 nA and a surround of 5.02 %, each inside its row at the sizing's
spread of 3.21 sigma (nemora_cosine, section 6.3).

8.2 What sets the box
~~~~~~~~~~~~~~~~~~~~~

The width of 32.36 um is set by the nMOS band: the block of ten turned columns and
two dummies (13.5 um at 1.14 um a column), the 0.4 um gap, and the comparator's
three-row array (16.6 um, four slots of 3.27 um with a chain gap and two dummies),
with the margins and the ring. The pMOS rows reach 26.2 to 29.6 um.

The height of 27.14 um is 14.6 um of rows, 0.6 um of tie row, and 11.3 um of eight
channels with 0.7 um of ring. The router needs a channel at each end of every row
and block, because gates leave upward, sources and drains that do not fit over
their row leave downward, and every turned column leaves at both ends. With every
channel at its least height (0.9 um over the ring, 0.7 um between rows and
1.15 um at the well's edge) and the same rows, the box at this width would still be
22.1 by 32.4 um, about 714 um2. The aim of 600 um2 is therefore out of reach with
this router and these rows, and a gate share of 40 % (about 460 um2 at today's
gate) would need both:

* a narrower nMOS band, such as the comparator at a shorter length or in more
  rows, or the block split over two groups of rows, each of which adds channels;
  and
* a router that carries the wiring over the devices in Metal2 and Metal3 instead
  of in channels between the rows, so that rows of one well abut and a turned
  column needs no channel of its own.

Neither is built. The pending row ``nemora:gate_share`` holds the target open.

9. Verification of the packed cell
----------------------------------

signoff's whole run of the record of attempt 3 (``signoff run signoff/cosine.toml``)
passed DRC, LVS, the rebuilt views and all 11 binding rows on the extracted
netlist, with only the listed fault escapes open (nemora_cosine, sections 6.4 and
6.5). ``nemora verify cosine --crossings`` ran both testbenches on the extracted
netlist at the eight crossings of the ranges that are not corners, and every row
held (Verification of the cosine cell, section Crossings).

A fresh draw of 120 samples at slow_cold on the extracted netlist, with the seeds
9201 to 9320, which no other run uses (``nemora mc cosine --corner slow_cold -n 120
--seed 9201 -j 4``), put no sample outside any row. Its worst figures are set
beside the model's bounds in the following table.

=====================  ===================  ===================  ============
Row                    Model bound          Worst of 120 (seed)  Limit
=====================  ===================  ===================  ============
centre_peak_mismatch   1.08 nA              1.775 nA (9224)      >= 1 nA
surround_mismatch      5.02 %               12.25 % (9271)       >= 5 %
fwhm_mismatch          140.5 to 313.7 mV    163.8 mV (9224)      120-400 mV
peak_offset, 3 sigma   28.2 mV              32.7 mV              +-45 mV
supply_current         0.358 uA (nominal)   0.395 uA (9230)      <= 2 uA
=====================  ===================  ===================  ============

The worst samples lie inside the model's bounds. The peak offset of the draw reads
16 % over the model, just past the 15 % margin that the sizing holds on that row
(11 % over on the record of part 1), and 12.3 mV inside the row.

10. The record after the settling repair
----------------------------------------

Sections 7 to 9 describe the record of 878.1 um2. The cell is now larger: the
settling row times 100 mV steps of dV out into the surround, where the bump's
currents are small, and the repair (nemora_cosine, sections 1 and 7.3) gives each
tail six units of NBIAS' width, puts a follower and its sink on the bump's diode,
and holds the model's slowest counted step 20 % inside the row. The search of
nemora_cosine, section 6.3, kept 1137.2 um2 (41.58 x 27.35 um) with 205.7 um2 of
gate, a share of 18.1 %, in the arrangement "thin columns, three pMOS rows". The
block of turned columns holds two more columns (the follower and its sink), and the
tails are 1.8 um wide. The fresh draw of section 9 was not run on this record.
