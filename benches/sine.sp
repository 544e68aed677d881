sweep of the nemora_sine cell
* ------------------------------------------------------------------------------
* sine.sp : output current over a slow ramp of dV
* ------------------------------------------------------------------------------

* defaults for a run by hand
.param vdd=3.3 vcm=1.65 vout=1.65 iref=100n
.param hold=2m ramp=40m

* supply and bias
Vsup    supply  0       {vdd}
Vidd    supply  vdd     0
Vss     vss     0       0
Ibias   0       ibias   {iref}
Vc      vc      0       {vcm}

* differential input
Vdv     dv      0       PWL(0 -1 {hold} -1 {hold+ramp} 1)
Vcm     cm      0       {vcm}
Ep      in_p    cm      dv 0  0.5
En      in_n    cm      dv 0 -0.5

* output held at vout
Vmeas   iout    iread   0
Vout    iread   0       {vout}

xdut vdd vss in_p in_n vc ibias iout nemora_sine

* The first level lets the operating point settle and is not read.
.option reltol=1e-5 abstol=1e-15 method=gear
.tran {ramp/2000} {hold+ramp} 0 {ramp/2000}

.control
set wr_singlescale
set wr_vecnames
run
let dv   = v(dv)
let iout = i(vmeas)
let idd  = i(vidd)
wrdata sine.dat dv iout idd
.endc

.end
