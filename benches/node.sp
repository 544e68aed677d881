admittance of the bump diode's drain of the nemora_cosine cell
* ------------------------------------------------------------------------------
* node.sp : small-signal admittance of nbd at one level of dV
* ------------------------------------------------------------------------------

* The settling model of the sizing takes the time constant of nbd, the drain of
* the bump's diode NDB, as its capacitance over the diode's gm times the gain of
* the follower NBF that drives NDB's gate. This deck drives a 1 A test current into
* the node through its name inside the cell and writes the node's impedance,
* so that G and C are read off at a low and a middle frequency. signoff does
* not run it.

* defaults for a run by hand
.param vdd=3.3 vcm=1.65 vdc=1.65 vout=1.65 iref=100n
.param level=0.3

* supply and bias
Vsup    vdd     0       {vdd}
Vss     vss     0       0
Ibias   0       ibias   {iref}
Vc      vc      0       {vcm}
Vdc     vdc     0       {vdc}

* differential input held at dV = level
Vdv     dv      0       {level}
Vcm     cm      0       {vcm}
Ep      in_p    cm      dv 0  0.5
En      in_n    cm      dv 0 -0.5

* output held at vout
Vout    iout    0       {vout}

xdut vdd vss in_p in_n vc vdc ibias iout nemora_cosine

* test current into the node
Itest   0       xdut.nbd    dc 0 ac 1

.ac dec 10 1 1e6

.control
set wr_singlescale
set wr_vecnames
run
let z_re = real(v(xdut.nbd))
let z_im = imag(v(xdut.nbd))
wrdata node.dat z_re z_im
.endc

.end
