# written by `nemora size cosine --s-bump 0.5 --s-bias 0.48` from designs/cosine.json; do not edit
name: nemora_cosine
description: Cosine cell of 40 devices on ihp-sg13g2, measured by a DC sweep of the differential input
  at the typical corner (tt, 27 C, 3.3 V). The typical value of each parameter is the sizing model's prediction
  at that corner, and the minimum and maximum are its limits.
PDK: ihp-sg13g2
cace_format: 5.2
paths:
  root: ..
  schematic: xschem
  netlist: build/cace/netlist
  templates: cace/templates
  runs: build/cace/runs
pins:
  vdd:
    description: 3.3 V supply
    type: power
    direction: inout
  vss:
    description: ground and substrate
    type: power
    direction: inout
  in_p:
    description: differential input V1
    type: signal
    direction: input
  in_n:
    description: differential input V2
    type: signal
    direction: input
  vc:
    description: centre voltage of the replica inputs
    type: signal
    direction: input
  vdc:
    description: lobe balance control, trims Iref, neutral at vc
    type: signal
    direction: input
  ibias:
    description: bias reference, 100 nA sunk into the diode NBIAS
    type: signal
    direction: input
  iout:
    description: output current into a node held near vdd/2
    type: signal
    direction: output
default_conditions:
  corner:
    display: Process corner
    typical: tt
  temperature:
    display: Temperature
    unit: °C
    typical: 27.0
  vdd:
    display: Supply
    unit: V
    typical: 3.3
  vcm:
    display: Input common mode
    unit: V
    typical: 1.65
  vout:
    display: Output held at
    unit: V
    typical: 1.65
  ibias:
    display: Reference into ibias
    unit: nA
    typical: 100.0
  vdc:
    display: Lobe balance control
    unit: V
    typical: 1.65
parameters:
  supply_current:
    display: Supply current
    description: Largest current into vdd over the sweep
    unit: uA
    spec:
      supply_current:
        typical:
          value: 0.3578
        maximum:
          value: 2.0
    tool:
      ngspice:
        template: cosine_dc.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - supply_current
        - fwhm
        - peak_offset
        - centre_peak
        - surround
  fwhm:
    display: Centre lobe width (FWHM)
    description: Width of the centre lobe at half its height above the DC level
    unit: mV
    spec:
      fwhm:
        minimum:
          value: 120.0
        typical:
          value: 247.4
        maximum:
          value: 400.0
    tool:
      ngspice:
        template: cosine_dc.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - supply_current
        - fwhm
        - peak_offset
        - centre_peak
        - surround
  peak_offset:
    display: Input offset of the peak
    description: Input at the output peak; the prediction is abs(mean) + 3 sigma of the model's budget
      The bench has no mismatch, so this is the systematic offset only. The random part is left to the
      Monte Carlo score.
    unit: mV
    spec:
      peak_offset:
        minimum:
          value: -45.0
        typical:
          value: 25.28
        maximum:
          value: 45.0
    tool:
      ngspice:
        template: cosine_dc.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - supply_current
        - fwhm
        - peak_offset
        - centre_peak
        - surround
  centre_peak:
    display: Centre lobe height
    description: Height of the centre lobe above the DC level
    unit: nA
    spec:
      centre_peak:
        minimum:
          value: 1.0
        typical:
          value: 3.932
    tool:
      ngspice:
        template: cosine_dc.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - supply_current
        - fwhm
        - peak_offset
        - centre_peak
        - surround
  surround:
    display: Surround depth
    description: Depth of the surround below the DC level, in percent of the centre peak
    unit: '%'
    spec:
      surround:
        minimum:
          value: 5.0
        typical:
          value: 28.48
    tool:
      ngspice:
        template: cosine_dc.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - supply_current
        - fwhm
        - peak_offset
        - centre_peak
        - surround
