DC sweep of the nemora_cosine cell
* ------------------------------------------------------------------------------
* sweep.sp : output and supply current over a DC sweep of dV
* ------------------------------------------------------------------------------

* defaults for a run by hand
.param vdd=3.3 vcm=1.65 vdc=1.65 vout=1.65 iref=100n

* supply and bias
Vsup    supply  0       {vdd}
Vidd    supply  vdd     0
Vss     vss     0       0
Ibias   0       ibias   {iref}
Vc      vc      0       {vcm}
Vdc     vdc     0       {vdc}

* differential input
Vdv     dv      0       0
Vcm     cm      0       {vcm}
Ep      in_p    cm      dv 0  0.5
En      in_n    cm      dv 0 -0.5

* output held at vout
Vmeas   iout    iread   0
Vout    iread   0       {vout}

xdut vdd vss in_p in_n vc vdc ibias iout nemora_cosine

.option reltol=1e-5 abstol=1e-15
.dc Vdv -0.6 0.6 0.01

.control
set wr_singlescale
set wr_vecnames
run
let dv   = v(dv)
let iout = i(vmeas)
let idd  = i(vidd)
wrdata sweep.dat dv iout idd
.endc

.end
