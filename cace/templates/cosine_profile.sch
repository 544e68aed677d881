v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* cosine_profile.sch : CACE bench of the cosine cell's profile over dV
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

* the input as two halves about vcm, ramped from -1 V to 1 V after a hold at -1 V,
* and iout held at vout through the ammeter Vmeas
.param hold=2m ramp=40m
Vdv   dv     0      PWL(0 -1 \{hold\} -1 \{hold+ramp\} 1)
Vcm   cm     0      CACE\{vcm\}
Ep    in_p   cm     dv 0  0.5
En    in_n   cm     dv 0 -0.5
Vmeas iout   iread  0
Vout  iread  0      CACE\{vout\}

* A DC sweep at nA levels leaves isolated wrong points under mismatch (gmin
* stepping fails at slow_cold), so the profile is a slow ramp, as in signoff's
* bench. The default reltol moves the surround at slow_cold by about 1 %.
* rshunt gives the slow_cold operating point a conductance floor, and a point
* every 2 mV of dV serves, as there.
.option reltol=1e-5 abstol=1e-15 method=gear rshunt=1e14
.tran \{ramp/1000\} \{hold+ramp\} 0 \{ramp/1000\}

.control
run
let iout = i(vmeas)
let x    = v(dv)
let idd  = i(vidd)
let n    = length(iout)
let last = n - 1

* the ramp, from the last sample of the hold on
let first = 1
while first lt last
  if x[first] ne x[0]
    break
  end
  let first = first + 1
end
let first = first - 1

* DC level, the mean over the outer 200 mV at each end
let total = 0
let count = 0
let k     = first
while k lt n
  if abs(x[k]) ge 0.8
    let total = total + iout[k]
    let count = count + 1
  end
  let k = k + 1
end
let dc = total / count
let y  = iout - dc

* largest sample above the DC level, and the largest supply current
let top    = first
let supply = idd[first]
let k      = first + 1
while k lt n
  if y[k] gt y[top]
    let top = k
  end
  if idd[k] gt supply
    let supply = idd[k]
  end
  let k = k + 1
end
let offset = x[top]
let centre = y[top]
let fwhm   = 0
let depth  = 0

* A sweep with no centre lobe writes its true figures (a height of zero or
* below, a width of zero), so that a lost lobe fails its rows and is no crash.
if y[top] gt 0

  * parabola through the largest sample and its neighbours
  if top gt first
    if top lt last
      let ym   = y[top - 1]
      let y0   = y[top]
      let yp   = y[top + 1]
      let h    = x[top + 1] - x[top]
      let bend = ym - 2 * y0 + yp
      if bend lt 0
        let offset = x[top] + 0.5 * h * (ym - yp) / bend
        let centre = y0 - (yp - ym) * (yp - ym) / (8 * bend)
      end
    end
  end

  * half-height crossings, or the sweep's end where the lobe stays above half
  let half = centre / 2
  let k    = top
  while k gt first
    if y[k - 1] lt half
      break
    end
    let k = k - 1
  end
  let xl = x[first]
  if k gt first
    let xl = x[k - 1] + (half - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1])
  end
  let k = top
  while k lt last
    if y[k + 1] lt half
      break
    end
    let k = k + 1
  end
  let xr = x[last]
  if k lt last
    let xr = x[k] + (half - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
  end
  let fwhm = xr - xl

  * surround, the deepest point below the DC level outside the lobe's zero crossings
  let k = top
  while k ge first
    if y[k] le 0
      break
    end
    let k = k - 1
  end
  while k ge first
    if -y[k] gt depth
      let depth = -y[k]
    end
    let k = k - 1
  end
  let k = top
  while k lt n
    if y[k] le 0
      break
    end
    let k = k + 1
  end
  while k lt n
    if -y[k] gt depth
      let depth = -y[k]
    end
    let k = k + 1
  end
end

* Results go out in SI units and the surround as a fraction, because CACE scales
* each limit from its unit.
let surround = 0
if centre gt 0
  let surround = depth / centre
end
echo $&supply $&fwhm $&offset $&centre $&surround > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
