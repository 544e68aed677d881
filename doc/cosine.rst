nemora_cosine
=============

1. Design
---------

nemora_cosine gives an output current with a centre lobe above a DC level and a
shallower surround below it, against the differential input dV = in_p - in_n. in_p
and in_n are driven symmetrically about vcm (in_p = vcm + dV/2, in_n = vcm - dV/2),
the common mode at which the benches also hold vc and vdc. Section 8.4 gives the
offset when in_n is held and in_p moved alone. A Delbrueck bump gives Ibump(dV). A
replica of the bump, whose inputs are both held at vc, gives the constant reference
Iref = r Ibump(0). An nMOS current correlator of ratio 2 on the diodes of Ibump and
Iref sinks 2 Ibump Iref / (Ibump + Iref) from the output, while a copy of the bump
correlator sources Ibump into it, so that

    Iout - Idc = Ibump (Ibump - Iref) / (Ibump + Iref)

which is the comparator law of the plan for matched subthreshold slopes. This
current-mode comparator needs no differential pair, so it has no headroom problem at
nA levels, and the law holds as long as the nMOS correlator stays in weak inversion.
The DC level Idc is a fixed mirror of ibias (NDC, PDC and PDO).

In the surround the bump carries little current, and two kinds of node are charged by
it alone: the load of the limb that turns off (bl1 or bl2), and the node of the bump's
diode, which holds the gates of the comparator. Each settles with C n UT / I at its
current, so that a 100 mV step of dV out into the surround settles far slower than
one near the centre (section 7.1). Two parts of the cell keep those nodes fast
enough. Each tail, NTAILB and NTAILR, is one device six units of NBIAS wide, so every
current of the bump, the replica and the comparator is six times ibias' share, and
the shape of the law is kept by sizing the pair, the loads and the comparator for
that current. The bump's diode NDB takes the main correlator's current on its drain
nbd, and the follower NBF, sunk by NBS from ibias, drives its gate nbump from nbd, so
that the gate load of NDB and of the comparator's NCA1 and NCB2 hangs on the
follower and the bump current charges only the drain's small capacitance. NDB stays a
diode in effect, with its drain one follower's gate-source voltage above its gate.

vdc steers a trim correlator of the replica through the pMOS pair PSTC/PSTD, which
compares vdc with vc. The part that passes PSTC adds to Iref. vdc is neutral at vc,
where half the trim counts in, and the benches hold it at the corner's vdc, which is
vc at every corner. r therefore does not follow the supply. A control referenced to
vdd/2 would sit 150 mV off vc at the extreme supplies and switch the trim fully.

The cell's pins are listed in the following table.

=======  ======  ===================================================================
Pin      Kind    Function
=======  ======  ===================================================================
vdd      supply  3.3 V supply
vss      supply  ground and substrate
in_p     input   differential input V1
in_n     input   differential input V2
vc       input   centre voltage of the replica's inputs
vdc      input   lobe balance, trims Iref, neutral at vc
ibias    input   100 nA sunk into the diode NBIAS
iout     output  output current into a node held near vdd/2
=======  ======  ===================================================================

The replica's output node ``nref`` and the bump's diode node ``nbump`` are labelled
in the top cell, so that the benches can probe them on the extracted netlist.

2. Hand calculation of the first cut
------------------------------------

The hand-sized record, which designs/cosine.json held until the sizing step of
section 6 replaced it, came from the hand calculation below. The pair length and the
replica's S were then set after short ngspice runs of the schematic at tt, slow_cold
and fast_hot. Sections 2 and 3 describe that record, with vdc at vdd/2 as its
benches then held it.

The tail of each pair is a 1:1 mirror of ibias, so Ib = 100 nA and each limb carries
50 nA at balance. The bump correlator has S = 0.5 (each of its two stacks is a quarter
of the 6/1.5 um diode's W/L), so its peak is S Ib / 4 = 12.5 nA. The ngspice run of
the bump core at tt gives 11.8 nA.

The replica's S at the nominal vdc is 0.225 (0.2 from its fixed stacks and half of
the trim's 0.05), so r = 0.45. The plan's law then gives a centre peak of
12.5 (1 - r) / (1 + r) = 4.7 nA and a surround of 17.2 r (1 + r) / (1 - r) = 20 %
of the peak. With the trim off (r = 0.40) the law gives 16 %, and with the trim on
(r = 0.50) it gives 26 %.

The bump width follows the inversion level of the input pair. A 0.3/5 um pair gives
about 230 mV at tt. The pair of the first cut is two series 0.3/8 um halves, which
widen the bump to about 400 mV at tt and put the deepest surround beyond 300 mV at
every corner. With the surround minimum between 200 and 300 mV, the step from 200 to
300 mV changed the output by only 0.1 nA at slow_cold and was then far slower to
settle to 1 % of that change than the 50 us limit.

The offset budget takes the pair's sigma of delta VT as 7 mV um / sqrt(0.3 x 16 um2)
times the square root of 2, which is 4.5 mV, plus the loads and correlators referred
to the input, which a wide bump enlarges.

The supply current is the two tails (200 nA), the bump and its copy (2 x 12 nA), the
replica (about 5 nA), the DC leg NDC (about 50 nA) and Idc (about 18 nA), so about
0.29 uA.

The sizes above are those of the first cut. Section 3 enlarges the comparator, the
bump correlators and the bias mirror at their W/L, which leaves this calculation as
it stands except for the DC leg. NDC (0.3/10 um) now mirrors a 0.3/8 um NBIAS, so it
carries about 80 nA, and the supply current rises to about 0.34 uA.

3. Matching of the comparison
-----------------------------

The surround is the small difference of the copy current and the comparator's sink,
so a ratio error in the comparison moves it far more than it moves the centre peak.
On the first cut's extracted netlist, 2 of 40 mismatch samples at slow_cold put the
surround under 5 % (2.86 % in the worst). The repair is sized by a matching budget of
the cell, ``nemora budget cosine``, which the sizing step of the cosine cell will
reuse.

The budget takes the Pelgrom sigma of each device from the fitted AVT and Abeta of
its type in tests/cases (nMOS 6.99 mV um and 0.62 % um, pMOS 4.54 mV um and
0.64 % um), divided by the square root of W L and of the number of parallel copies.
It then shifts one device at a time by plus and minus one sigma in a bench copy of
the schematic and runs the budget bench (benches/budget.sp, the profile ramp with
ammeters in the diodes NDB and NDR). A VT shift is a source in series with the gate,
and a beta shift is a current-controlled source across drain and source, inside the
diode's ammeter. Half the difference of the two runs is the device's term, and the
terms add in squares. A corner takes 169 runs, about 25 s on eight cores.

The budget's figures are defined as follows.

============  ====================================================================
Figure        Definition
============  ====================================================================
r             NDR current over the NDB current at the peak of the NDB current
centre_na     the profile's centre peak above the DC level (nA)
fwhm_mv       the profile's centre lobe width (mV)
surround_na   the mean depth of the two surround lobes below the DC level (nA)
surround_pct  surround_na in percent of centre_na
============  ====================================================================

r is read at the bump's peak rather than at dV = 0, because mismatch moves the peak
and would otherwise add a second-order term that a linear budget cannot hold. The
ratio surround_pct is not linear in the mismatch even where its two parts are, so its
3 sigma bound is the ratio x at which surround_na - x centre_na / 100 lies exactly
3 sigma from zero. The linear sigma of surround_pct itself is printed but not used.

3.1 Budget of the first cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The run ``nemora budget cosine --corners slow_cold,fast_hot`` on the first cut's
record gave a lower 3 sigma bound of the surround of -3.0 % at slow_cold and 4.0 %
at fast_hot, and 0.85 nA for the centre peak at fast_hot, all outside their rows.
Its contributors to the surround at slow_cold are listed in the following table,
each term in percentage points of the surround.

========  ==========  ===========  ========  =====
Device    Area (um2)  VT sigma     VT term   Share
========  ==========  ===========  ========  =====
NDB       4           3.5 mV       4.68      33.8 %
NDR       4           3.5 mV       3.39      17.8 %
NCA1      4           3.5 mV       -2.41     9.0 %
NCB2      4           3.5 mV       -2.32     8.3 %
NTAILR    1.5         5.71 mV      -1.77     4.9 %
NCB1      4           3.5 mV       -1.76     4.8 %
NTAILB    1.5         5.71 mV      1.72      4.6 %
NCA2      4           3.5 mV       -1.59     3.9 %
PBC*      4 each      2.27 mV      1.1       7.6 % together
========  ==========  ===========  ========  =====

The two diodes weigh twice as much as the stack devices, because each of them drives
a gate of both stacks. The beta terms are under 0.15 points each, so in weak inversion
only the gate area buys matching.

3.2 The repair
~~~~~~~~~~~~~~

Every device that is compared with a diode must keep that diode's unit, because the
threshold and the specific current of the hv devices move with L, so a device of the
same W/L but another L would add a systematic ratio error. The six comparator devices
therefore share one unit, and the eight devices of the bump's main and copy
correlators another. The devices were enlarged at their former W/L, so that their
inversion level and the nominal figures stay close to those of the first cut. The bias
mirror (NBIAS, NTAILB and NTAILR) was lengthened instead, which raises its inversion
level and so lowers gm/ID as well as sigma VT.

A first step (comparator units of 6/6 and 4/4 um, mirror of 0.3/10 um, NDC of
0.3/5 um) was budgeted in full. A short study script, which is not part of the package, then scaled each term of
that budget by the square root of its area ratio over a grid of the three unit sizes,
drew each candidate with the layout planner, and kept the one of least bounding box
whose 3 sigma bounds lay inside the rows at slow_cold and fast_hot. The mirror was
then set to 0.3/8 um and NDC back to 0.3/10 um, which keeps the DC leg near 80 nA and
the bias row narrower than the comparator row, and the chosen record was budgeted
again in full (section 3.3).

Full budgets of three smaller candidates (``nemora budget cosine --corners
slow_cold,fast_hot`` on each record) bound the choice. With the correlator unit at
2.2/2.2 um the lower L lowers r and the nominal surround, and the slow_cold bound fell
to 4.75 % (comparator units 5.4 and 4.8 um, 1696 um2) and 4.85 % (both 5.4 um,
1709 um2). A comparator unit of 5.2 um with the 2.4 um correlators held 5.19 % for
1740 um2. The 5.6 um unit was kept for its bound of 5.50 %, since the budget runs
about 10 % low on r (section 3.4). It costs only 1.3 % of the box, because the bump
row is nearly as wide as the comparator row and would set the width of the smaller
cell.

The sizes before and after are given in the following table.

============================================  ============  ===========
Devices                                       First cut     Repaired
============================================  ============  ===========
NDB, NDR, NCA1, NCA2, NCB1, NCB2              2/2 um        5.6/5.6 um
PBMA1, PBMA2, PBMB1, PBMB2, PBCA1 to PBCB2    2/2 um        2.4/2.4 um
NBIAS, NTAILB, NTAILR                         0.3/5 um      0.3/8 um
cell bounding box                             1500.7 um2    1763.4 um2
============================================  ============  ===========

3.3 Budget of the repaired cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The run ``nemora budget cosine --corners slow_cold,fast_hot,typical`` on the
repaired record gave the figures of the following table, each as the nominal value
and its bounds at minus and plus 3 sigma.

============  ==========  ===================  ===================  ===================
Figure        Row         slow_cold            fast_hot             typical
============  ==========  ===================  ===================  ===================
r                         0.378 (0.286-0.469)  0.541 (0.445-0.638)  0.480 (0.379-0.580)
centre_na     >= 1        4.65 (2.67-6.63)     3.27 (1.77-4.78)     3.74 (2.02-5.46)
fwhm_mv       120-400     257 (218-296)        261 (214-308)        255 (211-300)
surround_pct  >= 5        15.5 (5.50-36.4)     32.7 (15.5-75.0)     25.7 (11.1-60.8)
============  ==========  ===================  ===================  ===================

Its contributors to the surround at slow_cold are now spread more evenly, as the
following table shows (terms in percentage points of the surround).

========  ==========  ===========  ========  =====
Device    Area (um2)  VT sigma     VT term   Share
========  ==========  ===========  ========  =====
NDB       31.4        1.25 mV      1.89      18.8 %
NDR       31.4        1.25 mV      1.33      9.4 %
NTAILB    2.4         4.52 mV      1.13      6.8 %
NTAILR    2.4         4.52 mV      -1.13     6.8 %
PBCA2     5.76        1.89 mV      1.06      6.0 %
PBCB2     5.76        1.89 mV      1.06      5.9 %
PBCA1     5.76        1.89 mV      1.03      5.6 %
PBCB1     5.76        1.89 mV      1.03      5.6 %
NCB2      31.4        1.25 mV      -0.946    4.7 %
NCA1      31.4        1.25 mV      -0.943    4.7 %
========  ==========  ===========  ========  =====

3.4 Budget against Monte Carlo
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The budget's sigma was compared with the sample standard deviation of mismatch runs
of the same bench on the repaired schematic at slow_cold, by
``nemora budget cosine --corners slow_cold --mc 40 --seed 1`` and the same with
``--mc 200``. The error is the budget's sigma over the sample deviation, less one.

============  ======  ==========================  ===========================
Figure        Budget  40 samples (seeds 1-40)     200 samples (seeds 1-200)
============  ======  ==========================  ===========================
r             0.0305  0.0382 (-20.3 %)            0.0342 (-10.9 %)
centre_na     0.660   0.627 (+5.2 %)              0.696 (-5.2 %)
fwhm_mv       13.0    12.4 (+5.2 %)               14.0 (-7.1 %)
surround_na   0.135   0.103 (+31.5 %)             0.136 (-0.5 %)
============  ======  ==========================  ===========================

The test holds r and the surround depth to 25 % of the 40-sample deviation. The
surround depth misses it with seeds 1 to 40, whose deviation lies 24 % under that of
200 samples, and the miss is listed as ``nemora:miss:budget_spread_surround_na``. On
the first cut's record, ``nemora budget cosine --corners slow_cold --mc 160 --seed 1``
gave -11.2 % for r and -5.7 % for the surround depth. The budget thus runs about
10 % low on r. The kit's width mismatch of 3 nm on the 0.3 um tails, which the fitted
Abeta holds only in part, may explain it. This was not checked.

4. Figures of the hand-sized records
------------------------------------

The table below gives the figures of the whole sign-off run of the repaired
hand-sized cell, ``signoff run signoff/cosine.toml``, which took about six minutes
on eight cores, faults included. Its benches held vdc at vdd/2, as they did before
the specification fixed vdc at vc, so these figures are not those of the present
benches. Section 6.4 gives the whole run of the sized cell that replaced this
record. The benches ran on the netlist that signoff extracted from the layout.
Each figure is the worst over the three corners, or over the 40 mismatch samples at
each corner where the row has samples. The first cut's figures come from its own
whole run.

Note that the mismatch figures move when the layout changes. The extracted netlist
lists its devices in another order, so each seed's draw lands on other devices.

====================  ===========  ===================  ===================  =========
Row                   Limit        First cut            Repaired             Where
====================  ===========  ===================  ===================  =========
supply_current        <= 2 uA      0.295 uA             0.346 uA             fast_hot
fwhm                  120-400 mV   259.8 to 262.7 mV    255.1 to 259.3 mV    all
peak_offset           +-45 mV      29.4 mV              30.9 mV              slow_cold
centre_peak           >= 1 nA      3.55 nA              3.24 nA              fast_hot
surround              >= 5 %       14.2 %               15.6 %               slow_cold
surround_mismatch     >= 5 %       2.86 % (fails)       10.1 %               slow_cold
fwhm_mismatch         120-400 mV   not run              220.5 to 286.3 mV    all
centre_peak_mismatch  >= 1 nA      not run              2.18 nA              fast_hot
settling              <= 50 us     6.1 us               19.9 us              slow_cold
area                  <= 2500 um2  1500.7 um2           1763.4 um2           layout
area_stretch          <= 1200 um2  1500.7 um2 (missed)  1763.4 um2 (missed)  layout
vdc_asymmetry         >= 2         2.17                 2.21                 fast_hot
====================  ===========  ===================  ===================  =========

The first cut's whole run held the mismatch rows at typical only, where the surround
read 6.8 %, fwhm_mismatch 190.3 to 307.7 mV and centre_peak_mismatch 2.18 nA. Its
surround_mismatch figure at slow_cold, 2.86 %, was read with signoff's seeds on its
extracted netlist once the rows were locked at every corner, and was not rerun for
this table. The settling grew, most likely because the comparator's devices now have
about eight times the gate area at the same nA currents.

The stretch row area_stretch is missed. Besides the larger comparator, the layout
keeps a dummy at each row end, a channel of Metal2 tracks between every two rows, and
an n-well that reaches 1.3 um beyond its ties, because the kit's ntap1 draws its own
nBuLay, which must lie inside the buried layer that the deck derives from the n-well.

The Monte Carlo score of the repaired cell was taken with seeds that signoff does not
use, by ``make mc CORNER=slow_cold N=200 SEED=1001`` and the same at fast_hot and
typical, on the extracted netlist. No sample of the 200 at any corner lies outside a
row. The worst samples are given in the following table, with their seeds in
parentheses.

====================  ===================  ===================  ===================
Row                   slow_cold            fast_hot             typical
====================  ===================  ===================  ===================
surround_mismatch     6.43 % (1002)        16.8 % (1002)        11.9 % (1002)
fwhm_mismatch         212.2 mV (1192)      205.0 mV (1199)      205.1 mV (1192)
centre_peak_mismatch  2.73 nA (1192)       1.82 nA (1192)       2.13 nA (1192)
peak_offset, 3 sigma  23.4 mV              21.0 mV              21.8 mV
supply_current        0.380 uA (1084)      0.384 uA (1084)      0.382 uA (1084)
====================  ===================  ===================  ===================

The score's own command, ``nemora mc cosine --corner slow_cold -n 40 --seed 1``, on
the same netlist gave exactly the worst surround (10.08 % at seed 29) and the
peak_offset figure (30.87 mV) of the whole run, so the score and signoff read the same
netlist and draw the same samples.

The planted faults of the same run are listed in the following table.

=========================  ===================  =====================================================
Fault                      Entry                Result
=========================  ===================  =====================================================
replica S equal to bump's  spec:surround        escapes (175 % to 9.1e6 %), listed in signoff/pending
replica S equal to bump's  spec:fwhm            caught, 44.9 mV at typical
replica S equal to bump's  spec:centre_peak     caught, 2.3e-5 nA at fast_hot
PBCA2 four times wider     spec:supply_current  escapes (0.338 to 0.349 uA), listed
PBCA2 four times wider     spec:fwhm            escapes (304 to 346 mV), listed
PBCA2 four times wider     spec:peak_offset     caught, 95.3 mV at fast_hot
PBMA2 four times wider     spec:peak_offset     escapes (42.3 mV at fast_hot), listed
vc shorted to iout         lvs                  caught, the ports vc and iout are shorted
a gate contact opened      lvs                  caught, the gate of NCA1 floats
a poly spacing cut         drc                  caught, Gat.b on the four two-finger diodes
S dropped from the law     fitcheck command     caught, fitcheck: FAIL
=========================  ===================  =====================================================

The fault on PBMA2 escapes because the output's peak follows the copy of the bump
correlator (PBCA1 to PBCB2), which sources Ibump into iout. The correlator that feeds
the diode NDB only sets the comparator's subtraction, so a gain error there moves the
peak by less. With the larger correlator devices of the repair it comes within
2.7 mV of the row's limit.

5. Layout
---------

``nemora layout cosine`` draws the record with the kit's nmosHV, pmosHV, ptap1 and
ntap1 PCells in KLayout. The structures are small functions of their own under
nemora/layout/: chains of PCells on one diffusion (stack.py), the common-centroid
finger array and the drawn centroids (array.py), the channel and over-row router
(route.py), the ring and the n-well (rings.py), and the placement of the whole cell
(plan.py). The record's layout field lists the rows, and each row lists its chains
in diffusion order. It may also list a block of turned columns beside some of the
rows, rows whose channels are made equally high, and the pMOS row that the n-well's
tie row lies under.

5.1 Stacks and chains
~~~~~~~~~~~~~~~~~~~~~

A chain is a row of PCells on one diffusion. Each PCell is flipped so that it meets
its left neighbour on one net, and two neighbours that meet share that source or
drain column. Two PCells of equal finger width overlap on one contacted column, so a
series stack is two PCells on one shared, contacted middle diffusion with no wire
between them. A net whose only terminals are the two sides of one shared column (a
stack's middle, such as cxa_0, bma or in1_m) gets no wire at all, and its column's
Metal1 is widened to 0.4 um to meet the least Metal1 area.

Two PCells of unequal finger width cannot overlap, because their contact rows lie at
different heights and would merge into shapes that are no contact. The second PCell
is then placed 40 nm past the end of the first, which keeps the two contact columns
0.18 um apart, and Activ and Metal1 are drawn across the gap up to the height of the
shorter column. The middle diffusion is then 0.64 um wide and contacted on both
sides, and each gate keeps its own width, since the Activ under it is that of its
own PCell. This is how the fault copies build where one device of a stack is four
times wider (9.6 um against 2.4 um in the test, 9.96 um against 2.49 um in the
middle_wide faults). Bottom edges are aligned, so the taller column stands above the
join.

A diode's gate (the loads, NDB, NDR, NBIAS, PDC) is joined in Metal1 to one of its
own drain columns whose neighbours are its own gates or the chain's end, so it needs
no stub. Every dummy has its gate and both columns joined in Metal1 above its Activ.
nMOS dummies are tied to the ring beside them by a Metal1 strap. pMOS dummies are
joined across the 0.22 um gap to their neighbour's outer column where that column is
on vdd, and otherwise keep one terminal on vdd.

The series stacks are drawn as follows.

* In the arrangements that keep the input pair in a row, it is one chain, bl1 NIN1B
  in1_m NIN1A tail_b NIN2A in2_m NIN2B bl2, mirrored about the shared tail column.
  The record turns it into columns (section 5.3).
* The bump's main correlator and its copy form one chain of eight gates, with the
  main correlator's stacks at both ends and the copy's between them (ABBA), sharing
  the vdd and iout columns: nbump PBMA2 bma PBMA1 vdd PBCA1 bca PBCA2 iout PBCB2
  bcb PBCB1 vdd PBMB1 bmb PBMB2 nbump.
* The replica's fixed stacks lie around its trim stacks on one diffusion of twelve
  gates, so that the fixed and the trim current share one centroid.

A stack whose devices have several fingers is carried in the record as one pair of
devices a finger, each pair on its own middle net (PRMA1_0 and PRMA2_0 on rma_0), as
repeated instances. The kit's LVS merges parallel devices only, so a stack of two
fingers with one middle net could not be drawn as two shared columns (design review
R11). ``cosine.logical`` folds the fingers back into the devices of the sizing model.

5.2 Comparator array
~~~~~~~~~~~~~~~~~~~~

The comparator's stacks and its two diodes are split into F equal fingers (F = 2 in
the record, each finger 1.965/2.89 um) and drawn as one common-centroid array. In
the record's arrangement the array has three rows. The diodes and the A stack take
one finger each in the outer rows, in reversed order, and the B stack's two fingers
fill the middle row, each row in two chains, as the following drawing shows (gates
in capitals, shared columns between them, top row first, | a gap of 0.22 um between
two chains).

::

    row 2:  vss NDR_1 nref | iout NCA2_1 cxa_1 NCA1_1 vss NDB_1 nbump
    row 1:  iout NCB2_0 cxb_0 NCB1_0 vss | vss NCB1_1 cxb_1 NCB2_1 iout
    row 0:  nbump NDB_0 vss NCA1_0 cxa_0 NCA2_0 iout | vss NDR_0 nref
            slot:   0          1            2                  3

Each device's two fingers lie point-symmetric about the array's centre: NDB at
slots 0 and 3 of the outer rows, NCA1 at 1 and 2, and so on, and the B stack's
fingers mirrored in the middle row. Each row has one gap between its chains, at the
same place in the slot order of its point-symmetric partner, so the gaps cancel as
well. The two channels between the three rows are made equally high, so that the
rows lie at one pitch. The other arrangements of the search keep the array of F
rows, where row k holds finger k of every device as one chain, in order on even
rows and reversed on odd rows (NDB NCA1 NCA2 NCB2 NCB1 NDR). An odd F leaves one
row without its reversed partner, so ``nemora.layout.array.interleave`` refuses it
with a message. ``tests/test_layout.py`` holds the centroid of every device's
fingers within 5 nm (one grid step) of the array's centre for F = 2, 4 and 6 on the
drawn plan, and ``tests/test_turned.py`` holds the centroids of every
common-centroid group (the comparator's devices, the main correlator and its copy,
and the replica's fixed and trim stacks) within one grid step of each other in
every arrangement, and fails a group with one member moved by one device pitch.

A linear VT gradient g across the array shifts a finger at (x, y) from the centre by
g (x, y). Each device's two fingers lie at plus and minus (x, y), so the first-order
term cancels in every device, and the only residue is that of the centroid's grid
error e (5 nm): g e / (n UT) = 1.9e-5 of r for g = 0.1 mV/um at slow_cold (n UT =
26 mV). At second order a device's current grows by (g d / n UT)^2 / 2, where d is
the distance of its fingers from the centre. The diodes lie at one distance, and
so do the A stack's two devices, so their terms cancel between the bump's side and
the reference's. The B stack's NCB2 lies 1.5 slot pitches from the centre and its
NCB1 0.5, so the B stack keeps a gain error of the order of (g p / n UT)^2 with the
slot pitch p of 3.27 um, which is 1.6e-6 of r for g = 0.01 mV/um along the rows.
A gradient along the columns moves the middle row's devices against the outer
rows' by the same first-order amount on either side of the centre, so it also
cancels in every device.

5.3 Turned columns
~~~~~~~~~~~~~~~~~~

The ten thin nMOS devices (W of 0.3 um: the bias mirror, the input pair's halves and
the replica pair) are drawn as turned columns, each one single-finger PCell rotated
a quarter turn, so that its gate length runs up the column. A column's source or
drain contact lies at its bottom and the other at its top, and its own poly strap,
gate contact and Metal1 pad run along its left side. Columns of the least width
stand 1.14 um apart, the rotated gate's end cap and the least poly spacing, and a
wider column keeps the same strap, gap, end cap and poly space around its finger. A
column of length L is L + 0.68 um tall. The ten columns form one block at the left
of the comparator's three rows, from left to right NRP1 NTAILR NRP2 NDC NBIAS NIN1B
NIN1A NTAILB NIN2A NIN2B, with one dummy column of its neighbour's length at each
end, wired to vss.
The replica pair lies around its tail, and the input pair's halves are mirrored
about theirs.

NIN1A and NIN2A have their drains at the bottom, so that each pair stack's middle
(in1_m, in2_m) meets at the bottom and the pair's tail (tail_b) at the top. Every
gate leaves its pad at the bottom. The lower stubs fall into the channel under the
comparator's rows, and the upper stubs rise into the channel over them, which starts
above the block's tallest column. The rows beside the block start 0.4 um right of
it, and the left dummy of each takes a wire to vss or its neighbour's vss column,
since no strap can reach the ring across the block.

5.4 Rows, tracks and channels
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The record's rows are, from the bottom: the comparator array's three rows beside the
block of section 5.3, the pMOS row of the bump's loads and its correlators, the
n-well's tie row, the pMOS row of the replica's loads, the steering pair and the DC
leg, and the pMOS row of the replica's stacks. The sizing step picks this
arrangement, "thin columns, three pMOS rows", among those of its search (Least
area of the cosine cell, section 8).

Sources and drains are wired on Metal2 tracks over their own row where the fingers
are tall enough: a track needs 0.44 um of finger height, and every column carries a
via on a Metal1 landing at its track. Nets whose spans do not overlap share a track,
and the nets that end first are placed first. A net that finds no track over its
row drops a Metal1 stub into the channel below, as in the earlier layout. Gates rise
into the channel above their row, so each channel carries the gates of the row below
it and the spilled sources and drains of the row above it, and no channel is drawn
for one row alone. Nets that reach more than one track are joined by Metal3 columns,
each of which keeps a lane's distance from a column of another net at the same x.

Every pMOS row lies in one n-well, which reaches 0.62 um beyond the pMOS Activ and
the tap line. One ntap1 line between the first two pMOS rows ties it to vdd, shared
by the rows on either side. The lower row's gates rise into the channel under the
line and the upper row's sources and drains fall into the channel over it, so no
stub crosses it. nMOS rows start 0.6 um from the ring and pMOS rows 1.0 um, which keeps the n-well and the
PCells' thick oxide clear of the ring's Activ. The nMOS and pMOS Activ lie at least
1.3 um apart across the well's edge. Four ptap1 bars, joined at the corners by Activ
and Metal1, close one substrate ring around the cell.

5.5 Guard ring check
~~~~~~~~~~~~~~~~~~~~

``nemora ringcheck cosine`` reads the GDS in KLayout's Python module and checks
that the p+ tap (Activ under pSD, outside the n-well and any gate) forms one closed
loop, that the Metal1 over it forms one closed loop as well, that every transistor's
Activ lies inside the loop's hole, and that every n-well holds an ntap whose contact
reaches the net labelled vdd. It prints ``ring: PASS``, or ``ring: FAIL`` with the
first gap, uncovered device or untied well. A missing, garbled or truncated file
fails with exit code 2. ``nemora layout cosine`` runs it after drawing, before
signoff's checks. The planted fault guard_ring_removed draws the cell without the
ring, and the check reports it.

5.6 Area
~~~~~~~~

The area and the gate share before and after the packing are given in the following
table. The gate area is the sum of W L over every device of the record.

==============================  ===========  ===========  ==========  ==========================================
Record and layout               Box (um2)    Gate (um2)   Share       Run
==============================  ===========  ===========  ==========  ==========================================
repaired hand-sized, 7 rows     1763.4       369          21 %        signoff's whole run of the repair
sized, 7 rows                   1521.6       285.5        18.8 %      signoff's whole run of that record
same sizes, packed              1034.5       285.5        27.6 %      the plan of ``nemora layout`` on those sizes
re-sized, packed                1023.0       270.2        26.4 %      signoff's whole run of commit c877a97
calibrated model, packed        941.7        172.6        18.3 %      signoff's whole run of commit 3232bdd
turned columns, searched again  878.1        183.9        20.9 %      signoff's whole run of commit 476402c
settling repair, six-unit tail  1137.2       205.7        18.1 %      signoff's whole run in section 6.4
==============================  ===========  ===========  ==========  ==========================================

The record's plan is drawn below by ``nemora layout cosine --text``, from the top
down. Each line gives a group's span in y, its span in x at one character a micron
(bars mark the block of turned columns beside the rows it stands by), its box from
its first Activ to its last and from its base to its highest shape, and the share
of that box that is gate. The ring (0.3 um and 30 nm of margin on each side) lies
outside the lines.

::

    nemora_cosine: box 41.58 x 27.35 um = 1137.2 um2, gate 205.7 um2, share 18.1 %
             y um  group                                 x, one character a micron                    box um2  gate um2   share
     25.41- 26.99  channel, 3 tracks                     ------------------------------------------      64.7
     23.50- 25.41  replica                                ########################################       74.0      44.6   60.3%
     22.80- 23.50  channel, 1 track                      ------------------------------------------      28.6
     20.30- 22.80  loads_replica_steer_dc                 ##########################                     61.9      19.6   31.8%
     18.72- 20.30  channel, 3 tracks                     ------------------------------------------      64.7
     18.12- 18.72  well_tie                               ########################################       23.3
     16.98- 18.12  channel, 2 tracks                     ------------------------------------------      46.6
     14.48- 16.98  loads_bump_correlators                 ##########################                     64.0      32.3   50.5%
     12.02- 14.48  channel, 5 tracks                     ------------------------------------------     100.7
      9.84- 12.02  compare_2                             |||||||||||||||||||||####################       43.3      25.2   58.2%
      3.20-  9.85  thin (turned)                         #####################                          129.5      33.6   26.0%
      8.70-  9.84  channel, 2 tracks                     |||||||||||||||||||||---------------------      23.8
      6.52-  8.70  compare_1                             |||||||||||||||||||||####################       43.3      25.2   58.2%
      5.38-  6.52  channel, 2 tracks                     |||||||||||||||||||||---------------------      23.8
      3.20-  5.38  compare_0                             |||||||||||||||||||||####################       43.3      25.2   58.2%
      0.30-  3.20  channel, 6 tracks                     ------------------------------------------     118.7

The box is 41.58 by 27.35 um. Its width is set by the nMOS band, the block of twelve
turned columns and their dummies beside the comparator's three rows, and by the
replica's row of fixed and trim stacks; the other pMOS rows are 26 um wide. The
block holds the follower NBF and its sink NBS, and the two tails are 1.8 um wide.
The plan's target of a 40 % gate share and the aim of 600 um2 are not met
(section 5.7).

5.7 What the packing leaves
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input pair is not common-centroid. Its halves are turned columns, mirrored
about the tail's column (NIN1B NIN1A NTAILB NIN2A NIN2B), so a gradient g along the
block moves the peak by g times the distance of the two devices' centroids, two
pair pitches and one tail pitch or 5.2 um, which is 0.52 mV at g = 0.1 mV/um
against the 45 mV of peak_offset. A common-centroid quad at the least width takes
four times the pair's gate and costs 470.2 um2 of box in this arrangement, 41.3 %
of it (``nemora levers cosine --quad`` on the record; Least area of the cosine
cell, section 7.3, describes the quad), so it is not built, and the pending row
``nemora:pair_centroid`` holds it open with that price.

The gate share of 18.1 % is under the plan's target of 40 %. The channel router
sets the box: every row, and the block of turned columns, needs a channel of Metal2
tracks at each end. The second part of the least-area study built the turned columns,
the shared tie row and the three-row array and searched the sizes on them, and
three recorded attempts show where the box stands (Least area of the cosine cell,
section 8). The pending row ``nemora:gate_share`` holds the target open.

6. Sizing step
--------------

``nemora size cosine --s-bump 0.5 --s-bias 0.48`` sizes the cell on a model of the
whole cell, built from the device fits, and writes designs/cosine.json, the netlist,
the xschem schematic and symbol, and the CACE datasheet (cace/nemora_cosine.yaml).
``make size-cosine`` runs the same command. The netlist is written again by
``nemora netlist cosine`` in every build, and the committed copy is that one.

6.1 Model
~~~~~~~~~

The model solves the pair's common source, each series stack from the forward and
reverse EKV currents of its two devices, the replica, the trim's steering pair and
the comparator, over the profile bench's dV sweep in 2 mV steps, with vdc at the
corner's vdc. Its profile is read by the same figure code as the bench. Its mismatch
budget shifts every device by one sigma of VT and of beta, as the ngspice budget
does. Each bound that a row holds is the model's figure at the point of the mismatch
space where the linear budget puts the figure 3 sigma from its nominal, so that the
bend of the surround, whose samples lie log-normal, is carried into its bound. The
sigmas are the model's own. Both were set beside 200 samples at each corner (Least
area of the cosine cell, section 1).

The comparator law holds while the comparator's stacks stay in weak inversion. The
search holds the model's centre peak and surround within 10 % of the law,
Ipk (1 - r) / (1 + r) and (3 - 2 sqrt(2)) r Ipk, with Ipk the bump's peak and r
read from the same profile, at every corner. This replaced a cap of the comparator's
inversion coefficient at 0.5 (design review R20).

Settling is taken for each of the 24 steps of the step bench: a 100 mV step of dV up
from every level 50 mV apart from 0 to 550 mV, and the same step back down. The
bench counts a step that moves iout by 5 % of the centre peak or more; the model
counts from 2.5 %, because it reads the far surround's shape a few points of the
centre peak off and would otherwise leave out a slow step that the bench counts. Two
kinds of node lag a step. The load of the limb that turns off is charged by that
limb's current, and moves iout through both correlators by its share, which the
model reads by moving the load's beta by 0.1 %. The bump diode's drain nbd is charged
by the bump current, and moves the comparator's sink through the follower NBF. In
the diode's log law the part (I - I_new) / I of a node's current that is still to go
decays as exp(-t / tau), with tau = C / gm at the new level (C n / gm for nbd, whose
loop holds the follower's gain 1 / n), so a node is settled after
tau ln(excursion / 1 % of the change), where the excursion is that part at the
step's start times the node's share of iout. The slowest node sets the step; the
sum of the load's and nbd's times read the slowest steps of an earlier candidate 1.4
to 3 times long on its extracted netlist. C holds the weak-inversion gate, (n - 1) /
n of the oxide's, the overlap of each gate edge and the junction of each diffusion
on the node, with per-width constants read from the kit's models at the operating
point (section 7), and on bl1, bl2 and nbd the wiring, read off an extraction
(section 7.3). The search holds the slowest
counted step 20 % inside the settling row, for the model's error. A
cell whose iout at dV = 0 does not lie above the DC level counts no step, and the
model fails on it as the bench's post does.

The replica's fixed stacks PRMA/PRMB and its trim stacks PRTA/PRTB are fingers of
one unit, so the trim's share of the fixed current is the ratio of their finger
counts at every corner (section 7).

The replica's input pair sits at balance, so a VT step between NRP1 and NRP2 lowers
Iref at second order and has no linear term in the budget. A first sized candidate
with the pair at the least size, 0.3/1 um (1514.4 um2), showed the gap. On its
schematic at slow_cold, ``nemora budget cosine --corners slow_cold --mc 200 --seed 1``
gave a sigma of r of 0.0457 in the budget against 0.0772 in the 200 samples
(-40.8 %), and of the centre peak 0.864 against 1.197 nA (-27.8 %). With the pair
lengthened to 0.3/10 um on the same sizes, the same run gave -3.9 % and +3.1 %.
The model therefore evaluates the figures with the pair's VT step at plus and minus
3 sigma, takes the larger change of each figure as a 3 sigma term of its own, and
adds it to the budget's spread in squares. The pair's length is a variable of the
search.

6.2 Ratio report
~~~~~~~~~~~~~~~~

The command first reports the given ratio on the first start point. The given
S_bias / S_bump stands for a current ratio, so the report sets the replica's unit to
the bump's finger width and to the length at which r is 0.96 at typical (1.5/3.2575 um
in the run of section 6.3). A unit of another width or length than the bump's does
not carry the current that its drawn W/L gives. The model then gives the figures of
the following table, with the share of mismatch samples, from the budget's sigma of
the centre peak, in which the centre lobe would vanish.

=========  =========  =========  ==========  =======
Corner     Centre     Width      Surround    No lobe
=========  =========  =========  ==========  =======
typical    1.516 nA   122.8 mV   792 %       31.0 %
slow_cold  2.302 nA   131.3 mV   511 %       26.6 %
fast_hot   1.136 nA   117.7 mV   1044 %      33.2 %
=========  =========  =========  ==========  =======

The ratio breaks centre_peak_mismatch and fwhm_mismatch at every corner, and fwhm at
fast_hot, so r is recomputed by the search.

6.3 Search
~~~~~~~~~~

The search chooses r, through the replica's unit, and the sizes of the pair, the bias
mirror, the unit of the loads and bump correlators, the comparator, the replica pair
and the trim's steering pair, for the least box of the drawn plan. The replica's
fixed stacks are two fingers of their unit by default and the trim's stacks one
finger of it (section 7); two starts take three and four fixed fingers. Its
constraints are every binding row at every corner, with the budget's bounds at
3.21 sigma inside the mismatch rows (Least area of the cosine cell, section 4.1)
and the comparator law within 10 %. The margins on the model's nominal figures are
6 % on the centre peak, 5 % on the width, 15 % on the offset and 20 % on the
settling. Each pass holds the
mismatch terms of its start point and moves at most 0.25 in ln of a size, because the terms change with r. A pass that ends on a point where
the model has no figures (a vanished lobe) keeps the best point it evaluated, and
each rounding onto the grid also tries the replica's length one and two grid steps
either way, because one step moves r by up to 1 %.

The output must also fall by 0.2 nA or more through every step of the step bench,
outwards from the centre, at every corner. A search without this constraint reached
1495.6 um2 with a narrower bump, whose surround minimum lay between 200 and 300 mV.
On that cell the 200 to 300 mV step moved iout by 53 pA at tt on the schematic, and
the change had opposite signs at slow_cold and fast_hot on the model, so it passes
through zero between them.

The box is the widest row times the rows and channels, so the local search ends at
another corner of that maximum from each start. The estimate of each pass takes the
rows' widths and heights from the chains of section 5, with the channels' height
taken from the plan drawn at the pass's start, and ``tests/test_layout.py`` holds it
within 15 % of the drawn box of the record from starts 0.25 in ln of a size either
way. The command runs eleven starts, one process each (``-j``), and keeps the least
box. The start "landed on rows" is the record of the seven-row layout, with the
comparator in two fingers. ``--arrangements`` holds the search to the layout
arrangements it names. The run that wrote the record, ``nemora size cosine --s-bump
0.5 --s-bias 0.48 -j 4 --arrangements 'thin columns;thin columns, three pMOS
rows;replica pair turned'``, took 29 minutes on four cores, and ended as the
following table shows. Only the start "first cut" met every constraint; the others
ended on sizes that break the settling at slow_cold with the width at slow_cold or
fast_hot, the loads' inversion level or the centre peak.

======================================  ==================================================
Start                                   Result
======================================  ==================================================
first cut                               1137.2 um2, kept
short unit                              no sizes
short unit, wide tail                   no sizes
wide unit, short comparator             no sizes
widest unit                             no sizes
long pair                               no sizes
long pair, widest unit                  no sizes
wide unit, short comparator, refined    no sizes
long pair, three fixed fingers          no sizes
long pair, four fixed fingers           no sizes
landed on rows                          no sizes
======================================  ==================================================

The sizes that it chose are given in the following table.

=====================================  ===========================================
Devices                                Size
=====================================  ===========================================
NIN1A to NIN2B (two halves a device)   0.44/3.54 um each
NBIAS, NBS, NDC                        0.3/5.23 um
NTAILB, NTAILR                         1.8/5.23 um, six units of NBIAS' width
NBF                                    0.3/1 um
PLB1, PLB2, PLR1, PLR2                 4 fingers of the 2.02/1 um unit
PBMA1 to PBCB2                         1 finger of the unit each
PRMA1 to PRMB2                         2 fingers of the 1.43/2.6 um replica unit
PRTA1 to PRTB2                         1 finger of the replica unit
PSTC, PSTD                             0.99/1 um
NDB, NDR, NCA1 to NCB2                 3.4/3.7 um, 2 fingers of 1.7 um
NRP1, NRP2                             0.3/5.97 um
PDC, PDO                               4 fingers and 1 finger of 0.3/1 um
=====================================  ===========================================

r is 0.503 at typical, 0.507 at slow_cold and 0.498 at fast_hot on the model. The
window is narrow at slow_cold, where the centre peak's lower bound (1.08 nA against
the 1.06 nA that the margin asks) and the surround's lower bound (5.02 % against
5 %) both bind. A higher r would deepen the surround and lower the centre peak, and
a lower r the reverse. The gate is 183.9 um2 against 172.6 um2 on the record
before, and the comparator is shorter and wider (3.93/2.89 against 3.12/4.02 um),
since its length now sets the width of the nMOS band.

The record before this one kept "landed on rows" at 941.7 um2 in the arrangement
of thin rows, the record before the calibration 1023.0 um2, and the record sized on
the seven-row layout 1521.6 um2. The box lies 63.6 um2 (6.8 %) under the first.

6.4 Whole run of the sized cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole run ``signoff run signoff/cosine.toml`` on the record of section 6.3
passed DRC, LVS and all 11 binding rows of the specification on the extracted
netlist, and the box is 1137.2 um2. Its only open items are the planted faults that
signoff/pending lists. The model's figures are set beside the run's in the
following table, at typical, slow_cold and fast_hot, and the last column repeats
the whole run of the record before the settling repair (878.1 um2, commit 476402c),
whose settling figures are those of the step bench of that time, out to 300 mV. The
model's mismatch figure is its bound at 3.21 sigma, and a run's the worst of its 40
samples.

====================  ===============  ===================  ===================  ===================
Row                   Limit            Model                Whole run            Before
====================  ===============  ===================  ===================  ===================
supply_current        <= 2 uA          1.392, 1.315, 1.406  1.444, 1.390, 1.456  0.362, 0.359, 0.366
fwhm                  120-400 mV       283.8, 248.9, 311.0  297.4, 265.1, 323.9  257.1, 235.7, 280.2
centre_peak           >= 1 nA          20.54, 20.50, 20.19  22.05, 22.95, 21.32  3.87, 3.79, 3.98
surround              >= 5 %           26.6, 23.8, 28.0     25.4, 20.8, 28.1     31.5, 31.6, 30.1
peak_offset           +-45 mV          29.1, 30.4, 27.9     24.7, 25.6, 23.9     25.3, 29.2, 23.2
surround_mismatch     >= 5 %           8.17, 5.06, 10.47    13.0, 9.0, 15.8      14.4, 11.3, 15.9
fwhm_mismatch         120-400 mV       209.1, 172.0, 239.9  238.7, 208.1, 266.0  217.1, 186.8, 245.8
                                       to 339.1, 302.4,     to 341.4, 307.7,
                                       366.1                367.6
centre_peak_mismatch  >= 1 nA          9.95, 8.49, 10.89    12.19, 11.78, 12.58  2.60, 2.22, 2.92
settling              <= 50 us         36.7, 20.2, 26.1     12.86, 23.31, 40.90  5.1, 6.5, 4.5
area                  <= 2500 um2      1137.2               1137.2               878.1
area_stretch          <= 1200 um2      1137.2               1137.2 (met)         878.1 (met)
vdc_asymmetry         >= 2 (stretch)   2.60, 2.49, 2.64     2.51, 2.34, 2.61     2.72, 2.71, 2.72
====================  ===============  ===================  ===================  ===================

The six-unit tails raise every current of the bump, the replica and the comparator
six times, so the centre peak is about 22 nA and the supply current 1.39 to
1.46 uA, 73 % of its row. The model reads the width 4 to 6 % narrow and the centre
peak 5 to 11 % low against the run on the extracted netlist. Its mismatch bounds lie
under the worst samples at every corner. The settling is discussed in section 7.3.
The stretch rows are both met.

The prediction check, ``nemora predict cosine``, compares the model with the profile
bench on the schematic at tt. On this record it read a width of 283.8 against
297.4 mV (-4.6 %), a centre peak of 20.54 against 22.05 nA (-6.8 %) and a surround
depth of 5.47 against 5.61 nA (-2.5 %), all within its 25 %.

6.5 Faults on the sized record
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The three faults planted in the record were redrawn on the sized record by
tests/faults/record_faults.py, which writes them from designs/cosine.json. The patch
of the replica's S gives the replica's unit the bump unit's length, 1 um, at the
finger width (0.81 um) at which the replica's S at balance equals the bump's as
drawn. The three faults planted in the layout generator were redrawn on the
structures of section 5: the gate contact of NCA1_0 is left out, the gate strap of
every multi-finger PCell is cut into one strap a finger, and every vc terminal,
the replica pair's turned columns among them, is wired to iout. The
guard_ring_removed fault draws the cell without its ring. The results of the whole
run are given in the following table.

=========================  ===================  =====================================================
Fault                      Entry                Result
=========================  ===================  =====================================================
replica S equal to bump's  spec:surround        escapes (161684 % to 6.3e7 %), listed in signoff/pending
replica S equal to bump's  spec:fwhm            caught, 18.5 mV at slow_cold
replica S equal to bump's  spec:centre_peak     caught, 2.2e-5 nA at fast_hot
PBCA2 four times wider     spec:supply_current  escapes (1.410 to 1.477 uA), listed
PBCA2 four times wider     spec:fwhm            caught, 407.9 mV at fast_hot
PBCA2 four times wider     spec:peak_offset     caught, 99.8 mV at fast_hot
PBMA2 four times wider     spec:peak_offset     escapes (-41.5 mV at fast_hot), listed
vc shorted to iout         lvs                  caught
a gate contact opened      lvs                  caught
a poly spacing cut         drc                  caught
guard ring removed         ringcheck command    caught
S dropped from the law     fitcheck command     caught
S dropped from the bump    predict command      caught
=========================  ===================  =====================================================

The fault on PBMA2 escapes at -41.5 mV, 3.5 mV inside the row; why it moves the
peak so much less than the same fault on PBCA2 was not studied. The escape is
listed in signoff/pending, and no other row of the whole run catches it. The
faults in the layout generator and the model checks are caught as before.

Both middle_wide copies build on the unequal join of section 5.1. Each copy, built
with ``make build`` and checked with ``signoff run signoff/cosine.toml --only
drc,lvs`` outside the whole run, passed DRC and LVS, since the fault's wider device
keeps its own width under its gate.

7. Repair of the settling model and the trim
--------------------------------------------

This section follows the findings R10 and R12 of the design review (Design review
table, section 2). Its figures were taken on the schematic of the sized record unless
a figure names another record or netlist.

7.1 Settling
~~~~~~~~~~~~

The earlier model took ln(100) time constants of the slowest node at the step
levels, with the gate capacitance of weak inversion alone. On the record before the
repair it read 7.7 us at slow_cold against 17.0 us in the whole run. The repaired
model of section 6.1 times each step. The node bench (benches/node.sp) drives a test
current into nbump at dV = 0.3 V and reads its admittance. At slow_cold it gave
45.0 nS and 109.1 fF (2.42 us), against 95.0 fF and 2.18 us in the model. The
overlap and junction constants of section 6.1 were read with ngspice's ``show`` on
NDB and PBMA2 of the record before the repair, at slow_cold and dV = 0.3 V. The gate's
part is the one the model still reads low: there the kit's model gave 30.6 fF of gate
capacitance on NDB (6.67/4.38 um) where the weak-inversion formula gives 27.1 fF.

The step bench and the model at slow_cold give the settling and change of each step
in the following table.

===============  ================  ================  ================  ================
Step of dV       Bench settling    Model settling    Bench change      Model change
===============  ================  ================  ================  ================
0 to 100 mV      1.15 us           0.92 us           -1.599 nA         -1.516 nA
100 to 200 mV    2.39 us           1.93 us           -2.978 nA         -2.843 nA
200 to 300 mV    14.57 us          13.63 us          -0.438 nA         -0.249 nA
300 to 200 mV    4.69 us           4.09 us           0.438 nA          0.249 nA
200 to 100 mV    1.48 us           1.20 us           2.978 nA          2.843 nA
100 to 0 mV      0.97 us           0.81 us           1.599 nA          1.516 nA
===============  ================  ================  ================  ================

The slowest step is the same in both, and its time lies 6.5 % under the bench. The
model's change of that step read 43 % low on that record, because the model read r
high (section 7.2).

On the record re-sized on the calibrated model (941.7 um2, the record before that
of section 6.3), with the fits at three widths, the test that holds every step's
change within 25 % (or 0.05 nA) passes. Its time constant of nbump (0.907 us against 1.135 us on the node bench,
20.1 % low) and its slowest step (5.11 us against 6.86 us on the step bench at
slow_cold, 25.6 % early) now fall just outside the 20 and 25 % of their tests,
which are listed as ``nemora:miss:model_node_tau`` and
``nemora:miss:model_slowest_step``. The node's capacitance still lies within 20 %,
so the error is in the diode's gm, which the model takes from the fitted n, 6 to
12 % under the slope of weak inversion (Device fits and the fit check, section 1).
The settling row is not near its limit (9.76 us on the extracted netlist against
50 us), so the search is not bound by this error.

On the record of the turned columns (section 6.3) the same tests read the time
constant 0.610 against 0.832 us (26.7 % low) and the slowest step 3.11 against
5.05 us (38.4 % early), with the node's capacitance 18.9 % low (41.1 against
50.7 fF), and both stay listed with those figures. The change of the 200 to 300 mV
step and of its return reads 0.947 against 0.669 nA on the step bench (41.5 %
high), outside the test's 25 %, while the other four steps agree within 6 %; the
test is listed as ``nemora:miss:model_step_change``. The whole run reads the
settling at 6.50 us against the 50 us row.

7.2 Trim
~~~~~~~~

The trim stacks were 0.3/2.53 um beside fixed stacks of 2.87/1.61 um, and the fixed
stacks had their own length. On that record's schematic the budget bench, with vdc at
vc and 1 V either side of it, read r as the following table gives; the trim carried
0.109 to 0.181 of the fixed current against a drawn 0.066. The fixed and trim stacks
are now two fingers and one finger of one replica unit, so the trim's share is a
ratio of finger counts. On a unit of a given number of fingers r still drifts over
the corners by the unit's own width and length: with two fingers and r at 0.50 on
the model of one sized candidate, the spread over the three corners was 0.124 at 0.3 um wide, 0.009 at 1 um
and 0.065 at 2.5 um. The search chose 0.74/1.28 um.

=================  =======================  =======================
r at               Before (2.87/1.61 um)    After (0.74/1.28 um)
=================  =======================  =======================
typical, balance   0.540                    0.479
slow_cold          0.520                    0.477
fast_hot           0.550                    0.478
trim share         0.133, 0.181, 0.109      0.491, 0.489, 0.491
=================  =======================  =======================

The model read r 0.521, 0.533 and 0.513 on that record, 9 to 12 % over the bench,
where on the earlier record, whose stacks were 2.87 um wide, it read within 2 %.
The cause was the fits, made at 0.3 and 3 um wide only, between which the threshold
does not follow 1/W. With a fitted width of 1 um added, the record with the
0.95/1.44 um unit read within 3.7 %, and the record re-sized on the calibrated
model (941.7 um2), whose unit is 0.65/1.48 um, reads 0.499, 0.508 and 0.492 against 0.475, 0.482 and 0.469
on the bench (5.0 to 5.4 % high), and the test that holds the model's r within 5 %
of the bench was listed as ``nemora:miss:model_r_narrow_unit``. The record of the
turned columns, whose unit is 0.8/1.84 um, reads 0.503, 0.507 and 0.498 against
0.505, 0.510 and 0.500 on the bench (within 0.6 %), so the test passes and its row
was removed. The trim's share on the model is the finger ratio exactly, and the
bench reads it within 2 % (0.496, 0.495 and 0.494 on this record).

The steering pair PSTC/PSTD is a variable of the search, and the budget is taken at
vdc = vc, where the pair splits the trim in halves. A VT step of one of its devices
then moves a quarter of the trim current over n UT. At slow_cold the ngspice budget's
VT terms of r for PSTC and PSTD agree with that hand calculation within 25 % (the
test of the steering pair in the budget's tests). The pair did not rank among the
fourteen largest terms of r, which are led by the tails NTAILR and NTAILB (13.8 and
13.5 %).

7.3 Steps into the surround
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling row times every 100 mV step of dV up from each level 50 mV apart from
0 to 550 mV, and back down, and takes the worst of those that move iout by 5 % of
the centre peak or more. The step bench (benches/step.sp) holds each level for
400 us, the whole steps out to 600 mV and back first, then the half steps out to
650 mV and back, and last 1 V for the DC level. Its post, ``python3 -m
nemora.measure step``, fails a counted step that is still outside its 1 % band at
80 % of its hold, so that a hold too short for a step gives no figure.

In the surround the bump current is a few hundred pA or less, and a step's change
of iout is about the change of the bump current itself. The slowest counted step is
therefore one that ends where the bump current is least, near the 5 % bound, and
its time is set by the nodes that this current charges: the load of the limb that
turns off, and the bump diode's drain nbd with its wiring. On the extracted netlist
of the record (``python3 -m nemora.measure step`` on signoff's runs, section 6.4) the
worst counted steps are 400 to 500 mV at typical (12.86 us, a change of 13.0 % of
the centre peak), 350 to 450 mV at slow_cold (23.31 us, 9.9 %) and 500 to 600 mV
at fast_hot (40.90 us, 5.5 %). The fast_hot step lies just above the 5 % bound;
the next step out, 550 to 650 mV, moves iout by less and does not count.

On the extracted netlist the wiring roughly doubles the slowest steps over the
schematic's, because the follower has taken the gates off nbd, which then holds
about 4 fF of devices beside 17.0 fF of wiring, and the loads' nets hold 13.1 and
11.8 fF of wiring beside about 30 fF of devices (the sums of the extracted
capacitances on each net of the record). The model of section 6.1 adds wiring read
off the extraction of an earlier candidate (16.1 fF on nbd, 13.0 fF on each load),
and reads the slowest step at 36.7, 20.2 and 26.1 us at typical, slow_cold and
fast_hot, against 12.86, 23.31 and 40.90 us on the extracted netlist: 2.9 times long
at typical, where it takes a step further out than the bench counts, and 36 % short
at fast_hot, on the same step. The 20 % margin of the search therefore did not
cover the model's error at fast_hot; the row holds there with 9.1 us to spare.

The Verilog-A model (veriloga/nemora_cosine.va) takes its settling from the same
steps on the extracted netlist. ``make vacheck`` reads its worst counted step at
12.86, 23.31 and 40.95 us against the netlist's 12.86, 23.31 and 40.90 us. Its other
steps do not follow the cell's one by one: over the steps that both count, the
model takes 1.39, 2.64 and 3.81 times the cell's time at the median at typical,
slow_cold and fast_hot (0.61 to 12.2 times in all), it counts the 450 to 550 mV step
and its return at typical, which the cell does not, and leaves out four that the
cell counts at fast_hot, among them the cell's worst, 500 to 600 mV. The miss is
listed as ``nemora:miss:va_step_follow``.

8. Verification
---------------

``nemora verify cosine`` characterises the cell with CACE on the cell's datasheet,
which the sizing step writes. The datasheet holds two xschem testbenches that
instantiate the cell's symbol. The profile testbench ramps dV from -1 V to 1 V in
40 ms after a 2 ms hold at -1 V, as signoff's profile bench does, and the step
testbench holds the levels of the step bench (section 7.3) and times each counted
step to 1 % of its change in ngspice's own measures, by the same rule as the
bench's post. Each testbench runs at the three corners of the
specification without mismatch and again for the mismatch seeds 1 to 40, which the
datasheet names. The levels of every run (vdd, temperature, vcm, vc, vdc, vout,
ibias and the step) are the corner's parameters in the specification, with vdc at
vc. Where CACE is not installed or stops, the same testbenches are netlisted by
xschem and run in plain ngspice with the same conditions and seeds.

The figures of each run are collected in the verification report (Verification
of the cosine cell), one table a figure, with the value at each corner, the worst
of the samples and the specification's limit beside it. The report's sections
name the command and the engine that made them.

8.1 Corners and mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

The schematic run (``nemora verify cosine``, 246 runs with CACE in 1980 s on four
cores while other jobs took the rest) on the record of section 6.3 passed every row.
The run on the extracted netlist (``nemora verify cosine --source extracted``, 246
runs with CACE in 4056 s with ``-j 3`` on three cores) met every row of the
specification. Its figures without mismatch and its worst samples of the mismatch
rows equal those of signoff's whole run. The worst sample of each figure in both
runs is given in the following table, at slow_cold unless another corner is named.

=============================  ============================  ============================
Figure                         Schematic                     Extracted
=============================  ============================  ============================
centre lobe width, widest      354.4 mV (seed 39, fast_hot)  367.6 mV (seed 4, fast_hot)
centre peak, least             14.19 nA (seed 24)            11.78 nA (seed 9)
surround, least                9.33 % (seed 2)               9.007 % (seed 4)
abs(mean) + 3 sigma of offset  32.1 mV                       25.58 mV
settling, slowest              47.99 us (seed 14)            87.85 us (seed 39, typical)
supply current, largest        1.584 uA (fast_hot, seed 26)  1.542 uA (fast_hot, seed 35)
=============================  ============================  ============================

The settling row of the specification is taken without mismatch, and the extracted
netlist meets it at every corner (12.86, 23.31 and 40.90 us). Under mismatch the
report also holds each sample to the row's 50 us, and there the extracted netlist
misses it: 9 of the 40 samples take longer at typical, 3 at slow_cold and 2 at
fast_hot, the slowest 87.85 us (typical, seed 39), 81.39 us (slow_cold, seed 8) and
64.58 us (fast_hot, seed 39). The medians of the samples are 22.4, 27.2 and 30.6 us.
On the schematic the slowest sample took 47.99 us, so the wiring roughly doubles
the slow samples as it does the steps without mismatch (section 7.3). Which steps
the slow samples count, and why mismatch slows them, was not traced. The miss is
listed as ``nemora:settling_mismatch``.

The first version of the profile testbench was a DC sweep with raised iteration
limits. At slow_cold three samples of the schematic gave a single wrong point
where ngspice's gmin stepping failed, and failed three rows that the ramp holds
(design review, case S3). The testbench is therefore a ramp, at about 1 s a run
on the schematic.

8.2 Agreement
~~~~~~~~~~~~~

``nemora verify cosine --agreement`` ran the 82 runs of the typical corner on the
schematic of the present record with CACE and with plain ngspice, and found every
figure of every run equal in both (0 % difference against a bar of 1 %), because
both engines run the same xschem netlist of the testbench with the same conditions.
It then ran the typical corner on the extracted netlist with CACE and set each
figure beside signoff's last whole run, whose mismatch samples use the same seeds 1
to 40 on the same netlist. The following table gives the differences, all under
0.01 % against a bar of 2 %. The run took 1860 s with ``-j 5`` on five cores, while
the crossings run (section 8.3) took three others for its first 784 s.

==============================  ==========  ==========  ==========
Row                             Verify      Signoff     Difference
==============================  ==========  ==========  ==========
supply_current                  1.444 uA    1.444 uA    0 %
fwhm                            297.4 mV    297.4 mV    0.001 %
centre_peak                     22.05 nA    22.05 nA    0.001 %
surround                        25.44 %     25.44 %     0.007 %
settling                        12.86 us    12.86 us    0.001 %
peak_offset (3 sigma)           24.70 mV    24.70 mV    0.001 %
fwhm_mismatch (worst)           341.4 mV    341.4 mV    0.001 %
centre_peak_mismatch (worst)    12.19 nA    12.19 nA    0.002 %
surround_mismatch (worst)       12.98 %     12.98 %     0.008 %
==============================  ==========  ==========  ==========

No difference reaches the bar, so none was traced. One known difference of method
is the DC level, which the testbench takes as the mean of the outer 200 mV and
signoff's post-processing as their median.

8.3 Crossings
~~~~~~~~~~~~~

``nemora verify cosine --crossings`` ran each testbench once on the extracted
netlist at the crossings of the ranges that are not corners of the specification:
slow and cold at 3.6 V, slow and hot at 3.0 and 3.6 V, fast and cold at 3.0 and
3.6 V, fast and hot at 3.0 V, and sf and fs at 27 C and 3.3 V, each with the
typical corner's levels. Slow and cold at 3.0 V is the corner slow_cold itself.
On the present record every row held at every crossing (``nemora verify cosine
--crossings``, 784 s with ``-j 3`` on three cores). The slowest step is 46.38 us
(sf at 27 C), 3.6 us inside the settling row and slower than any corner of the
specification, and the next are 40.17 us (fast and hot at 3.0 V) and 35.10 us (fast
and cold at 3.6 V). The narrowest centre lobe is 265.1 mV (slow and cold at 3.6 V)
and the widest 323.9 mV (fast and hot at 3.0 V). The shallowest surround is 16.0 %
(fast and cold at 3.6 V) and the deepest 35.1 % (slow and hot at 3.0 V). No
crossing was added to the project's own rows, because none missed.

8.4 Input range
~~~~~~~~~~~~~~~

The cell will sit behind a pixel column whose source followers move the common
mode of its inputs. ``nemora verify cosine --vcm 0.9:2.1:0.1`` moved vcm, vc and vdc
together at the typical corner on the schematic of the present record, from 0.9 V to
2.1 V in 100 mV steps with 1.65 V added, with in_p and in_n driven symmetrically
about vcm, and ran both testbenches without mismatch and for the 40 mismatch samples
at each point (1148 runs with CACE, 7342 s with ``-j 5`` on five cores).

With symmetric drive every row of the specification that the testbenches measure
holds over the whole sweep, from vcm = 0.9 V to 2.1 V. Over 1.1 V to 2.1 V the
figures move little (the centre peak by 2.1 %, the surround by 4.8 %). Below 1.1 V
the currents fall, likely as the tails leave saturation, which was not traced. At
0.9 V the supply current is 1.06 uA, the centre peak 16.99 nA (12.63 nA in the worst
sample), and the slowest step without mismatch takes 9.85 us against 6.95 us at
1.65 V. The range was taken at the typical corner only, so the pixel column must not
rely on its ends at slow_cold or fast_hot.

A pixel column with a fixed reference would hold in_n and move in_p alone. That
drive was run on a copy of the profile bench whose two input sources are replaced by
``Ep in_p cm dv 0 1`` and ``Vnfix in_n cm 0``, so that in_n sits at vcm and in_p at
vcm + dV, through the project's ``sim.run`` on cells/nemora_cosine.spice, without
mismatch and with the mismatch seeds 1 to 40, at the points of the following table.
The copy is not committed. Its symmetric runs, the same copy with the sources kept,
read at typical exactly what the verification report gives at 1.0 V and 1.65 V
(31.25 and 30.71 mV).

=========  ======  ==========  ==================  ===================
Corner     vcm     Drive       Peak, no mismatch   abs(mean) + 3 sigma
=========  ======  ==========  ==================  ===================
typical    0.9 V   one input   63.57 mV            88.74 mV
typical    1.0 V   one input   33.81 mV            58.86 mV
typical    1.0 V   symmetric   0.00 mV             31.25 mV
typical    1.1 V   one input   7.98 mV             35.41 mV
typical    1.65 V  one input   0.61 mV             31.29 mV
typical    1.65 V  symmetric   0.00 mV             30.71 mV
slow_cold  1.0 V   one input   43.14 mV            69.32 mV
slow_cold  1.0 V   symmetric   0.00 mV             32.36 mV
slow_cold  1.65 V  one input   0.56 mV             32.61 mV
fast_hot   1.0 V   one input   19.33 mV            44.11 mV
fast_hot   1.0 V   symmetric   0.00 mV             29.98 mV
fast_hot   1.65 V  one input   0.59 mV             30.08 mV
=========  ======  ==========  ==================  ===================

With in_n held at vcm and in_p moved alone, peak_offset fails its row of 45 mV at
vcm = 1.0 V at typical and at slow_cold, and holds at fast_hot by 0.9 mV. At typical
it holds at every point from 1.1 V (35.41 mV) to 2.1 V (31.11 mV). At 1.65 V
one-input drive moves the peak by under 1 mV at every corner. The peak moves as far
without mismatch as the mean of the samples, so the shift is systematic and not a
wider spread. One-input drive moves the bump pair's common mode by dV/2 while the
replica stays at vc, and the bump's current likely follows the common mode once the
tails near the edge of saturation. That cause was not traced. The other profile rows
held at every point of these runs, and the step bench was not run with one-input
drive.

9. Profile bench
----------------

signoff's profile and asym benches ramp dV from -1 V to 1 V in 40 ms after a 2 ms
hold at -1 V, at reltol = 1e-5. The matching budget's bench and the CACE profile
testbench use the same ramp and options.

9.1 Operating point
~~~~~~~~~~~~~~~~~~~

At slow_cold the operating point at dV = -1 V does not converge in DC at
reltol = 1e-5. On the extracted netlist Newton's method, gmin stepping and source
stepping all failed, also from a .nodeset of every node of a settled run, with
itl1 up to 5000 and with gminsteps and srcsteps of 100, because the nodes inside
the comparator's series stacks carry femtoamperes there. At reltol = 3e-4 it
converges by gmin stepping. ngspice then fell back to a short transient from zero,
which signoff notes, and that start left starved nodes off their DC values. With
every node set by .ic from a separate DC solution at reltol = 3e-4, the slow_cold
surround read 26.99 % on the same ramp, against 26.70 % from the fallback.

The ramp benches therefore set rshunt = 1e14, which puts 100 Tohm from every node to
ground. With it the operating point converges by gmin stepping at every corner and
mismatch sample of the whole run, and signoff's note is gone. In DC at slow_cold and
dV = -300 mV it moves iout by 0.03 pA and the supply current by 7 pA, and on the
ramp from one .ic start it moves the surround by 0.005 %. rshunt = 1e15 left the
second asym run at slow_cold (vdc below vc) on the fallback, and 1e16 and 1e18
left the profile at slow_cold on it. A test runs both benches on the schematic at
slow_cold and fails where the fallback is taken.

9.2 Points of the ramp
~~~~~~~~~~~~~~~~~~~~~~

The ramp takes a point every 2 mV of dV. Against a point every 1 mV, with the
operating point of section 9.1, no figure of any corner or mismatch sample of the
profile and asym benches on the extracted netlist moved by more than 0.02 % (two
runs each of ``signoff sim signoff/cosine.toml profile`` and ``asym``, 123 and 3
runs). A run takes about half the time, for example 1.4 s against 2.0 s at typical.

9.3 Lag of the ramp on the left flank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The profile at typical rises by about 20 pA on its left flank only, with 26.571 nA
at dV = -500 mV, 26.592 nA at -460 mV and 26.570 nA at -450 mV on the extracted
netlist, while the right flank is monotonic. A DC sweep and single operating
points at the same inputs give a monotonic flank, with 26.553 nA at -500 mV and
26.523 nA at -460 mV, and agree with the schematic netlist within 0.4 pA, so no
device changes its region there. The rise is a lag of the bump's diode node nbump,
which holds about 137 fF (the gates of the comparator's nbump side, the diodes NDB
and 35 fF of wiring) and is charged only by the bump's few picoamperes after the
hold at -1 V. At -460 mV the ramp leaves nbump 66 mV below its DC value, so the
comparator sinks 12 pA instead of 83 pA. When nbump catches up near -450 mV the
sink returns and the flank falls. On the right flank the diodes discharge any
excess with a current that grows exponentially, so nbump follows within a few mV.
These runs were made at typical with a point every 1 mV. A ten times finer time
step left the figures within 0.1 pA, a ramp of 4 s instead of 40 ms matched the DC
sweep within 0.2 pA, and a ramp from +1 V to -1 V moved the rise to the right
flank (26.593 nA at +460 mV). The wiring raises the rise from 17.1 pA on the
schematic to 27.8 pA on the extracted netlist. The same lag holds iout about
15 pA above its DC value at -400 mV and below it at +400 mV, on surround lobes of
about 1.1 nA. How far it moves the surround rows was not measured, since no DC
profile of the whole cell was set beside the ramp's figures.

9.4 Whole run with the new start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole run of commit a22629f, in CI's run on a fresh clone, took no fallback at
any corner or sample. Its worst figures are set beside those of the whole run of
commit 9d83996, the last with the fallback, in the following table. The rows read
at typical and fast_hot moved by less than 0.03 % in any sample. The slow_cold
figures moved by up to 1.4 %, the surround deeper and the centre peak lower,
because the start now lies at the DC operating point.

====================  ===========================  ===========================  ========
Row                   Before                       After                        Change
====================  ===========================  ===========================  ========
supply_current        0.36461 uA (fast_hot)        0.36462 uA (fast_hot)        +0.003 %
fwhm                  232.14 mV (slow_cold)        231.67 mV (slow_cold)        -0.20 %
peak_offset           27.562 mV (slow_cold)        27.563 mV (slow_cold)        +0.004 %
centre_peak           4.0598 nA (typical)          4.0598 nA (typical)          0
surround              26.704 % (slow_cold)         27.032 % (slow_cold)         +1.23 %
surround_mismatch     15.068 % (slow_cold, 36)     15.224 % (slow_cold, 36)     +1.04 %
fwhm_mismatch         191.36 mV (slow_cold, 37)    190.78 mV (slow_cold, 37)    -0.30 %
centre_peak_mismatch  2.4586 nA (slow_cold, 37)    2.4444 nA (slow_cold, 37)    -0.58 %
settling              17.623 us (slow_cold)        17.623 us (slow_cold)        0
vdc_asymmetry         2.5323 (slow_cold)           2.5321 (slow_cold)           -0.01 %
====================  ===========================  ===========================  ========
