nemora_sine
===========

1. Design
---------

nemora_sine gives an odd, sine-like output current against the differential input
dV = in_p - in_n, as the sine approximation circuit of the reference paper (Gabor
Logon Circuits, section 2.1) does. A Delbrueck bump sets the envelope and a tanh
pair on the bump's current splits it in the ratio of the input limbs, so the output
carries a positive lobe on the side where in_p is higher and a negative lobe on the
other, both inside the bump's envelope, about a DC level.

The bump is the one of nemora_bump with a longer pair. The nMOS pair NIN1/NIN2, each
device two series halves A and B, sits on the tail NTAIL and splits the tail current
Ib into the limb currents I1 and I2. The pMOS diode loads PL1 and PL2 turn them into
gate voltages, and a correlator of two swapped stacks (PCA1 on bl1 under PCA2 on bl2,
PCB1 on bl2 under PCB2 on bl1) sources the bump current

    Ibump = S I1 I2 / (I1 + I2)

into the diode NDB. The pMOS devices PM1 and PM2, fingers of the loads' unit, copy
the limbs into the nMOS diodes NX1 and NX2, whose gate voltages drive the nMOS pair
NT1/NT2. Its tail NTT mirrors Ibump from NDB. In weak inversion of NX and NT the pair
splits Ibump as the input pair splits Ib. NT1's current comes back through the pMOS
mirror PO1/PO2 into iout, and NT2 sinks its own from iout, so

    Iout - Idc = Ibump (I1 - I2) / (I1 + I2) = S Ib t (1 - t^2) / 4,

with t = (I1 - I2) / Ib. This is the paper's sech^2 times tanh law when the input
pair is in weak inversion, t = tanh(dV / 2 n UT). The lobes then peak at
t^2 = 1/3, where they are 2 / (3 sqrt 3) of S Ib / 4 high (4.81 nA for S = 0.5 and
100 nA), at dV = +-1.317 n UT, and each is 2.386 n UT wide at half its height. The
height holds at any inversion of the input pair, because it depends on t only. A
wider lobe needs the pair in moderate or strong inversion, where t grows more
slowly with dV.

The DC level is made by a pair, as in the paper. NDC mirrors ibias into the pMOS
diode PDC of four fingers, and one finger PDT feeds the pair PDA/PDB. Both of its
gates are on vc, so the pair sits at balance at every corner and supply, and PDA's
half, Ib / 8, is the DC level. The paper holds the DC pair's inputs at vdd/2. The cell
ties them to vc instead, for the reason given in row R9 of the design review: a
level referenced to vdd/2 moves by 150 mV against the inputs over the supply range.
The zero crossing is where the copies of the two limbs are equal, dV = 0 for a
matched cell. The benches hold the inputs' common mode at vc, which is then the
input level of the zero crossing, as the paper's Vc is.

Every current of the cell is mirrored from the diode NBIAS, which sinks the ibias
reference. The cell's pins are listed in the following table.

=======  ======  ===================================================================
Pin      Kind    Function
=======  ======  ===================================================================
vdd      supply  3.3 V supply
vss      supply  ground and substrate
in_p     input   differential input V1
in_n     input   differential input V2
vc       input   centre voltage of the inputs, and the input of the DC offset pair
ibias    input   bias reference, 100 nA sunk into the diode NBIAS
iout     output  DC level plus the sine profile, into a node held near vdd/2
=======  ======  ===================================================================

2. Model
--------

The model (nemora/sine.py) is built on the device fits of the characterisation and
on the vector EKV solvers that the cosine cell's model also uses (nemora/circuit.py).
At each dV of a -1 to 1 V sweep in 2 mV steps:

1. The input pair's limbs follow from its EKV currents, its common source solved so
   that I1 + I2 is NTAIL's copy of ibias. Each pair device is its two halves in
   series.
2. The bump current is the bump model's correlator law. Each stack carries half of
   S I1 I2 / (I1 + I2), every device's current at its load's gate scaling its input.
   The law keeps S, so a law that loses it is off by that factor.
3. The copies PM1 and PM2 carry their devices' currents at the loads' gates, and NX1
   and NX2 turn them into gate voltages.
4. The pair NT1/NT2 and its tail NTT are solved together for their common source,
   with NTT's reverse current, so that a tail close to the edge of saturation gives
   less than its mirror.
5. The output is Idc plus PO2's copy of NT1's current less NT2's.

The sweep's figures come from the same measurement (nemora/measure.py) as the
ngspice sweep bench's: the DC level from the sweep's ends, each lobe's height and
position from a parabola through its extreme sample, its width from its half-height
crossings, and the zero crossing between the lobes.

The zero crossing's spread under mismatch is abs(mean) + 3 sigma. Each device's VT
and beta are shifted by one Pelgrom sigma of the fitted AVT and Abeta, the move of
the crossing is read from the output at and beside the crossing, and the moves add
in squares. The model has no channel-length modulation, so it misses the systematic
crossing that the output mirror leaves (its two drains sit at different voltages).
On the record sized on the earlier fits CACE's testbench put it at -2.9 mV at tt
(section 7).

3. Sizing
---------

``nemora size sine --fwhm 0.25 --ib 100n`` (``--s`` sets S, 0.5 by default) sizes the
cell for the least layout box. The box is estimated from the footprints of the
cosine cell's layout structures (stacks on one diffusion, rows of chains, the
channels between them), with the channel heights taken from one plan drawn at the
start of each pass. The sizing reads the sized bump (designs/bump.json) for its
first start, and the limits of the specification's rows for the lobe width range,
the lobe height, the offset and the supply current. Its constraints are given in
the following table. Each holds at typical, slow_cold and fast_hot on the model.

============================  ============================================================
Constraint                    Limit
============================  ============================================================
Lobe width at typical         the target within 2 %, both lobes
Lobe width                    120 to 400 mV at plus and minus 3 sigma, both lobes (the
                              fwhm row)
Lobe height                   1 nA or more at minus 3 sigma, both lobes (the centre_peak
                              row)
Zero crossing                 abs(mean) + 3 sigma at most 45 mV (the peak_offset row), held
                              10 % under it on the model
DC level                      above the negative lobe's depth at 3 sigma of their
                              difference, so that iout stays a sourced current
Supply current                2 uA or less (the supply_current row)
Loads                         inversion coefficient at half the tail current at most 0.5
Tanh tail                     NTT's drain 4 UT or more over vss at the zero crossing
Sizes                         W 0.3 to 12 um, L 1 to 10 um
============================  ============================================================

The sigmas are the model's mismatch budget. Each device's VT and beta are shifted by
one Pelgrom sigma of the fitted AVT and Abeta, the change of every figure is read
from the whole sweep, and the changes add in squares. The budget of the DC level's
headroom is taken on the difference itself, because the bias mirror moves both.

The search is the same one as the cosine cell's (nemora/search.py). Each pass holds
the mismatch slopes and the box's footprint of its start point, moves every
size by at most 35 % (0.3 in the logarithm), and runs scipy's COBYLA on the
logarithms of the eighteen sizes. The passes end once the area settles with every
margin met. The result is rounded onto the 0.01 um grid, to the nearest step first
and then every size up, and checked with fresh slopes. Four starts run, one process
each: the sized bump's unit and tail with a pair four times as long in two halves,
and three starts with larger copies and diodes of one, two and four copy fingers. A
width under the weak-inversion floor (2.386 n UT with the least fitted n at tt) stops
before the search. A target or an input that cannot be used stops with a message,
and nothing is written.

The command writes designs/sine.json, the netlist cells/nemora_sine.spice, the xschem
schematic xschem/nemora_sine.sch with its symbol, and the CACE datasheet
cace/nemora_sine.yaml. CI runs it and holds the written views to the committed
ones. The run took 45 s with ``-j 8`` on eight cores.

The present record was sized again after the device fits took a third width of
1 um (Device fits and the fit check, section 1).

4. Sized cell
-------------

The sizes of ``nemora size sine --fwhm 0.25 --ib 100n`` are given in the following
table. The start with four copy fingers gave the least box, 1226.4 um2 in the
arrangement with three pMOS rows, with 289.4 um2 of gate (24 %). The box is that of
the plan the layout generator would draw. The cell has not been drawn, checked or
extracted.

================  =================================  ============
Device            Size                               Gate area
================  =================================  ============
NIN1A to NIN2B    0.3/9.64 um                        2.89 um2 each
NBIAS, NTAIL,     0.35/7.07 um                       2.47 um2 each
NDC
PL1, PL2          four fingers of 2.43/1.96 um       19.05 um2 each
PCA1 to PCB2      one finger of 2.43/1.96 um         4.76 um2 each
PM1, PM2          four fingers of 2.43/1.96 um       19.05 um2 each
NDB, NTT          1.11/5.79 um                       6.43 um2 each
NX1, NX2          3.44/10 um                         34.40 um2 each
NT1, NT2          6.51/4.74 um                       30.86 um2 each
PO1, PO2          2.53/3.83 um                       9.69 um2 each
PDC               four fingers of 0.71/2.77 um       7.87 um2
PDT               0.71/2.77 um                       1.97 um2
PDA, PDB          0.59/2.14 um                       1.26 um2 each
================  =================================  ============

Most of the gate goes to the devices of the zero crossing's budget. A copy, a
diode, a load or a tanh device moves the crossing by a share of its own offset that
grows as the pair moves into strong inversion, because t then grows slowly with dV.
The binding constraints are the tanh tail's headroom at fast_hot and the DC level's
headroom over the negative lobe at slow_cold, each about 1 % inside its limit, so
the DC leg is sized by that headroom. The lobe width at typical (245.1 mV) sits at
the lower edge of its band, and the zero crossing at slow_cold (39.6 mV) lies 1.3 mV
under the 40.9 mV that the sizing holds on the model.

5. Figures
----------

The model's figures from the sizing run are given in the following table. The
sigmas are the model's budget, before the factor of the constraints. The lobe sigma
is the positive lobe's, the larger of the two, as the written record holds it.

==========  ==========  ===========  ==========  ===========  ===========  ========  ========
Corner      Lobe        Lobe at      Lobe width  Zero, 3      Lobe sigma   DC level  Supply
            height                               sigma
==========  ==========  ===========  ==========  ===========  ===========  ========  ========
typical     6.138 nA    +-163.3 mV   245.1 mV    34.7 mV      0.80 nA      12.50 nA  0.352 uA
slow_cold   6.534 nA    +-152.5 mV   229.8 mV    39.6 mV      1.02 nA      12.50 nA  0.353 uA
fast_hot    5.923 nA    +-175.6 mV   264.4 mV    32.1 mV      0.67 nA      12.50 nA  0.352 uA
==========  ==========  ===========  ==========  ===========  ===========  ========  ========

The ngspice figures of the sweep bench (benches/sine.sp, on the schematic netlist)
come from ``nemora predict sine`` and ``nemora predict sine --corner slow_cold`` and
``--corner fast_hot``, each with ``-j 2``. They are set beside the model's in the
following table.

==========  =========  =================  =================  =================  =================
Corner      Source     Positive lobe      Positive width     Negative lobe      Negative width
==========  =========  =================  =================  =================  =================
typical     model      6.138 nA           245.1 mV           6.138 nA           245.1 mV
typical     ngspice    6.206 nA           244.3 mV           6.048 nA           241.5 mV
slow_cold   model      6.534 nA           229.8 mV           6.534 nA           229.8 mV
slow_cold   ngspice    6.425 nA           221.8 mV           6.331 nA           220.2 mV
fast_hot    model      5.923 nA           264.4 mV           5.923 nA           264.4 mV
fast_hot    ngspice    6.204 nA           267.6 mV           5.877 nA           261.2 mV
==========  =========  =================  =================  =================  =================

The negative lobe reads 1.5 to 5.3 % under the positive one in ngspice, since the
output mirror PO1/PO2 runs at unequal drain voltages, which the model does not see.

6. Prediction check
-------------------

``nemora predict sine`` holds the model's height and width of each lobe against the
sweep bench at tt, each within 25 %, and prints ``predict: PASS`` or
``predict: FAIL`` as its last line. On the present record it gave errors of -1.1 %
and +0.4 % on the positive lobe's height and width, and +1.5 % and +1.5 % on the
negative lobe's. At the other corners (``--corner``) the errors stay within 4.5 %,
the largest being the positive lobe's height at fast_hot (-4.5 %).

The planted fault ``s_factor_dropped`` drops S from the correlator law that the bump
and the sine cell's models share. The sine cell's model then reads both lobes
about twice as high (+90.2 % and +95.2 % against ngspice on the present record, in a
run of ``nemora predict sine -j 2`` on the patched copy), so the check fails.
signoff's faults check runs ``nemora predict sine`` on the patched copy as its entry
``s_factor_dropped_sine`` and expects ``predict: FAIL``.

In weak inversion the model follows the hand calculation of section 1 within 3 % on
the height, position and width of both lobes (tests/test_sine.py, at a 10 pA tail
with a wide pair).

The model's mismatch budget is set beside the kit's mismatch samples by
``nemora predict sine --mc 40 --seed 1``, which runs the sweep bench once for each
seed at every corner. The runs with seeds 1 to 40 and 41 to 80 (``--seed 41``), each
with ``-j 2``, gave the following figures for the zero crossing.

==========  ===========  =============  ==============  ===========  ==============  ==============
Corner      Model sigma  Seeds 1 to 40  Seeds 41 to 80  Model        Seeds 1 to 40   Seeds 41 to 80
            (mV)         sigma (mV)     sigma (mV)      offset (mV)  offset (mV)     offset (mV)
==========  ===========  =============  ==============  ===========  ==============  ==============
typical     11.58        11.82          13.89           34.7         36.3            45.2
slow_cold   13.21        12.97          15.30           39.6         41.3            48.5
fast_hot    10.70        11.09          13.03           32.1         35.0            44.8
==========  ===========  =============  ==============  ===========  ==============  ==============

The model's sigma lies between the two sets at slow_cold and under both at typical
and fast_hot. A 40-sample estimate of sigma spreads by about 11 % (one sigma). The
first set reads 41.3 mV at slow_cold, over the 40.9 mV that the sizing holds on the
model but inside 45 mV. The second set reads 48.5 mV at slow_cold and 45.2 mV at
typical, both over the 45 mV limit, and 44.8 mV at fast_hot. The 10 % margin on the
model covers the systematic crossing of the output mirror but not that spread. The
case is kept as the listed miss nemora:miss:sine_zero_seeds_41_80.

The same runs give the sigma of the other figures. Over seeds 1 to 40 the model read
the lobes' heights 6 to 13 % high, their widths 5 to 31 % high and the DC level 14
to 16 % low. Over seeds 41 to 80 it read the lobes' heights 6 to 19 % low, their
widths from 10 % low to 1 % high and the DC level 19 to 22 % low. The constraints
scale the budget's sigmas of the lobes and the DC level by 1.2, a factor set from a
run with seeds 1 to 40 on an earlier record of the cell. On the present record both
sets put the sigma of the DC level's headroom over the negative lobe, which its
constraint reads, at 1.13 to 1.19 times the model's, inside that factor. Over seeds
41 to 80 the sigma of the lobes' heights reaches 1.24 times the model's and that of
the DC level 1.28 times, over it.

7. Datasheet
------------

cace/nemora_sine.yaml holds the height and width of each lobe and the zero crossing
as CACE parameters, each with the model's tt figure as its typical value and the
specification's rows as its limits. Its testbench (cace/templates/sine_dc.sch)
instantiates the cell's symbol, holds vc at the common mode, sweeps dV from -1 to
1 V in 1 mV steps at tt and measures the figures as the sweep bench does. The zero
crossing that it measures is the systematic one only, since the bench has no
mismatch. tests/test_sine_sheet.py runs the testbench in plain ngspice and holds its
figures to those of the sweep bench within 3 %.

CACE 2.13 was run on the committed sheet with
``cace cace/nemora_sine.yaml --source schematic -j 1 --parallel-parameters 1`` and
measured the figures in the following table, all inside their limits. These figures
were taken on the record sized on the earlier fits (two fitted widths) and were not
run again on the present record.

=========================  ==========  ===============  ==============
Parameter                  Measured    Model at tt      Limits
=========================  ==========  ===============  ==============
Positive lobe height       6.042 nA    6.007 nA         1 nA or more
Negative lobe depth        5.871 nA    6.007 nA         1 nA or more
Positive lobe width        244.6 mV    245.0 mV         120 to 400 mV
Negative lobe width        241.6 mV    245.0 mV         120 to 400 mV
Zero crossing              -2.898 mV   0.0 mV           -45 to 45 mV
=========================  ==========  ===============  ==============
