Device fits and the fit check
=============================

1. Device fits
--------------

``nemora char`` sweeps single sg13_hv_nmos and sg13_hv_pmos devices in ngspice
and fits a charge-based (EKV) model to each curve. Every later sizing step reads
these fits from ``tests/cases/char_hv_nmos.json`` and
``tests/cases/char_hv_pmos.json``, whose first field names the command that wrote
them. The files also carry the kit's release heading, sha256 hashes of the hv model
files and the ngspice version.

Each device is swept in saturation with its source at the bulk (the pMOS source and
bulk at vdd). Every voltage and current below is a magnitude measured from the
source. The sweep conditions are given in the following table.

==================  ==============================================================
Item                Value
==================  ==============================================================
abs(VDS)            1.65 V
abs(VGS)            -0.25 V to 2.5 V in 5 mV steps
Widths              0.3, 1 and 3 um
Lengths             0.45, 1, 2, 5 and 10 um
Corners             tt at 27 C, ss at -40 C and 27 C, ff at 85 C and 27 C
Solver options      abstol = 1e-15 A, reltol = 1e-6
==================  ==============================================================

One ngspice run holds all fifteen sizes of one corner and temperature, and the runs go
through a process pool of ``-j`` workers (the core count by default). A curve whose
current falls between two points above 1 pA is refused, and so is a run whose log
shows gmin stepping, source stepping or a transient operating point, because such
points can sit off the curve. With ngspice's default abstol and reltol the
currents of one size moved by up to 0.1 % with the other devices in the deck,
while an abstol of 1e-16 A sent the pMOS sweeps into gmin stepping.

The model of each curve is

    ID = Ispec_sq * W/L * ln(1 + exp((VG - VT0) / (2 n UT)))^2

with UT = kT/q at the run's temperature. n, VT0 and Ispec_sq (the specific current
of W/L = 1) are fitted by Levenberg-Marquardt least squares on ln ID over the points
whose inversion coefficient IC = ID / (Ispec_sq W/L) lies from 0.001 to 10 by the
fit itself, and whose current is at least 1 pA. A fit that misses its own curve by
more than 22 % at any point of that range is refused. The sizing step interpolates
n, VT0 and ln Ispec_sq linearly in ln L between the fitted lengths, and in 1/W
between the two nearest fitted widths. A width outside 0.3 to 3 um takes the figures
of the nearer fitted width.

The width of 1 um was added because the threshold does not follow 1/W between 0.3
and 3 um. With those two widths alone, a pMOS of 0.95/1.44 um (the cosine cell's
replica unit) took a VT0 4.3 mV under its own fit at ss and -40 C, and 3.9 mV under
it at tt, so the model read its current 11 to 14 % high and the cell's ratio r 7 to
11 % high (nemora_cosine, section 7.2).

The fits at tt and 27 C are given in the following table, from
``nemora char --dev sg13_hv_nmos --corners tt,ss,ff`` and
``nemora char --dev sg13_hv_pmos --corners tt,ss,ff``.

========  ======  ==============  ========  ======  ==============  ========
W/L (um)  nMOS n  Ispec_sq (nA)   VT0 (V)   pMOS n  Ispec_sq (nA)   VT0 (V)
========  ======  ==============  ========  ======  ==============  ========
0.3/0.45  1.246   417.1           0.601     1.413   88.1            0.542
0.3/1     1.185   319.5           0.609     1.448   97.3            0.596
0.3/2     1.205   286.5           0.586     1.453   94.4            0.610
0.3/5     1.225   218.7           0.569     1.453   89.9            0.616
0.3/10    1.237   155.6           0.565     1.451   87.6            0.617
1/0.45    1.262   358.7           0.589     1.399   84.7            0.574
1/1       1.225   283.4           0.592     1.434   87.6            0.621
1/2       1.246   196.2           0.568     1.438   83.6            0.633
1/5       1.262   150.7           0.549     1.438   79.9            0.639
1/10      1.270   139.0           0.543     1.435   77.3            0.639
3/0.45    1.268   370.2           0.588     1.395   81.8            0.580
3/1       1.234   205.7           0.593     1.429   83.5            0.625
3/2       1.257   175.3           0.567     1.432   79.4            0.636
3/5       1.271   155.0           0.545     1.431   75.4            0.641
3/10      1.277   148.9           0.538     1.431   74.1            0.642
========  ======  ==============  ========  ======  ==============  ========

The rms error of the fits on ln ID is 0.025 to 0.070 for the nMOS and 0.025 to
0.034 for the pMOS over all corners. The slope factor of these devices falls as the
gate voltage rises, so the fitted n, which is a mean over IC = 0.001 to 10, lies 6
to 12 % under the slope between two sweep points in weak inversion. For the
0.3/1 um nMOS at tt the sweep points at IC = 0.001 and 0.01 give n = 1.320 against
the fitted 1.185, and for the 3/2 um pMOS they give 1.548 against 1.432. The test
of this comparison holds the two within 15 %. Each fit also carries a table of
gm/ID against IC at eleven points from 0.001 to 100, read from the sweep by central
differences beside the value of the fit.

Mismatch is drawn from the kit's section mos_tt_mismatch at 27 C, with one ngspice
run for each seed from 1 to 100 and one device of each area in every run. Each
sample is fitted for VT0 and Ispec_sq with n held at the nominal fit of its area,
and the current factor is Ispec_sq over its nominal value. Pelgrom's A of each
figure is fitted through the origin against 1/sqrt(W L), with each area weighted by
its relative error. The figures of the same two runs are given in the following
table.

=========================  ===========  ===========
Figure                     nMOS         pMOS
=========================  ===========  ===========
sigma(VT), 0.3/1 um        12.12 mV     7.90 mV
sigma(VT), 1/2 um          5.01 mV      3.25 mV
sigma(VT), 3/3 um          2.44 mV      1.57 mV
AVT, fitted                6.99 mV um   4.54 mV um
AVT, kit's delvto          7.0 mV um    4.5 mV um
Abeta, fitted              0.62 % um    0.64 % um
kit's factuo               0.5 % um     0.4 % um
=========================  ===========  ===========

The kit's mismatch section also draws W and L (3 nm each), so Abeta is more than
factuo alone.

One run of ``nemora char`` took 4.5 s for the nMOS and 4.3 s for the pMOS with six
workers, and 9.2 s for the nMOS with two, before the width of 1 um was added; with
it, both commands took 8.1 s together on eight workers. Two runs of each command wrote identical
files.

2. Fit check
------------

``nemora fitcheck`` compares the device fits with ngspice on a stand-alone current
correlator of each device at tt and 27 C. The pMOS correlator is checked by
default, ``--dev sg13_hv_nmos`` checks the nMOS correlator and ``--dev all`` checks
both. The fit file defaults to the committed file of the device checked.

In the pMOS correlator two diode-connected devices of 6/1.5 um in two fingers, as
in the cosine cell's bump, carry I1 and I2. One series stack of two pMOS devices
has its lower gate on the I1 diode and its upper gate on the I2 diode, and its drain
is held at 1.65 V by an ammeter. Each stack position is a set of 2/2 um units in
parallel, so its W/L is S times the diode's (two units for S = 0.5, four for S = 1).
A single stack is used rather than the cell's two swapped stacks, because a single
stack in moderate inversion is not symmetric, so the two orders of unequal currents
give different outputs. The swapped pair of the cell is the mean of the two orders.

The prediction of the fitted model takes the diode gate voltages from the fit at
3/1.5 um, then solves the stack for its middle node with the forward and reverse
form

    ID = Ispec_sq * W/L * (F((VP - VS)/UT) - F((VP - VD)/UT)),  F(v) = ln(1 + exp(v/2))^2

where VP = (VG - VT0)/n and every voltage is taken from the bulk. The law
Iout = S I1 I2 / (I1 + I2) is compared as well. A case passes when both the fitted
model and the law lie within 10 % of ngspice. The sizing step must predict the cell
within 25 % of ngspice, so a 10 % share for the correlator leaves 15 % for the
input pair and the rest of the cell.

The check prints one line for each case and a final line that starts with
``fitcheck: PASS`` or ``fitcheck: FAIL``, and exits non-zero on any case outside
10 %. With ``--dev all`` the cases of each device follow a line that names it
(``sg13_hv_pmos correlator``), and the final line covers all twelve cases. A missing
or garbled fit file, fits made from other kit model files, a device other than the
two, a missing ngspice or a failed run also end in ``fitcheck: FAIL`` and a
non-zero exit.

The figures of ``nemora fitcheck`` on the committed fits are given in the following
table.

====  ======  ======  =============  ==========  ==========  ========
S     I1      I2      ngspice        EKV stack   Law         Result
====  ======  ======  =============  ==========  ==========  ========
0.5   10 nA   40 nA   3.800 nA       -3.1 %      +5.3 %      pass
0.5   40 nA   10 nA   3.724 nA       -4.3 %      +7.4 %      pass
0.5   25 nA   25 nA   5.875 nA       -3.7 %      +6.4 %      pass
1     10 nA   40 nA   7.600 nA       -3.1 %      +5.3 %      pass
1     40 nA   10 nA   7.447 nA       -4.3 %      +7.4 %      pass
1     25 nA   25 nA   11.751 nA      -3.7 %      +6.4 %      pass
====  ======  ======  =============  ==========  ==========  ========

The law reads 5 to 7 % high. The diodes run at IC = 0.03 to 0.12, where the current
is no longer an exponential of the gate voltage, and the fitted model follows most
of that. The planted fault ``tests/faults/fit_law_s_dropped.patch`` removes
S from the law. It then reads +110 to +115 % at S = 0.5, and the check ends in
``fitcheck: FAIL, 3 of 6 cases outside 10 %``. At S = 1 the fault cannot show,
which is why the check also runs at S = 0.5.

3. nMOS correlator
------------------

The nMOS correlator is sized like the cosine cell's comparator, whose diodes and
stack units are 5.6/5.6 um sg13_hv_nmos. Each diode is 11.2/5.6 um in two fingers,
fed from vdd by I1 or I2, with its source and bulk at vss. The stack runs from the
output node down to vss with both bulks at vss, and each position is a set of
5.6/5.6 um units in parallel (one unit for S = 0.5, two for S = 1). The output is
held at 1.65 V by an ammeter, as in the pMOS correlator, and the prediction and the
10 % limit are the same.

Both widths lie above the fitted 3 um, so the model takes the figures of the 3 um
fits, and L = 5.6 um is interpolated between the fits at 5 and 10 um. At that size
the fit gives n = 1.272, VT0 = 0.544 V and Ispec_sq = 154.0 nA, so the diodes run at
IC = 0.03 to 0.13. Because the diode fingers and the stack units are the same size,
the fitted model gives exactly the law at equal currents, and those cases test only
the law against ngspice.

Started from 0 V on its diode gates, ngspice needed gmin stepping for the nMOS
operating point, which the check refuses. The nMOS deck therefore sets both diode
gates to 0.5 V with ``.nodeset`` as a first guess. A guess of 0.4 V moved the output
of the first case in its seventh digit.

The figures of ``nemora fitcheck --dev sg13_hv_nmos -j 2`` on the committed fits
are given in the following table.

====  ======  ======  =============  ==========  ==========  ========
S     I1      I2      ngspice        EKV stack   Law         Result
====  ======  ======  =============  ==========  ==========  ========
0.5   10 nA   40 nA   4.099 nA       -0.5 %      -2.4 %      pass
0.5   40 nA   10 nA   4.021 nA       -2.0 %      -0.5 %      pass
0.5   25 nA   25 nA   6.336 nA       -1.4 %      -1.4 %      pass
1     10 nA   40 nA   8.198 nA       -0.5 %      -2.4 %      pass
1     40 nA   10 nA   8.043 nA       -2.0 %      -0.5 %      pass
1     25 nA   25 nA   12.673 nA      -1.4 %      -1.4 %      pass
====  ======  ======  =============  ==========  ==========  ========

The fitted model reads 0.5 to 2.0 % low and the law 0.5 to 2.4 % low.
``nemora fitcheck --dev all -j 2`` gave the figures of both tables and ended in
``fitcheck: PASS, 12 of 12 cases within 10 %``. With the planted fault the law of
the nMOS reads +95 to +99 % at S = 0.5, and the check of both devices ends in
``fitcheck: FAIL, 6 of 12 cases outside 10 %``.
