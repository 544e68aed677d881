# written by nemora from designs/sine.json (sized by `nemora size sine --fwhm 0.25 --ib 100n`); do not edit
name: nemora_sine
description: Sine cell of 27 devices on ihp-sg13g2, measured by a DC sweep of the differential input at
  the typical corner (tt, 27 C, 3.3 V). The typical value of each parameter is the sizing model's prediction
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
    description: centre voltage of the inputs, the input of the DC offset pair
    type: signal
    direction: input
  ibias:
    description: bias reference, 100 nA sunk into the diode NBIAS
    type: signal
    direction: input
  iout:
    description: DC level plus the sine profile, into a node held near vdd/2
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
parameters:
  positive:
    display: Positive lobe height
    description: Height of the positive lobe above the DC level
    unit: nA
    spec:
      positive:
        minimum:
          value: 1.0
        typical:
          value: 6.138
    tool:
      ngspice:
        template: sine_dc.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - positive
        - negative
        - positive_fwhm
        - negative_fwhm
        - zero
  negative:
    display: Negative lobe depth
    description: Depth of the negative lobe below the DC level
    unit: nA
    spec:
      negative:
        minimum:
          value: 1.0
        typical:
          value: 6.138
    tool:
      ngspice:
        template: sine_dc.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - positive
        - negative
        - positive_fwhm
        - negative_fwhm
        - zero
  positive_fwhm:
    display: Positive lobe width (FWHM)
    description: Width of the positive lobe at half its height; sized for 250 mV at tt
    unit: mV
    spec:
      positive_fwhm:
        minimum:
          value: 120.0
        typical:
          value: 245.144
        maximum:
          value: 400.0
    tool:
      ngspice:
        template: sine_dc.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - positive
        - negative
        - positive_fwhm
        - negative_fwhm
        - zero
  negative_fwhm:
    display: Negative lobe width (FWHM)
    description: Width of the negative lobe at half its depth; sized for 250 mV at tt
    unit: mV
    spec:
      negative_fwhm:
        minimum:
          value: 120.0
        typical:
          value: 245.144
        maximum:
          value: 400.0
    tool:
      ngspice:
        template: sine_dc.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - positive
        - negative
        - positive_fwhm
        - negative_fwhm
        - zero
  zero:
    display: Zero crossing
    description: Differential input where the output crosses its DC level between the lobes; the sizing
      holds abs(mean) + 3 sigma of it on the model within the limits The bench has no mismatch, so this
      is the systematic offset only. The random part is left to the Monte Carlo score.
    unit: mV
    spec:
      zero:
        minimum:
          value: -45.0
        typical:
          value: 0.0
        maximum:
          value: 45.0
    tool:
      ngspice:
        template: sine_dc.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - positive
        - negative
        - positive_fwhm
        - negative_fwhm
        - zero
