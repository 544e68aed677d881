step response of the nemora_cosine cell
* ------------------------------------------------------------------------------
* step.sp : output current after steps of dV
* ------------------------------------------------------------------------------

* defaults for a run by hand
.param vdd=3.3 vcm=1.65 vdc=1.65 vout=1.65 iref=100n vstep=0.1
.param hold=500u edge=10n

* supply and bias
Vsup    supply  0       {vdd}
Vidd    supply  vdd     0
Vss     vss     0       0
Ibias   0       ibias   {iref}
Vc      vc      0       {vcm}
Vdc     vdc     0       {vdc}

* dV levels 0, 1, 2, 3, 2, 1, 0 times vstep
Vdv     dv      0       PWL(0 0
+                           {1*hold} 0          {1*hold+edge} {1*vstep}
+                           {2*hold} {1*vstep}  {2*hold+edge} {2*vstep}
+                           {3*hold} {2*vstep}  {3*hold+edge} {3*vstep}
+                           {4*hold} {3*vstep}  {4*hold+edge} {2*vstep}
+                           {5*hold} {2*vstep}  {5*hold+edge} {1*vstep}
+                           {6*hold} {1*vstep}  {6*hold+edge} 0)
Vcm     cm      0       {vcm}
Ep      in_p    cm      dv 0  0.5
En      in_n    cm      dv 0 -0.5

* output held at vout
Vmeas   iout    iread   0
Vout    iread   0       {vout}

xdut vdd vss in_p in_n vc vdc ibias iout nemora_cosine

* At slow_cold a step can move iout by about 1 nA on 18 nA, so the default
* reltol of 1e-3 would hide the 1 % band. Gear integration is used because
* trapezoidal ringing left pA of noise on iout, near the edge of that band.
.option reltol=1e-5 abstol=1e-15 method=gear
.tran 0.1u {7*hold} 0 0.1u

.control
set wr_singlescale
set wr_vecnames
run
let dv   = v(dv)
let iout = i(vmeas)
wrdata step.dat dv iout
.endc

.end
