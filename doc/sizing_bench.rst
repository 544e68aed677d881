Sizing benchmark
================

1. Method
---------

The bump cell is sized for a FWHM of 250 mV at tt with a tail current of 100 nA
and S = 0.5 in two ways. Both search the same four variables (pair W and L, and W
and L of the unit device of the loads and the correlator) for the least gate area.
W runs from 0.3 to 40 um, the pair's L from 0.45 to 10 um and the unit's L from 1 to
10 um, and every size is drawn on the 0.01 um grid. The loads are four fingers and
each correlator device one finger of the unit, and the bias mirror stays at
0.3/8 um.

The model-based sizing is ``nemora size`` as it stands. It runs COBYLA on the fitted
EKV model and calls no ngspice run during its search.

The ngspice search runs optuna's TPE sampler with sampler seed 1 over the logarithm
of each variable, and every proposed point is rounded onto the grid before it is
simulated. Each trial is measured in ngspice, and its constraint values are handed
to the sampler through ``Trial.set_constraint``, which is the constraint interface
of optuna 5.1.0. A point that rounds onto sizes already simulated would reuse their
figures, but in this run every trial gave new sizes.

Both results are measured by the same ngspice procedure. The bench of ``nemora
predict`` sweeps dV from -0.6 to 0.6 V in 2 mV steps with iout held at vout. At
every corner one nominal run gives the FWHM and the peak, and one run for each
mismatch seed from 1 to 16 gives the position of the peak. The offset is
abs(mean) + 3 sigma of these 16 positions, with the sample deviation. The same
seeds are used for every trial and for the model's result.

The constraints are those of the model sizing and are given in the following table.
The model sizing also holds the loads at an inversion coefficient of 0.5 or less,
which is a validity bound of its model, so the ngspice search does not apply it.

===========  ======  ======  ======  ===============  ===============
Corner       Model   VDD     Temp    FWHM             Offset
===========  ======  ======  ======  ===============  ===============
typical      tt      3.3 V   27 C    245 to 255 mV    45 mV or less
slow_cold    ss      3.0 V   -40 C   120 to 400 mV    45 mV or less
fast_hot     ff      3.6 V   85 C    120 to 400 mV    45 mV or less
===========  ======  ======  ======  ===============  ===============

A trial whose ngspice run fails is infeasible and is counted, and the command exits
non-zero after its tables. A trial whose curve does not fall to half its peak on
both sides within the sweep is also infeasible and is counted as unmeasured. A
failed run while measuring the model's result stops the command at once.

2. Run
------

Both methods ran in one command, which took 15 min 59 s of wall time.

    python3 -m nemora.sizing_bench -j 4 --trials 200 --seeds 16

The machine has 8 cores, of which 4 worker processes were used, each running one
single-threaded ngspice-45 run at a time. Trials run one after another and the 51
runs of a trial go through the 4 workers. Other work shared the machine during the
run (a load average of 2.5 before it started), so the times are indicative. The
command used Python 3.11.7 and optuna 5.1.0.

3. Results
----------

The search figures and the sizes reached by the two methods are given in the
following table. The check runs of the model's result are not part of its search.
The benchmark ran on the device fits of two widths (0.3 and 3 um). On the present
fits, which add a width of 1 um (Device fits and the fit check, section 1), the
model sizing gives 12.44 um2 with a unit of 0.36/1 um, and the benchmark was not run
again.

=================================  ===================  ===================
Item                               Model                ngspice search
=================================  ===================  ===================
ngspice runs in the search         0                    10200
Wall time of the search            6.1 s                949.0 s
Mean wall time of one ngspice run  none                 0.351 s
Runs to measure the result         51, in 2.8 s         none beyond search
Gate area                          12.56 um2            15.07 um2
Pair NIN1/NIN2                     0.3/5.53 um          0.33/5.53 um
Unit of loads and correlator       0.37/1 um            0.3/1.84 um
Meets every constraint, 16 seeds   no                   yes
=================================  ===================  ===================

The mean run time covers one ``sim.run`` call and the reading of its curve, with
four runs in parallel. Of the 200 trials, 36 were feasible, 11 had an unmeasured
curve and none had a failed ngspice run. The first feasible trial came between
trials 21 and 40, and the best was trial 178.

The ngspice figures of both results at every corner are given in the following
table. The mean and sigma are those of the peak position over the 16 seeds, and the
load IC is taken from the device fits at half the tail current.

==========  ========  =======  =======  =======  ========  =======  ========  ======
Corner      Result    FWHM     Peak     Mean     Sigma     Offset   Load IC   Met
                      (mV)     (nA)     (mV)     (mV)      (mV)
==========  ========  =======  =======  =======  ========  =======  ========  ======
typical     model     250.8    12.687   +0.48    15.69     47.5     0.359     no
slow_cold   model     219.0    12.458   +0.43    16.53     50.0     0.490     no
fast_hot    model     279.3    12.874   +0.51    15.17     46.0     0.288     no
typical     ngspice   250.7    12.603   +0.43    13.74     41.7     0.809     yes
slow_cold   ngspice   221.7    12.458   +0.36    14.27     43.2     1.081     yes
fast_hot    ngspice   277.6    12.726   +0.48    13.43     40.8     0.665     yes
==========  ========  =======  =======  =======  ========  =======  ========  ======

The model's result meets its FWHM limits in ngspice but breaks the offset limit on
the 16 seeds at all three corners, by 1.0 to 5.0 mV. Section 4 shows that these
seeds read high. For the same sizes the model itself gives a
sigma of 11.07 mV and an offset of 33.2 mV at tt, from ``python3 -m nemora size bump
--fwhm 0.25 --ib 100n --root DIR``. The 16 seeds read a sigma 42 % above that.

The ngspice result meets every constraint with 1.8 to 4.2 mV of offset margin. It
is 20 % larger than the model's result, and its loads lie above IC 0.5 at all three
corners, so it is outside the range in which the model may be used.

4. Scope of the comparison
--------------------------

The comparison covers one target, one sampler seed and one trial count. Both results
are judged by the same nominal runs and the same 16 seeds. The ngspice search chose
its sizes on these seeds, so its offset figures are not independent of the choice.
With 16 samples the sample sigma has a relative spread of about 18 %, which moves
the offset by about 7 to 9 mV, more than the margin of either result.

Both results were therefore measured again on 200 seeds that neither method saw,
with ``nemora predict bump --mc 200 --seed 201`` (the optuna result from a record of
its sizes, written for this run only), and the model's result also on seeds 1 to 200
(``--seed 1``). The offsets are given in the following table.

==========  =================  ==================  =================  ===================
Corner      Model, seeds 1     Model, seeds 201    Model's own        ngspice search,
            to 200 (mV)        to 400 (mV)         figure (mV)        seeds 201 to 400
==========  =================  ==================  =================  ===================
typical     36.9               35.1                33.2               29.0
slow_cold   39.3               37.5                34.6               30.4
fast_hot    35.4               33.5                32.3               28.2
==========  =================  ==================  =================  ===================

On 200 seeds the model's result meets the offset limit at every corner with 5.7 to
11.5 mV to spare, and the seeds 1 to 16 read high for both results. The search's
result carries more margin than it needs, which is part of its larger area. The
model's sigma lies 4 to 12 % under that of the 200-seed sets.

The following were not compared: other FWHM targets or tail currents, other
samplers, sampler seeds or trial counts, the model sizing with its offset bound
tightened, and any layout or extracted netlist. The load IC of the ngspice result
was computed from the fits, but the model's figures for those sizes were not.
