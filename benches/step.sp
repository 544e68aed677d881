Step response of the nemora_cosine cell
* ------------------------------------------------------------------------------
* step.sp : output current after 100 mV steps of dV
* ------------------------------------------------------------------------------
* The steps are those of the settling row: a step of vstep up from every level
* that starts a half step apart from 0 to 5.5 vstep, and the same step back down.
* The first staircase holds the whole steps 0 to 6 vstep and back, the second the
* half steps 0.5 to 6.5 vstep and back; the last level, 10 vstep out, gives the
* DC level that the centre peak is read against. Every level is held for hold.

* defaults for a run by hand
.param vdd=3.3 vcm=1.65 vdc=1.65 vout=1.65 iref=100n vstep=0.1
.param hold=400u edge=10n

* supply and bias
Vsup    supply  0       {vdd}
Vidd    supply  vdd     0
Vss     vss     0       0
Ibias   0       ibias   {iref}
Vc      vc      0       {vcm}
Vdc     vdc     0       {vdc}

* dV levels in half steps: 0 2 4 6 8 10 12 10 8 6 4 2 0, 1 3 5 7 9 11 13 11 9 7 5 3 1, 20
Vdv     dv      0       PWL(0 0
+ {1*hold} 0            {1*hold+edge} {2*vstep/2}
+ {2*hold} {2*vstep/2}  {2*hold+edge} {4*vstep/2}
+ {3*hold} {4*vstep/2}  {3*hold+edge} {6*vstep/2}
+ {4*hold} {6*vstep/2}  {4*hold+edge} {8*vstep/2}
+ {5*hold} {8*vstep/2}  {5*hold+edge} {10*vstep/2}
+ {6*hold} {10*vstep/2} {6*hold+edge} {12*vstep/2}
+ {7*hold} {12*vstep/2} {7*hold+edge} {10*vstep/2}
+ {8*hold} {10*vstep/2} {8*hold+edge} {8*vstep/2}
+ {9*hold} {8*vstep/2}  {9*hold+edge} {6*vstep/2}
+ {10*hold} {6*vstep/2}  {10*hold+edge} {4*vstep/2}
+ {11*hold} {4*vstep/2}  {11*hold+edge} {2*vstep/2}
+ {12*hold} {2*vstep/2}  {12*hold+edge} 0
+ {13*hold} 0            {13*hold+edge} {1*vstep/2}
+ {14*hold} {1*vstep/2}  {14*hold+edge} {3*vstep/2}
+ {15*hold} {3*vstep/2}  {15*hold+edge} {5*vstep/2}
+ {16*hold} {5*vstep/2}  {16*hold+edge} {7*vstep/2}
+ {17*hold} {7*vstep/2}  {17*hold+edge} {9*vstep/2}
+ {18*hold} {9*vstep/2}  {18*hold+edge} {11*vstep/2}
+ {19*hold} {11*vstep/2} {19*hold+edge} {13*vstep/2}
+ {20*hold} {13*vstep/2} {20*hold+edge} {11*vstep/2}
+ {21*hold} {11*vstep/2} {21*hold+edge} {9*vstep/2}
+ {22*hold} {9*vstep/2}  {22*hold+edge} {7*vstep/2}
+ {23*hold} {7*vstep/2}  {23*hold+edge} {5*vstep/2}
+ {24*hold} {5*vstep/2}  {24*hold+edge} {3*vstep/2}
+ {25*hold} {3*vstep/2}  {25*hold+edge} {1*vstep/2}
+ {26*hold} {1*vstep/2}  {26*hold+edge} {20*vstep/2})
Vcm     cm      0       {vcm}
Ep      in_p    cm      dv 0  0.5
En      in_n    cm      dv 0 -0.5

* output held at vout
Vmeas   iout    iread   0
Vout    iread   0       {vout}

xdut vdd vss in_p in_n vc vdc ibias iout nemora_cosine

* In the surround a step can move iout by a few hundred pA on about 25 nA, so the
* default reltol of 1e-3 would hide the 1 % band. Gear integration is used because
* trapezoidal ringing left pA of noise on iout, near the edge of that band.
.option reltol=1e-5 abstol=1e-15 method=gear
.tran 0.1u {27*hold} 0 0.1u

.control
set wr_singlescale
set wr_vecnames
run
let dv   = v(dv)
let iout = i(vmeas)
wrdata step.dat dv iout
.endc

.end
