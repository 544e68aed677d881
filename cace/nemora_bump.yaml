# written by nemora from designs/bump.json (sized by `nemora size bump --fwhm 0.25 --ib 100n`); do not edit
name: nemora_bump
description: Bump cell of 10 devices on ihp-sg13g2, measured by a DC sweep of the differential input at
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
  ibias:
    description: tail reference, sunk into the diode NBIAS
    type: signal
    direction: input
  iout:
    description: bump current sourced into a node held near vdd/2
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
  fwhm:
    display: Bump width (FWHM)
    description: Width at half the peak; sized for 250 mV at tt on the model
    unit: mV
    spec:
      fwhm:
        minimum:
          value: 120.0
        typical:
          value: 245.038
        maximum:
          value: 400.0
    tool:
      ngspice:
        template: bump_dc.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - fwhm
        - peak
        - offset
  peak:
    display: Peak output current
    description: Peak output current, S Ib / 4 in weak inversion; limits are the model's tt figure plus
      and minus 25 %
    unit: nA
    spec:
      peak:
        minimum:
          value: 9.375
        typical:
          value: 12.5
        maximum:
          value: 15.625
    tool:
      ngspice:
        template: bump_dc.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - fwhm
        - peak
        - offset
  offset:
    display: Input offset of the peak
    description: Peak position, abs(mean) + 3 sigma on the model from the fitted AVT and Abeta The bench
      has no mismatch, so this is the systematic offset only. The random part is left to the Monte Carlo
      score.
    unit: mV
    spec:
      offset:
        typical:
          value: 33.41
        maximum:
          value: 45.0
    tool:
      ngspice:
        template: bump_dc.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - fwhm
        - peak
        - offset
