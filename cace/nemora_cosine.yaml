# written by nemora from designs/cosine.json (sized by `nemora size cosine --s-bump 0.5 --s-bias 0.48 --arrangements 'thin columns;thin columns, three pMOS rows;replica pair turned'`); do not edit
name: nemora_cosine
description: Cosine cell of 50 devices on ihp-sg13g2. Each bench runs at every corner of the specification
  without mismatch and over fixed mismatch seeds.
PDK: ihp-sg13g2
cace_format: 5.2
paths:
  root: ..
  schematic: xschem
  layout: build/gds
  netlist: build/cace/netlist
  templates: cace/templates
  scripts: cace/scripts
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
  seed:
    display: Mismatch seed
    typical: 1
  temperature:
    display: Temperature
    unit: °C
    typical: 27.0
  vdd:
    display: Supply
    unit: V
    typical: 3.3
  vcm:
    display: Input common mode and vc
    unit: V
    typical: 1.65
  vdc:
    display: Lobe balance control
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
  vstep:
    display: Step of dV
    unit: V
    typical: 0.1
parameters:
  profile_typical:
    display: profile typical
    description: The profile bench at the typical corner (tt, 27 C, 3.3 V) without mismatch. The typical
      value is the sizing model's prediction.
    spec:
      supply_current:
        display: Supply current
        unit: uA
        typical:
          value: 1.392
        maximum:
          value: 2.0
      fwhm:
        display: Centre lobe width (FWHM)
        unit: mV
        minimum:
          value: 120.0
        typical:
          value: 283.8
        maximum:
          value: 400.0
      peak_offset:
        display: Input offset of the peak
        unit: mV
      centre_peak:
        display: Centre lobe height
        unit: nA
        minimum:
          value: 1.0
        typical:
          value: 20.54
      surround:
        display: Surround depth
        unit: '%'
        minimum:
          value: 5.0
        typical:
          value: 26.62
    conditions:
      corner:
        typical: tt
      temperature:
        unit: °C
        typical: 27.0
      vdd:
        unit: V
        typical: 3.3
      vcm:
        unit: V
        typical: 1.65
      vdc:
        unit: V
        typical: 1.65
      vout:
        unit: V
        typical: 1.65
      ibias:
        unit: nA
        typical: 100.0
      vstep:
        unit: V
        typical: 0.1
      seed:
        description: unused without mismatch
        typical: 1
    tool:
      ngspice:
        template: cosine_profile.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - supply_current
        - fwhm
        - peak_offset
        - centre_peak
        - surround
  profile_typical_mismatch:
    display: profile typical mismatch
    description: The profile bench at the typical corner (tt, 27 C, 3.3 V) over the mismatch seeds 1 to
      40. Every sample is held to the limits.
    spec:
      supply_current:
        display: Supply current
        unit: uA
        maximum:
          value: 2.0
      fwhm:
        display: Centre lobe width (FWHM)
        unit: mV
        minimum:
          value: 120.0
        maximum:
          value: 400.0
      peak_offset:
        display: Input offset of the peak
        unit: mV
      peak_offset_3sigma:
        display: Peak offset, abs(mean) + 3 sigma
        unit: mV
        typical:
          value: 29.06
        maximum:
          value: 45.0
      centre_peak:
        display: Centre lobe height
        unit: nA
        minimum:
          value: 1.0
      surround:
        display: Surround depth
        unit: '%'
        minimum:
          value: 5.0
    conditions:
      corner:
        typical: tt_mismatch
      temperature:
        unit: °C
        typical: 27.0
      vdd:
        unit: V
        typical: 3.3
      vcm:
        unit: V
        typical: 1.65
      vdc:
        unit: V
        typical: 1.65
      vout:
        unit: V
        typical: 1.65
      ibias:
        unit: nA
        typical: 100.0
      vstep:
        unit: V
        typical: 0.1
      seed:
        description: fixed mismatch seeds
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1
    tool:
      ngspice:
        template: cosine_profile.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - supply_current
        - fwhm
        - peak_offset
        - centre_peak
        - surround
        collate: seed
        script: offset_spread.py
        script_variables:
        - peak_offset_3sigma
  profile_slow_cold:
    display: profile slow_cold
    description: The profile bench at the slow_cold corner (ss, -40 C, 3 V) without mismatch. The typical
      value is the sizing model's prediction.
    spec:
      supply_current:
        display: Supply current
        unit: uA
        typical:
          value: 1.315
        maximum:
          value: 2.0
      fwhm:
        display: Centre lobe width (FWHM)
        unit: mV
        minimum:
          value: 120.0
        typical:
          value: 248.9
        maximum:
          value: 400.0
      peak_offset:
        display: Input offset of the peak
        unit: mV
      centre_peak:
        display: Centre lobe height
        unit: nA
        minimum:
          value: 1.0
        typical:
          value: 20.5
      surround:
        display: Surround depth
        unit: '%'
        minimum:
          value: 5.0
        typical:
          value: 23.78
    conditions:
      corner:
        typical: ss
      temperature:
        unit: °C
        typical: -40.0
      vdd:
        unit: V
        typical: 3.0
      vcm:
        unit: V
        typical: 1.65
      vdc:
        unit: V
        typical: 1.65
      vout:
        unit: V
        typical: 1.65
      ibias:
        unit: nA
        typical: 100.0
      vstep:
        unit: V
        typical: 0.1
      seed:
        description: unused without mismatch
        typical: 1
    tool:
      ngspice:
        template: cosine_profile.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - supply_current
        - fwhm
        - peak_offset
        - centre_peak
        - surround
  profile_slow_cold_mismatch:
    display: profile slow_cold mismatch
    description: The profile bench at the slow_cold corner (ss, -40 C, 3 V) over the mismatch seeds 1
      to 40. Every sample is held to the limits.
    spec:
      supply_current:
        display: Supply current
        unit: uA
        maximum:
          value: 2.0
      fwhm:
        display: Centre lobe width (FWHM)
        unit: mV
        minimum:
          value: 120.0
        maximum:
          value: 400.0
      peak_offset:
        display: Input offset of the peak
        unit: mV
      peak_offset_3sigma:
        display: Peak offset, abs(mean) + 3 sigma
        unit: mV
        typical:
          value: 30.38
        maximum:
          value: 45.0
      centre_peak:
        display: Centre lobe height
        unit: nA
        minimum:
          value: 1.0
      surround:
        display: Surround depth
        unit: '%'
        minimum:
          value: 5.0
    conditions:
      corner:
        typical: ss_mismatch
      temperature:
        unit: °C
        typical: -40.0
      vdd:
        unit: V
        typical: 3.0
      vcm:
        unit: V
        typical: 1.65
      vdc:
        unit: V
        typical: 1.65
      vout:
        unit: V
        typical: 1.65
      ibias:
        unit: nA
        typical: 100.0
      vstep:
        unit: V
        typical: 0.1
      seed:
        description: fixed mismatch seeds
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1
    tool:
      ngspice:
        template: cosine_profile.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - supply_current
        - fwhm
        - peak_offset
        - centre_peak
        - surround
        collate: seed
        script: offset_spread.py
        script_variables:
        - peak_offset_3sigma
  profile_fast_hot:
    display: profile fast_hot
    description: The profile bench at the fast_hot corner (ff, 85 C, 3.6 V) without mismatch. The typical
      value is the sizing model's prediction.
    spec:
      supply_current:
        display: Supply current
        unit: uA
        typical:
          value: 1.406
        maximum:
          value: 2.0
      fwhm:
        display: Centre lobe width (FWHM)
        unit: mV
        minimum:
          value: 120.0
        typical:
          value: 311.0
        maximum:
          value: 400.0
      peak_offset:
        display: Input offset of the peak
        unit: mV
      centre_peak:
        display: Centre lobe height
        unit: nA
        minimum:
          value: 1.0
        typical:
          value: 20.19
      surround:
        display: Surround depth
        unit: '%'
        minimum:
          value: 5.0
        typical:
          value: 27.98
    conditions:
      corner:
        typical: ff
      temperature:
        unit: °C
        typical: 85.0
      vdd:
        unit: V
        typical: 3.6
      vcm:
        unit: V
        typical: 1.65
      vdc:
        unit: V
        typical: 1.65
      vout:
        unit: V
        typical: 1.65
      ibias:
        unit: nA
        typical: 100.0
      vstep:
        unit: V
        typical: 0.1
      seed:
        description: unused without mismatch
        typical: 1
    tool:
      ngspice:
        template: cosine_profile.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - supply_current
        - fwhm
        - peak_offset
        - centre_peak
        - surround
  profile_fast_hot_mismatch:
    display: profile fast_hot mismatch
    description: The profile bench at the fast_hot corner (ff, 85 C, 3.6 V) over the mismatch seeds 1
      to 40. Every sample is held to the limits.
    spec:
      supply_current:
        display: Supply current
        unit: uA
        maximum:
          value: 2.0
      fwhm:
        display: Centre lobe width (FWHM)
        unit: mV
        minimum:
          value: 120.0
        maximum:
          value: 400.0
      peak_offset:
        display: Input offset of the peak
        unit: mV
      peak_offset_3sigma:
        display: Peak offset, abs(mean) + 3 sigma
        unit: mV
        typical:
          value: 27.89
        maximum:
          value: 45.0
      centre_peak:
        display: Centre lobe height
        unit: nA
        minimum:
          value: 1.0
      surround:
        display: Surround depth
        unit: '%'
        minimum:
          value: 5.0
    conditions:
      corner:
        typical: ff_mismatch
      temperature:
        unit: °C
        typical: 85.0
      vdd:
        unit: V
        typical: 3.6
      vcm:
        unit: V
        typical: 1.65
      vdc:
        unit: V
        typical: 1.65
      vout:
        unit: V
        typical: 1.65
      ibias:
        unit: nA
        typical: 100.0
      vstep:
        unit: V
        typical: 0.1
      seed:
        description: fixed mismatch seeds
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1
    tool:
      ngspice:
        template: cosine_profile.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - supply_current
        - fwhm
        - peak_offset
        - centre_peak
        - surround
        collate: seed
        script: offset_spread.py
        script_variables:
        - peak_offset_3sigma
  step_typical:
    display: step typical
    description: The step bench at the typical corner (tt, 27 C, 3.3 V) without mismatch. The typical
      value is the sizing model's prediction.
    spec:
      settling:
        display: Settling after a 100 mV step
        unit: us
        typical:
          value: 36.69
        maximum:
          value: 50.0
    conditions:
      corner:
        typical: tt
      temperature:
        unit: °C
        typical: 27.0
      vdd:
        unit: V
        typical: 3.3
      vcm:
        unit: V
        typical: 1.65
      vdc:
        unit: V
        typical: 1.65
      vout:
        unit: V
        typical: 1.65
      ibias:
        unit: nA
        typical: 100.0
      vstep:
        unit: V
        typical: 0.1
      seed:
        description: unused without mismatch
        typical: 1
    tool:
      ngspice:
        template: cosine_step.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - settling
  step_typical_mismatch:
    display: step typical mismatch
    description: The step bench at the typical corner (tt, 27 C, 3.3 V) over the mismatch seeds 1 to 40.
      Every sample is held to the limits.
    spec:
      settling:
        display: Settling after a 100 mV step
        unit: us
        maximum:
          value: 50.0
    conditions:
      corner:
        typical: tt_mismatch
      temperature:
        unit: °C
        typical: 27.0
      vdd:
        unit: V
        typical: 3.3
      vcm:
        unit: V
        typical: 1.65
      vdc:
        unit: V
        typical: 1.65
      vout:
        unit: V
        typical: 1.65
      ibias:
        unit: nA
        typical: 100.0
      vstep:
        unit: V
        typical: 0.1
      seed:
        description: fixed mismatch seeds
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1
    tool:
      ngspice:
        template: cosine_step.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - settling
        collate: seed
  step_slow_cold:
    display: step slow_cold
    description: The step bench at the slow_cold corner (ss, -40 C, 3 V) without mismatch. The typical
      value is the sizing model's prediction.
    spec:
      settling:
        display: Settling after a 100 mV step
        unit: us
        typical:
          value: 20.2
        maximum:
          value: 50.0
    conditions:
      corner:
        typical: ss
      temperature:
        unit: °C
        typical: -40.0
      vdd:
        unit: V
        typical: 3.0
      vcm:
        unit: V
        typical: 1.65
      vdc:
        unit: V
        typical: 1.65
      vout:
        unit: V
        typical: 1.65
      ibias:
        unit: nA
        typical: 100.0
      vstep:
        unit: V
        typical: 0.1
      seed:
        description: unused without mismatch
        typical: 1
    tool:
      ngspice:
        template: cosine_step.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - settling
  step_slow_cold_mismatch:
    display: step slow_cold mismatch
    description: The step bench at the slow_cold corner (ss, -40 C, 3 V) over the mismatch seeds 1 to
      40. Every sample is held to the limits.
    spec:
      settling:
        display: Settling after a 100 mV step
        unit: us
        maximum:
          value: 50.0
    conditions:
      corner:
        typical: ss_mismatch
      temperature:
        unit: °C
        typical: -40.0
      vdd:
        unit: V
        typical: 3.0
      vcm:
        unit: V
        typical: 1.65
      vdc:
        unit: V
        typical: 1.65
      vout:
        unit: V
        typical: 1.65
      ibias:
        unit: nA
        typical: 100.0
      vstep:
        unit: V
        typical: 0.1
      seed:
        description: fixed mismatch seeds
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1
    tool:
      ngspice:
        template: cosine_step.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - settling
        collate: seed
  step_fast_hot:
    display: step fast_hot
    description: The step bench at the fast_hot corner (ff, 85 C, 3.6 V) without mismatch. The typical
      value is the sizing model's prediction.
    spec:
      settling:
        display: Settling after a 100 mV step
        unit: us
        typical:
          value: 26.09
        maximum:
          value: 50.0
    conditions:
      corner:
        typical: ff
      temperature:
        unit: °C
        typical: 85.0
      vdd:
        unit: V
        typical: 3.6
      vcm:
        unit: V
        typical: 1.65
      vdc:
        unit: V
        typical: 1.65
      vout:
        unit: V
        typical: 1.65
      ibias:
        unit: nA
        typical: 100.0
      vstep:
        unit: V
        typical: 0.1
      seed:
        description: unused without mismatch
        typical: 1
    tool:
      ngspice:
        template: cosine_step.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - settling
  step_fast_hot_mismatch:
    display: step fast_hot mismatch
    description: The step bench at the fast_hot corner (ff, 85 C, 3.6 V) over the mismatch seeds 1 to
      40. Every sample is held to the limits.
    spec:
      settling:
        display: Settling after a 100 mV step
        unit: us
        maximum:
          value: 50.0
    conditions:
      corner:
        typical: ff_mismatch
      temperature:
        unit: °C
        typical: 85.0
      vdd:
        unit: V
        typical: 3.6
      vcm:
        unit: V
        typical: 1.65
      vdc:
        unit: V
        typical: 1.65
      vout:
        unit: V
        typical: 1.65
      ibias:
        unit: nA
        typical: 100.0
      vstep:
        unit: V
        typical: 0.1
      seed:
        description: fixed mismatch seeds
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1
    tool:
      ngspice:
        template: cosine_step.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables:
        - settling
        collate: seed
