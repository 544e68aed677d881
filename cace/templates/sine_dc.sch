v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* sine_dc.sch : CACE bench of the sine cell over a dV sweep
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {nemora_sine.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=l0 lab=vdd}
C {lab_pin.sym} -100 30 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -100 50 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} -100 70 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} -100 90 0 0 {name=l4 lab=vc}
C {lab_pin.sym} -100 110 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 100 10 0 1 {name=l6 lab=iout}
C {vsource.sym} -600 300 0 0 {name=Vsup value=CACE\{vdd\}}
C {lab_pin.sym} -600 270 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -600 330 0 1 {name=l8 lab=0}
C {vsource.sym} -480 300 0 0 {name=Vss value=0}
C {lab_pin.sym} -480 270 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -480 330 0 1 {name=l10 lab=0}
C {isource.sym} -360 300 0 0 {name=Ibias value=CACE\{ibias\}}
C {lab_pin.sym} -360 270 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -360 330 0 1 {name=l12 lab=ibias}
C {vsource.sym} -240 300 0 0 {name=Vdv value=0}
C {lab_pin.sym} -240 270 0 1 {name=l13 lab=dv}
C {lab_pin.sym} -240 330 0 1 {name=l14 lab=0}
C {vsource.sym} -120 300 0 0 {name=Vcm value=CACE\{vcm\}}
C {lab_pin.sym} -120 270 0 1 {name=l15 lab=cm}
C {lab_pin.sym} -120 330 0 1 {name=l16 lab=0}
C {vcvs.sym} 40 300 0 0 {name=Ep value=0.5}
C {lab_pin.sym} 40 270 0 1 {name=l17 lab=in_p}
C {lab_pin.sym} 40 330 0 1 {name=l18 lab=cm}
C {lab_pin.sym} 0 280 0 0 {name=l19 lab=dv}
C {lab_pin.sym} 0 320 0 0 {name=l20 lab=0}
C {vcvs.sym} 200 300 0 0 {name=En value=-0.5}
C {lab_pin.sym} 200 270 0 1 {name=l21 lab=in_n}
C {lab_pin.sym} 200 330 0 1 {name=l22 lab=cm}
C {lab_pin.sym} 160 280 0 0 {name=l23 lab=dv}
C {lab_pin.sym} 160 320 0 0 {name=l24 lab=0}
C {vsource.sym} 320 300 0 0 {name=Vmeas value=0}
C {lab_pin.sym} 320 270 0 1 {name=l25 lab=iout}
C {lab_pin.sym} 320 330 0 1 {name=l26 lab=iread}
C {vsource.sym} 440 300 0 0 {name=Vout value=CACE\{vout\}}
C {lab_pin.sym} 440 270 0 1 {name=l27 lab=iread}
C {lab_pin.sym} 440 330 0 1 {name=l28 lab=0}
C {vsource.sym} 560 300 0 0 {name=Vc value=CACE\{vcm\}}
C {lab_pin.sym} 560 270 0 1 {name=l29 lab=vc}
C {lab_pin.sym} 560 330 0 1 {name=l30 lab=0}
C {code_shown.sym} -600 -900 0 0 {name=bench only_toplevel=false value="* kit models and the cell's netlist from cells/
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOShv.lib mos_CACE\{corner\}
.include CACE\{root\}/cells/nemora_sine.spice
.temp CACE\{temperature\}

.dc Vdv -1 1 1m

.control
run
let iout = i(vmeas)
let x    = v(dv)
let n    = length(iout)
let last = n - 1
let good = 1

* DC level, the median of iout at |dV| of 0.8 V or more
* The sweep's steps add up with rounding, so the band is widened by 1 uV to keep
* the samples at exactly 0.8 V in it.
let outer = abs(x) ge 0.8 - 1e-6
let m     = mean(outer) * n
let rank1 = floor((m + 1) / 2)
let rank2 = floor(m / 2) + 1
let lower = vecmax(iout)
let upper = vecmax(iout)
let k     = 0
while k lt n
  if outer[k]
    let below = mean(outer * (iout le iout[k])) * n + 0.5
    if below ge rank1
      if iout[k] lt lower
        let lower = iout[k]
      end
    end
    if below ge rank2
      if iout[k] lt upper
        let upper = iout[k]
      end
    end
  end
  let k = k + 1
end
let dc = (lower + upper) / 2
let y  = iout - dc

* extremes of the two lobes
let top    = 0
let bottom = 0
let k      = 1
while k lt n
  if y[k] gt y[top]
    let top = k
  end
  if y[k] lt y[bottom]
    let bottom = k
  end
  let k = k + 1
end
if y[top] le 0
  let good = 0
end
if y[bottom] ge 0
  let good = 0
end

* height and width of each lobe, the negative one turned over
let heights = vector(2)
let widths  = vector(2)
let side    = 0
while side lt 2
  let w = y
  let t = top
  if side eq 1
    let w = -y
    let t = bottom
  end
  if t eq 0
    let good = 0
  end
  if t eq last
    let good = 0
  end

  * parabola through the extreme sample and its neighbours
  if good
    let h0          = x[t - 1] - x[t]
    let h2          = x[t + 1] - x[t]
    let d0          = w[t - 1] - w[t]
    let d2          = w[t + 1] - w[t]
    let denominator = h0 * h2 * (h2 - h0)
    let height      = w[t]
    let a           = (d2 * h0 - d0 * h2) / denominator
    if a lt 0
      let b      = (d0 * h2 * h2 - d2 * h0 * h0) / denominator
      let height = w[t] - b * b / (4 * a)
    end
  end

  * half-height crossings on either side
  if good
    let half = height / 2
    let left = t
    while left gt 0
      if w[left - 1] lt half
        break
      end
      let left = left - 1
    end
    let right = t
    while right lt last
      if w[right + 1] lt half
        break
      end
      let right = right + 1
    end
    if left eq 0
      let good = 0
    end
    if right eq last
      let good = 0
    end
  end
  if good
    let xl = x[left - 1] + (x[left] - x[left - 1]) * (half - w[left - 1]) / (w[left] - w[left - 1])
    let xr = x[right] + (x[right + 1] - x[right]) * (half - w[right]) / (w[right + 1] - w[right])
    let heights[side] = height
    let widths[side]  = xr - xl
  end
  let side = side + 1
end

* zero crossing between the lobes, the steepest one where noise gives several
if good
  let low   = top
  let high  = bottom
  if bottom lt top
    let low  = bottom
    let high = top
  end
  let cross = -1
  let steep = 0
  let k     = low
  while k lt high
    let here = y[k] gt 0
    let after = y[k + 1] gt 0
    if here ne after
      if abs(y[k + 1] - y[k]) gt steep
        let cross = k
        let steep = abs(y[k + 1] - y[k])
      end
    end
    let k = k + 1
  end
  if cross lt 0
    let good = 0
  end
end

* Results go out in V and A, because CACE scales each limit from its unit to SI.
* Without two whole lobes no file is written, so CACE reports an error and not a value.
if good
  let zero          = x[cross] - y[cross] * (x[cross + 1] - x[cross]) / (y[cross + 1] - y[cross])
  let positive      = heights[0]
  let negative      = heights[1]
  let positive_fwhm = widths[0]
  let negative_fwhm = widths[1]
  echo $&positive $&negative $&positive_fwhm $&negative_fwhm $&zero > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
else
  echo sine_dc: nothing is written because the sweep holds no two whole lobes
end
.endc"}
