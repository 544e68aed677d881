v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* bump_dc.sch : CACE bench of the bump over a dV sweep
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {nemora_bump.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=l0 lab=vdd}
C {lab_pin.sym} -100 30 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -100 50 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} -100 70 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} -100 90 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} 100 10 0 1 {name=l5 lab=iout}
C {vsource.sym} -600 300 0 0 {name=Vsup value=CACE\{vdd\}}
C {lab_pin.sym} -600 270 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -600 330 0 1 {name=l7 lab=0}
C {vsource.sym} -480 300 0 0 {name=Vss value=0}
C {lab_pin.sym} -480 270 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -480 330 0 1 {name=l9 lab=0}
C {isource.sym} -360 300 0 0 {name=Ibias value=CACE\{ibias\}}
C {lab_pin.sym} -360 270 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -360 330 0 1 {name=l11 lab=ibias}
C {vsource.sym} -240 300 0 0 {name=Vdv value=0}
C {lab_pin.sym} -240 270 0 1 {name=l12 lab=dv}
C {lab_pin.sym} -240 330 0 1 {name=l13 lab=0}
C {vsource.sym} -120 300 0 0 {name=Vcm value=CACE\{vcm\}}
C {lab_pin.sym} -120 270 0 1 {name=l14 lab=cm}
C {lab_pin.sym} -120 330 0 1 {name=l15 lab=0}
C {vcvs.sym} 40 300 0 0 {name=Ep value=0.5}
C {lab_pin.sym} 40 270 0 1 {name=l16 lab=in_p}
C {lab_pin.sym} 40 330 0 1 {name=l17 lab=cm}
C {lab_pin.sym} 0 280 0 0 {name=l18 lab=dv}
C {lab_pin.sym} 0 320 0 0 {name=l19 lab=0}
C {vcvs.sym} 200 300 0 0 {name=En value=-0.5}
C {lab_pin.sym} 200 270 0 1 {name=l20 lab=in_n}
C {lab_pin.sym} 200 330 0 1 {name=l21 lab=cm}
C {lab_pin.sym} 160 280 0 0 {name=l22 lab=dv}
C {lab_pin.sym} 160 320 0 0 {name=l23 lab=0}
C {vsource.sym} 320 300 0 0 {name=Vmeas value=0}
C {lab_pin.sym} 320 270 0 1 {name=l24 lab=iout}
C {lab_pin.sym} 320 330 0 1 {name=l25 lab=iread}
C {vsource.sym} 440 300 0 0 {name=Vout value=CACE\{vout\}}
C {lab_pin.sym} 440 270 0 1 {name=l26 lab=iread}
C {lab_pin.sym} 440 330 0 1 {name=l27 lab=0}
C {code_shown.sym} -600 -620 0 0 {name=bench only_toplevel=false value="* kit models and the cell's netlist from cells/
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOShv.lib mos_CACE\{corner\}
.include CACE\{root\}/cells/nemora_bump.spice
.temp CACE\{temperature\}

.dc Vdv -0.6 0.6 1m

.control
run
let iout = i(vmeas)
let x    = v(dv)
let n    = length(iout)
let good = 1

* largest sample, inside the sweep
let top = 0
let k   = 1
while k lt n
  if iout[k] gt iout[top]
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

* parabola through the largest sample and its neighbours
if good
  let ym    = iout[top - 1]
  let y0    = iout[top]
  let yp    = iout[top + 1]
  let h     = x[top + 1] - x[top]
  let bend  = ym - 2 * y0 + yp
  if bend ge 0
    let good = 0
  else
    let offset = x[top] + 0.5 * h * (ym - yp) / bend
    let peak   = y0 - (yp - ym) * (yp - ym) / (8 * bend)
  end
end

* half-height crossings on either side
if good
  let half = peak / 2
  let left = top
  while left gt 0
    if iout[left] lt half
      break
    end
    let left = left - 1
  end
  let right = top
  while right lt n - 1
    if iout[right] lt half
      break
    end
    let right = right + 1
  end
  if iout[left] ge half
    let good = 0
  end
  if iout[right] ge half
    let good = 0
  end
end
* Results go out in V and A, because CACE scales each limit from its unit to SI.
* Without a whole bump no file is written, so CACE reports an error and not a value.
if good
  let xl   = x[left] + (half - iout[left]) * (x[left + 1] - x[left]) / (iout[left + 1] - iout[left])
  let xr   = x[right] + (half - iout[right]) * (x[right - 1] - x[right]) / (iout[right - 1] - iout[right])
  let fwhm = xr - xl
  echo $&fwhm $&peak $&offset > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
else
  echo bump_dc: the sweep holds no whole bump, so nothing is written
end
.endc"}
