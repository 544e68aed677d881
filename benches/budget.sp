budget bench of the nemora_cosine cell
* ------------------------------------------------------------------------------
* budget.sp : profile ramp with the diode currents of the comparison
* ------------------------------------------------------------------------------

* The matching budget runs this deck on a bench copy of the cell, which holds the
* ammeters vsense_nbump and vsense_nref in series with the two diodes that the
* comparator reads. signoff does not run it.

* defaults for a run by hand
.param vdd=3.3 vcm=1.65 vdc=1.65 vout=1.65 iref=100n
.param hold=2m ramp=40m

* supply and bias
Vsup    supply  0       {vdd}
Vidd    supply  vdd     0
Vss     vss     0       0
Ibias   0       ibias   {iref}
Vc      vc      0       {vcm}
Vdc     vdc     0       {vdc}

* differential input
Vdv     dv      0       PWL(0 -1 {hold} -1 {hold+ramp} 1)
Vcm     cm      0       {vcm}
Ep      in_p    cm      dv 0  0.5
En      in_n    cm      dv 0 -0.5

* output held at vout
Vmeas   iout    iread   0
Vout    iread   0       {vout}

xdut vdd vss in_p in_n vc vdc ibias iout nemora_cosine

* rshunt gives the slow_cold operating point a conductance floor, and a point
* every 2 mV of dV serves, as in the profile bench.
.option reltol=1e-5 abstol=1e-15 method=gear rshunt=1e14
.tran {ramp/1000} {hold+ramp} 0 {ramp/1000}

.control
set wr_singlescale
set wr_vecnames
run
let dv    = v(dv)
let iout  = i(vmeas)
let idd   = i(vidd)
let nref  = v(xdut.nref)
let ibump = i(v.xdut.vsense_nbump)
let ireplica = i(v.xdut.vsense_nref)
wrdata budget.dat dv iout idd nref ibump ireplica
.endc

.end
