v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* cosine_step.sch : CACE bench of the cosine cell's step response
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {nemora_cosine.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=l0 lab=vdd}
C {lab_pin.sym} -100 30 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -100 50 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} -100 70 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} -100 90 0 0 {name=l4 lab=vc}
C {lab_pin.sym} -100 110 0 0 {name=l5 lab=vdc}
C {lab_pin.sym} -100 130 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 100 10 0 1 {name=l7 lab=iout}
C {code_shown.sym} -600 -900 0 0 {name=bench only_toplevel=false value="* kit models at the corner, with or without mismatch, and the cell's netlist
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOShv.lib mos_CACE\{corner\}
.option seed=CACE\{seed\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}

* supply through an ammeter, the reference sunk into ibias, vc and vdc at the corner's levels
Vsup  supply 0      CACE\{vdd\}
Vidd  supply vdd    0
Vss   vss    0      0
Ibias 0      ibias  CACE\{ibias\}
Vc    vc     0      CACE\{vcm\}
Vdc   vdc    0      CACE\{vdc\}

* dV levels 0, 1, 2, 3, 2, 1, 0 times vstep, each held 500 us, with 10 ns edges
.param vstep=CACE\{vstep\} hold=500u edge=10n
Vdv   dv     0      PWL(0 0
+ \{1*hold\} 0          \{1*hold+edge\} \{1*vstep\}
+ \{2*hold\} \{1*vstep\} \{2*hold+edge\} \{2*vstep\}
+ \{3*hold\} \{2*vstep\} \{3*hold+edge\} \{3*vstep\}
+ \{4*hold\} \{3*vstep\} \{4*hold+edge\} \{2*vstep\}
+ \{5*hold\} \{2*vstep\} \{5*hold+edge\} \{1*vstep\}
+ \{6*hold\} \{1*vstep\} \{6*hold+edge\} 0)
Vcm   cm     0      CACE\{vcm\}
Ep    in_p   cm     dv 0  0.5
En    in_n   cm     dv 0 -0.5
Vmeas iout   iread  0
Vout  iread  0      CACE\{vout\}

* At slow_cold a step moves iout by about 1 nA on 18 nA, so the default reltol
* would hide the 1 % band. Gear integration avoids trapezoidal ringing on iout.
.option reltol=1e-5 abstol=1e-15 method=gear
.tran 0.1u 3.5m 0 0.1u

.control
run
let hold  = 500u
let worst = 0
meas tran final0 find i(vmeas) at=500u
let before = final0

* settling of each step to 1 % of its change, from the start of its edge
let k = 1
while k le 6
  let t0 = k * hold
  let t1 = (k + 1) * hold
  meas tran final find i(vmeas) at=$&t1
  let change = final - before
  let band   = 0.01 * abs(change)
  let error  = abs(i(vmeas) - final)
  meas tran crossed when error=$&band cross=last from=$&t0 to=$&t1
  let settle = crossed - t0
  if settle gt worst
    let worst = settle
  end
  let before = final
  let k = k + 1
end

* Results go out in SI units, because CACE scales each limit from its unit.
echo $&worst > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
