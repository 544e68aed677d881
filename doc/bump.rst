nemora_bump
===========

1. Design
---------

nemora_bump is the Delbrueck bump of the flow, built as a cell of its own. An nMOS
pair (NIN1, NIN2) on a tail NTAIL, which mirrors the ibias diode NBIAS 1:1, splits
the tail current Ib into the limb currents I1 and I2. The pMOS diode loads PL1 and
PL2 turn them into gate voltages, and a current correlator of two series stacks
with the gate order swapped (PCA1 on bl1 under PCA2 on bl2, and PCB1 on bl2 under
PCB2 on bl1) sources

    Iout = S I1 I2 / (I1 + I2)

into iout, where S is the W/L of a correlator device over the W/L of a load, summed
over the two stacks. The loads and the correlator devices are fingers of one unit
device (four fingers a load, one a correlator device for S = 0.5), so S is a ratio
of finger counts and neither a narrow-width nor a length effect enters the mirror.
In weak inversion the output peaks at S Ib / 4 and its width at half height is
3.53 n UT.

The cell's pins are listed in the following table.

=======  ======  ===================================================================
Pin      Kind    Function
=======  ======  ===================================================================
vdd      supply  3.3 V supply
vss      supply  ground and substrate
in_p     input   differential input V1
in_n     input   differential input V2
ibias    input   tail reference, sunk into the diode NBIAS (100 nA)
iout     output  bump current, sourced into a node held near vdd/2
=======  ======  ===================================================================

2. Model
--------

The model evaluates the correlator law on the device fits of the characterisation
(the EKV fits of sg13_hv_nmos and sg13_hv_pmos in tests/cases). Its steps are:

1. The limb currents follow from the pair's EKV currents, with the common source
   solved so that I1 + I2 = Ib. The pair's inversion level sets the width, which
   grows from 3.53 n UT in weak inversion as the pair moves into moderate inversion.
2. Each load's gate voltage carries its limb current on the load's fit.
3. Each correlator device's current on that gate voltage, over S/2 times the limb
   current, gives the device's gain (exactly 1 for matched units).
4. Each stack carries half of the law with the cell's whole S, on its two devices'
   gains times their limb currents. The law therefore keeps S on both stacks, and a
   law that loses S is off by the factor S on every cell.

The FWHM comes from the two half-height crossings and the peak from a bounded
search. The peak offset is abs(mean) + 3 sigma. Each device of the pair, the loads
and the correlator moves the peak by its share, found by shifting its VT by 1 mV and
its beta by 0.1 % and reading the change of the slope at the peak over the
curvature there. Each share is then scaled by the device's Pelgrom sigma from the
fitted AVT and Abeta, and the shares add in squares. A pair device moves the peak
one for one. On the sized cell a load moves it by 0.82 to 0.94 of its VT shift and a
single correlator device by 0.41 to 0.47, over the three corners. The bias mirror
only scales the bump and has no share.

3. Sizing
---------

``nemora size bump --fwhm 0.25 --ib 100n`` (``--s`` sets S, 0.5 by default) minimises
the summed drawn gate area over four variables: the pair's W and L and the unit's W
and L. The constraints are given in the following table.

=========================  ===================================================
Constraint                 Limit
=========================  ===================================================
FWHM at tt                 the target, within 2 %
FWHM at slow_cold and      120 to 400 mV
fast_hot
Peak offset, every corner  abs(mean) + 3 sigma at most 45 mV
Loads, every corner        inversion coefficient at half the tail current at
                           most 0.5
Sizes                      W at least 0.3 um, pair L 0.45 to 10 um, unit L 1 to
                           10 um, W at most 40 um
=========================  ===================================================

The load bound keeps the correlator where its law holds. The unit's least length of
1 um is there because the fits are taken at one VDS, so the model has no DIBL. With
0.45 um units a sized bump peaked 6 % above the model in ngspice, against 1.5 % for
the present record at 1 um (section 5). The tail mirror is not a variable. It is
held at 0.3/8 um, long enough that its copy of ibias does not depend on the pair's
source voltage.

scipy's COBYLA runs from three fixed starts on the logarithms of the sizes, with
every constraint scaled by its own tolerance. Each result is rounded onto the
0.01 um grid in all 16 ways (each size down or up), and the smallest rounding that
still meets every constraint is kept. A target under the weak-inversion floor of
the pair (3.53 n UT with the least fitted n at tt, 108 mV) stops before the search,
and a search that finds no sizes stops too. In both cases nothing is written.

The command writes designs/bump.json (its first field names the command), the
netlist cells/nemora_bump.spice, the xschem schematic xschem/nemora_bump.sch with
its symbol, and the CACE datasheet cace/nemora_bump.yaml. The run takes about 8 s on
two cores.

The present record was sized again after the device fits took a third width of
1 um (Device fits and the fit check, section 1).

4. Sized cell
-------------

The sizes of ``nemora size bump --fwhm 0.25 --ib 100n`` are given in the following
table. The summed gate area is 12.44 um2.

==============  =========================================  ============
Device          Size                                       Gate area
==============  =========================================  ============
NIN1, NIN2      0.3/5.53 um                                1.66 um2 each
PL1, PL2        four fingers of 0.36/1 um                  1.44 um2 each
PCA1 to PCB2    one finger of 0.36/1 um                    0.36 um2 each
NBIAS, NTAIL    0.3/8 um                                   2.4 um2 each
==============  =========================================  ============

The model's figures from the same run are given in the following table. The loads'
bound at slow_cold and the FWHM at tt are the binding constraints. The offset is
not.

==========  =========  ========  ==========  ===========  ========
Corner      FWHM (mV)  Peak      Sigma (mV)  Offset (mV)  Load IC
==========  =========  ========  ==========  ===========  ========
typical     245.0      12.50 nA  11.14       33.4         0.366
slow_cold   206.8      12.50 nA  11.62       34.9         0.499
fast_hot    279.2      12.50 nA  10.84       32.5         0.294
==========  =========  ========  ==========  ===========  ========

5. Prediction check
-------------------

``nemora predict bump`` holds the model's FWHM and peak current against an ngspice
DC sweep (dV from -0.6 to 0.6 V in 2 mV steps) at tt, each within 25 %. It runs the
sized bump and two fixed test correlators on a 0.3/4 um pair and a 3/1.5 um unit,
one with S = 0.5 (four fingers a load) and one with S = 2 (one finger a load). The
check prints ``predict: PASS`` or ``predict: FAIL`` as its last line. The run of
``nemora predict bump -j 2`` on the present record gave the following figures.

============  ===========  =============  =========  ===========  ============  =========
Cell          FWHM model   FWHM ngspice   Error      Peak model   Peak ngspice  Error
============  ===========  =============  =========  ===========  ============  =========
sized bump    245.0 mV     250.8 mV       -2.3 %     12.50 nA     12.69 nA      -1.5 %
test S=0.5    213.2 mV     204.3 mV       +4.4 %     12.50 nA     12.62 nA      -0.9 %
test S=2      213.2 mV     204.7 mV       +4.1 %     50.00 nA     50.44 nA      -0.9 %
============  ===========  =============  =========  ===========  ============  =========

The planted fault ``s_factor_dropped`` drops S from the law. The model's peak then
reads twice the ngspice peak on the S = 0.5 cells and half of it on the S = 2 cell,
so the check fails on every cell. signoff's faults check runs the check on the
patched copy and expects ``predict: FAIL``.

The model's sigma of the peak position is set beside the kit's mismatch samples by
``nemora predict bump --mc 200 --seed 1``, which runs the same bench once for each
seed at every corner. ``tests/test_bump.py`` holds the model within 25 % of seeds
1 to 40 at tt. The runs with seeds 1 to 200 and 201 to 400 (``--seed 201``), each
with ``-j 2``, gave the following figures.

==========  ===========  ==============  ==============  ===========  ==============  ==============
Corner      Model sigma  Seeds 1 to 200  Seeds 201 to    Model        Seeds 1 to 200  Seeds 201 to
            (mV)         sigma (mV)      400 sigma (mV)  offset (mV)  offset (mV)     400 offset (mV)
==========  ===========  ==============  ==============  ===========  ==============  ==============
typical     11.14        12.36           11.75           33.4         37.1            35.3
slow_cold   11.62        13.19           12.60           34.9         39.6            37.8
fast_hot    10.84        11.86           11.23           32.5         35.7            33.8
==========  ===========  ==============  ==============  ===========  ==============  ==============

The model reads 3.5 to 12 % low, so its offset is not a bound with margin. In this
cell the offset does not bind and the samples stay inside 45 mV. When the offset
binds, the sizing holds it at 45 mV on the model, which at 12 % low would be about
51 mV in ngspice.

6. Datasheet
------------

cace/nemora_bump.yaml holds the FWHM, the peak current and the offset as CACE
parameters, each with the model's tt figure as its typical value. Its testbench
(cace/templates/bump_dc.sch) instantiates the cell's symbol, includes
cells/nemora_bump.spice and sweeps dV at tt. The offset that CACE measures is the
systematic one only, since the bench has no mismatch. CACE 2.13 was run with
``cace cace/nemora_bump.yaml --source schematic -j 1 --parallel-parameters 1`` and
measured a FWHM of 250.7 mV, a peak of 12.69 nA and an offset of 0.000 mV, all
inside their limits. These figures were taken on the record sized on the earlier
fits (two fitted widths) and were not run again on the present record.
