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

* dV levels in half steps of vstep, each held 400 us, with 10 ns edges:
* 0 2 4 6 8 10 12 10 8 6 4 2 0, 1 3 5 7 9 11 13 11 9 7 5 3 1, 20
.param vstep=CACE\{vstep\} hold=400u edge=10n
Vdv   dv     0      PWL(0 0
+ \{1*hold\} 0            \{1*hold+edge\} \{2*vstep/2\}
+ \{2*hold\} \{2*vstep/2\}  \{2*hold+edge\} \{4*vstep/2\}
+ \{3*hold\} \{4*vstep/2\}  \{3*hold+edge\} \{6*vstep/2\}
+ \{4*hold\} \{6*vstep/2\}  \{4*hold+edge\} \{8*vstep/2\}
+ \{5*hold\} \{8*vstep/2\}  \{5*hold+edge\} \{10*vstep/2\}
+ \{6*hold\} \{10*vstep/2\} \{6*hold+edge\} \{12*vstep/2\}
+ \{7*hold\} \{12*vstep/2\} \{7*hold+edge\} \{10*vstep/2\}
+ \{8*hold\} \{10*vstep/2\} \{8*hold+edge\} \{8*vstep/2\}
+ \{9*hold\} \{8*vstep/2\}  \{9*hold+edge\} \{6*vstep/2\}
+ \{10*hold\} \{6*vstep/2\}  \{10*hold+edge\} \{4*vstep/2\}
+ \{11*hold\} \{4*vstep/2\}  \{11*hold+edge\} \{2*vstep/2\}
+ \{12*hold\} \{2*vstep/2\}  \{12*hold+edge\} 0
+ \{13*hold\} 0            \{13*hold+edge\} \{1*vstep/2\}
+ \{14*hold\} \{1*vstep/2\}  \{14*hold+edge\} \{3*vstep/2\}
+ \{15*hold\} \{3*vstep/2\}  \{15*hold+edge\} \{5*vstep/2\}
+ \{16*hold\} \{5*vstep/2\}  \{16*hold+edge\} \{7*vstep/2\}
+ \{17*hold\} \{7*vstep/2\}  \{17*hold+edge\} \{9*vstep/2\}
+ \{18*hold\} \{9*vstep/2\}  \{18*hold+edge\} \{11*vstep/2\}
+ \{19*hold\} \{11*vstep/2\} \{19*hold+edge\} \{13*vstep/2\}
+ \{20*hold\} \{13*vstep/2\} \{20*hold+edge\} \{11*vstep/2\}
+ \{21*hold\} \{11*vstep/2\} \{21*hold+edge\} \{9*vstep/2\}
+ \{22*hold\} \{9*vstep/2\}  \{22*hold+edge\} \{7*vstep/2\}
+ \{23*hold\} \{7*vstep/2\}  \{23*hold+edge\} \{5*vstep/2\}
+ \{24*hold\} \{5*vstep/2\}  \{24*hold+edge\} \{3*vstep/2\}
+ \{25*hold\} \{3*vstep/2\}  \{25*hold+edge\} \{1*vstep/2\}
+ \{26*hold\} \{1*vstep/2\}  \{26*hold+edge\} \{20*vstep/2\})
Vcm   cm     0      CACE\{vcm\}
Ep    in_p   cm     dv 0  0.5
En    in_n   cm     dv 0 -0.5
Vmeas iout   iread  0
Vout  iread  0      CACE\{vout\}

* In the surround a step can move iout by a few hundred pA on about 25 nA, so the
* default reltol would hide the 1 % band. Gear integration avoids trapezoidal
* ringing on iout.
.option reltol=1e-5 abstol=1e-15 method=gear
.tran 0.1u \{27*hold\} 0 0.1u

.control
run
let iout  = i(vmeas)
let hold  = 400u
let edge  = 10n
let vstep = CACE\{vstep\}

* the levels as above, in half steps
compose halves values 0 2 4 6 8 10 12 10 8 6 4 2 0 1 3 5 7 9 11 13 11 9 7 5 3 1 20
let n = length(halves)

* iout at the end of every level. meas gives seven digits, which would move the
* band's edge by a sample on the slowest steps, so the remainder is read again.
let ends = vector(n)
let k    = 0
while k lt n
  let t1 = (k + 1) * hold
  meas tran rough find i(vmeas) at=$&t1
  let rest = iout - rough
  meas tran fine find rest at=$&t1
  let ends[k] = rough + fine
  let k = k + 1
end

* centre peak, iout at dV = 0 less iout at the last level
let centre = ends[0] - ends[n - 1]

* Only steps of two half steps are timed, and only those that move iout by 5 %
* of the centre peak or more count. Each settles to 1 % of its own change,
* timed from the start of its edge to its last crossing of that band. A centre
* peak of 1 pA or less counts no step.
let worst     = 0
let counted   = 0
let undecided = 0
if centre gt 1e-12
  let k = 1
  while k lt n
    if abs(halves[k] - halves[k - 1]) eq 2
      let change = ends[k] - ends[k - 1]
      if abs(change) ge 0.05 * centre
        let t0      = k * hold
        let t1      = (k + 1) * hold
        let outside = abs(iout - ends[k]) - 0.01 * abs(change)
        meas tran crossed when outside=0 cross=last from=$&t0 to=$&t1

        * A step still outside its band in the last 20 % of its hold has a
        * settling that this hold cannot decide, so the run gives no figure.
        let tail = t0 + edge + 0.8 * (hold - edge)
        if crossed ge tail
          let undecided = k
          break
        end
        let settle  = crossed - t0
        let counted = counted + 1
        if settle gt worst
          let worst   = settle
          let from_mv = 500 * vstep * halves[k - 1]
          let to_mv   = 500 * vstep * halves[k]
        end
      end
    end
    let k = k + 1
  end
end

* Results go out in SI units, because CACE scales each limit from its unit. A
* run without a figure writes no result, so that CACE finds it missing.
if undecided gt 0
  let from_mv = 500 * vstep * halves[undecided - 1]
  let to_mv   = 500 * vstep * halves[undecided]
  echo no settling: the step from $&from_mv to $&to_mv mV is still outside its band at 80 % of its hold
else
  if counted eq 0
    echo no settling: no step of two half steps moves iout by 5 % of the centre peak of $&centre A
  else
    echo settling $&worst s on the step from $&from_mv to $&to_mv mV as the worst of $&counted counted steps
    echo $&worst > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  end
end
.endc"}
