v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* cosine_dc.sch : CACE bench of the cosine cell over a dV sweep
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
C {code_shown.sym} -600 -900 0 0 {name=bench only_toplevel=false value="* kit models and the cell's netlist from cells/
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOShv.lib mos_CACE\{corner\}
.include CACE\{root\}/cells/nemora_cosine.spice
.temp CACE\{temperature\}

* supply through an ammeter, the reference sunk into ibias, vc and vdc at the corner's levels
Vsup  supply 0      CACE\{vdd\}
Vidd  supply vdd    0
Vss   vss    0      0
Ibias 0      ibias  CACE\{ibias\}
Vc    vc     0      CACE\{vcm\}
Vdc   vdc    0      CACE\{vdc\}

* the input as two halves about vcm, iout held at vout through the ammeter Vmeas
Vdv   dv     0      0
Vcm   cm     0      CACE\{vcm\}
Ep    in_p   cm     dv 0  0.5
En    in_n   cm     dv 0 -0.5
Vmeas iout   iread  0
Vout  iread  0      CACE\{vout\}

* raised iteration limits keep the nA sweep free of stray points
.option reltol=1e-5 abstol=1e-15 itl1=500 itl2=500
.dc Vdv -1 1 2m

.control
run
let iout = i(vmeas)
let x    = v(dv)
let idd  = i(vidd)
let n    = length(iout)
let good = 1

* DC level, the mean over the outer 200 mV at each end
let total = 0
let count = 0
let k     = 0
while k lt n
  if abs(x[k]) ge 0.8
    let total = total + iout[k]
    let count = count + 1
  end
  let k = k + 1
end
let dc = total / count
let y  = iout - dc

* largest sample, inside the sweep and above the DC level
let top = 0
let k   = 1
while k lt n
  if y[k] gt y[top]
    let top = k
  end
  let k = k + 1
end
if top eq 0
  let good = 0
end
if top eq n - 1
  let good = 0
end
if y[top] le 0
  let good = 0
end

* parabola through the largest sample and its neighbours
if good
  let ym   = y[top - 1]
  let y0   = y[top]
  let yp   = y[top + 1]
  let h    = x[top + 1] - x[top]
  let bend = ym - 2 * y0 + yp
  if bend ge 0
    let good = 0
  else
    let offset = x[top] + 0.5 * h * (ym - yp) / bend
    let centre = y0 - (yp - ym) * (yp - ym) / (8 * bend)
  end
end

* half-height crossings on either side
if good
  let half  = centre / 2
  let left  = top
  while left gt 0
    if y[left] lt half
      break
    end
    let left = left - 1
  end
  let right = top
  while right lt n - 1
    if y[right] lt half
      break
    end
    let right = right + 1
  end
  if y[left] ge half
    let good = 0
  end
  if y[right] ge half
    let good = 0
  end
end

* surround, the deepest point below the DC level outside the lobe's zero crossings
if good
  let depth = 0
  let k     = top
  while k ge 0
    if y[k] le 0
      break
    end
    let k = k - 1
  end
  while k ge 0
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
* each limit from its unit. Without a whole lobe no file is written, so CACE
* reports an error and not a value.
if good
  let xl       = x[left] + (half - y[left]) * (x[left + 1] - x[left]) / (y[left + 1] - y[left])
  let xr       = x[right] + (half - y[right]) * (x[right - 1] - x[right]) / (y[right - 1] - y[right])
  let fwhm     = xr - xl
  let supply   = vecmax(idd)
  let surround = depth / centre
  echo $&supply $&fwhm $&offset $&centre $&surround > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
else
  echo cosine_dc: the sweep holds no whole centre lobe, so nothing is written
end
.endc"}
