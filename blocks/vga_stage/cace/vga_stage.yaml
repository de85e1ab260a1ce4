# CACE datasheet of the VGA stage
name: vga_stage
description: One stage of the 70 MHz IF VGA, an npn13G2 emitter-coupled pair with a current-ratio gain control
PDK: ihp-sg13g2
cace_format: 5.2

paths:
  root: ../../..
  schematic: blocks/vga_stage
  layout: build/cace/gds
  netlist: build/cace/netlist
  templates: blocks/vga_stage/cace/templates
  runs: build/cace/runs

pins:
  vdd:
    description: Supply
    type: power
    direction: inout
  vss:
    description: Ground
    type: ground
    direction: inout
  inp:
    description: Positive input
    type: signal
    direction: input
  inn:
    description: Negative input
    type: signal
    direction: input
  outp:
    description: Positive output
    type: signal
    direction: output
  outn:
    description: Negative output
    type: signal
    direction: output
  vctl:
    description: Gain control voltage
    type: signal
    direction: input
  iref:
    description: Reference current input
    type: signal
    direction: input

default_conditions:
  corner:
    description: Corner of the specification, by its name in the limits file
    display: Corner
    typical: tt
  temperature:
    description: Ambient temperature
    display: Temperature
    typical: 27
  vctl_max:
    description: Control voltage at the maximum-gain end
    display: vctl at maximum gain
    typical: 1.2
  vctl_min:
    description: Control voltage at the minimum-gain end
    display: vctl at minimum gain
    typical: 0.15

parameters:
  ac:
    display: Gain and bandwidth
    description: Differential gain at 70 MHz at both ends of vctl, and the band edges at maximum gain
    spec:
      gain_max_db:
        display: Maximum gain at 70 MHz (dB)
        minimum:
          value: any
      gain_min_db:
        display: Minimum gain at 70 MHz (dB)
        maximum:
          value: any
      bw_mhz:
        display: Bandwidth at maximum gain (MHz)
        minimum:
          value: any
      peaking_db:
        display: Passband peaking (dB)
        maximum:
          value: any
      f_hp_mhz:
        display: High-pass corner (MHz)
        maximum:
          value: any
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        variables: [gain_max_db, gain_min_db, bw_mhz, peaking_db, f_hp_mhz]
        spiceinit_path: build/cace/spiceinit
    conditions:
      corner:
        enumerate: [tt, slow, fast, res_low, res_high]

  ac_temperature:
    display: Gain and bandwidth over temperature
    description: The gain and bandwidth of the typical die at both ends of the temperature range
    spec:
      gain_max_db:
        display: Maximum gain at 70 MHz (dB)
        minimum:
          value: any
      gain_min_db:
        display: Minimum gain at 70 MHz (dB)
        maximum:
          value: any
      bw_mhz:
        display: Bandwidth at maximum gain (MHz)
        minimum:
          value: any
      peaking_db:
        display: Passband peaking (dB)
        maximum:
          value: any
      f_hp_mhz:
        display: High-pass corner (MHz)
        maximum:
          value: any
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        variables: [gain_max_db, gain_min_db, bw_mhz, peaking_db, f_hp_mhz]
        spiceinit_path: build/cace/spiceinit
    conditions:
      temperature:
        enumerate: [-40, 85]

  dc:
    display: Supply current
    description: Current from the supply, reference input included, at both ends of vctl
    spec:
      idd_ma:
        display: Supply current, greater of both ends of vctl (mA)
        maximum:
          value: any
    tool:
      ngspice:
        template: dc.sch
        format: ascii
        suffix: .data
        variables: [idd_ma, idd_max_ma, idd_min_ma]
        spiceinit_path: build/cace/spiceinit
    conditions:
      corner:
        enumerate: [tt, slow, fast, res_low, res_high]

  dc_temperature:
    display: Supply current over temperature
    description: The supply current of the typical die at both ends of the temperature range
    spec:
      idd_ma:
        display: Supply current, greater of both ends of vctl (mA)
        maximum:
          value: any
    tool:
      ngspice:
        template: dc.sch
        format: ascii
        suffix: .data
        variables: [idd_ma, idd_max_ma, idd_min_ma]
        spiceinit_path: build/cace/spiceinit
    conditions:
      temperature:
        enumerate: [-40, 85]

  tran:
    display: Gain from a transient sine
    description: Gain at 70 MHz from a coherent transient sine against the gain from .ac, at maximum gain
    spec:
      gain_delta_db:
        display: Difference of the two gains (dB)
        maximum:
          value: any
    tool:
      ngspice:
        template: tran.sch
        format: ascii
        suffix: .data
        variables: [gain_delta_db, gain_tran_db, gain_ac_db]
        spiceinit_path: build/cace/spiceinit

  offset:
    display: Output offset
    description: Differential output with the inputs tied, at maximum gain, one run per mismatch seed
    spec:
      vos_mv:
        display: Output offset (mV)
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: offset.sch
        format: ascii
        suffix: .data
        variables: [vos_mv]
        collate: seed
        spiceinit_path: build/cace/spiceinit
    conditions:
      seed:
        description: Seed of the mismatch sample
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1

  noise:
    display: Noise figure
    description: Spot noise figure at 70 MHz and maximum gain, 50 ohm source per side
    spec:
      nf_db:
        display: Noise figure (dB)
        maximum:
          value: any
    tool:
      ngspice:
        template: noise.sch
        format: ascii
        suffix: .data
        variables: [nf_db]
        spiceinit_path: build/cace/spiceinit
    conditions:
      corner:
        enumerate: [tt, slow, fast, res_low, res_high]

  linearity:
    display: Input IP3
    description: Two-tone input IP3 at maximum gain, 50 ohm reference
    spec:
      iip3_dbm:
        display: Input IP3 (dBm)
        minimum:
          value: any
    tool:
      ngspice:
        template: linearity.sch
        format: ascii
        suffix: .data
        variables: [iip3_dbm]
        spiceinit_path: build/cace/spiceinit

  law:
    display: Gain-control curve
    description: Differential gain at 70 MHz over the control range
    spec:
      gain_db:
        display: Gain at 70 MHz (dB)
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: law.sch
        format: ascii
        suffix: .data
        variables: [vctl, gain_db]
        spiceinit_path: build/cace/spiceinit
    conditions:
      corner:
        enumerate: [tt, slow, fast, res_low, res_high]
      vctl_step:
        description: Step of vctl along the curve
        typical: 0.05

  area:
    display: Area
    description: Bounding box of the stage layout
    spec:
      area:
        display: Area (m2)
        maximum:
          value: any
    tool: magic_area
