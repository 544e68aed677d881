profile of the nemora_cosine cell
* ------------------------------------------------------------------------------
* profile.sp : output current over a slow ramp of dV
* ------------------------------------------------------------------------------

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

* The first level lets the operating point settle and is not read. The
* default reltol moves the surround at slow_cold by about 1 %, so it is
* tightened here. At that reltol the slow_cold operating point does not
* converge in DC, where the comparator's stack nodes carry femtoamperes, and
* ngspice's transient fallback left starved nodes unsettled. rshunt puts
* 100 Tohm from every node to ground, so that gmin stepping converges there;
* in DC at slow_cold it moves iout by 0.03 pA and the supply current by 7 pA.
* A point every 2 mV of dV moved no figure by more than 0.02 % against one
* every 1 mV, over every corner and sample, and halves the run.
.option reltol=1e-5 abstol=1e-15 method=gear rshunt=1e14
.tran {ramp/1000} {hold+ramp} 0 {ramp/1000}

.control
set wr_singlescale
set wr_vecnames
run
let dv   = v(dv)
let iout = i(vmeas)
let idd  = i(vidd)
let nref = v(xdut.nref)
wrdata profile.dat dv iout idd nref
.endc

.end
