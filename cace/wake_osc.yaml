# ==============================================================================
# wake_osc.yaml  CACE datasheet of wake_osc
# ==============================================================================
# Limits are those of signoff/wake_osc.limits.toml. Area, drc and lvs are
# judged by signoff run on every CI run and are not repeated here.

name: wake_osc
description: Five-stage starved-inverter ring oscillator (Osc A) with a long-device buffer, for wake-up timers run straight from a 1.0 V to 1.8 V cell
PDK: sky130A
cace_format: 5.2

authorship:
  license: Apache-2.0

paths:
  root: ..
  schematic: xschem
  layout: build/gds
  netlist: build/cace/netlist
  templates: cace/templates
  runs: build/cace/runs

pins:
  VDD:
    description: cell supply
    type: power
    direction: inout
    Vmin: 1.0
    Vmax: 1.8
  VSS:
    description: ground and substrate
    type: ground
    direction: inout
  OUT:
    description: buffered oscillator output, full swing, slow edges
    type: signal
    direction: output

default_conditions:
  corner:
    display: Corner
    typical: tt
  temperature:
    display: Temperature
    unit: °C
    typical: 27
  vdd:
    display: VDD
    unit: V
    typical: 1.2
  seed:
    display: Mismatch seed
    typical: 1

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# Every parameter runs the one template, whose result line holds the columns
# below in this order.

parameters:

  tran_typical:
    display: Frequency and power at tt, 27 C, 1.2 V
    description: freq_tt and power_tt of the specification
    spec:
      freq_tt:
        display: Frequency
        unit: Hz
        minimum:
          value: 10
        maximum:
          value: 1000
      power_tt:
        display: Total power
        unit: nW
        maximum:
          value: 1
    tool:
      ngspice:
        template: tran_tb.sch
        format: ascii
        suffix: .data
        variables: [freq_tt, power_tt, vol, voh, duty, startup, start_time, edges_least, edges_greatest]

  tran_corners:
    display: OUT at the 20 corner points
    description: freq_range, vol, voh, startup, duty (stretch) and OUT rises per ring period over five corners, 1.0 and 1.8 V, 0 and 60 C
    spec:
      freq_range:
        display: Frequency
        unit: Hz
        minimum:
          value: 0.5
        maximum:
          value: 20000
      vol:
        display: VOL, settled, of VDD
        unit: '%'
        maximum:
          value: 10
      voh:
        display: VOH, settled, of VDD
        unit: '%'
        minimum:
          value: 90
      startup:
        display: Start-up
        unit: periods
        maximum:
          value: 3
      edges_least:
        display: OUT rises per ring period, least
        minimum:
          value: 1
        maximum:
          value: 1
      edges_greatest:
        display: OUT rises per ring period, greatest
        minimum:
          value: 1
        maximum:
          value: 1
      duty:
        display: Duty (stretch)
        unit: '%'
        minimum:
          value: 40
          fail: false
        maximum:
          value: 60
          fail: false
    tool:
      ngspice:
        template: tran_tb.sch
        format: ascii
        suffix: .data
        variables: [freq_range, power, vol, voh, duty, startup, start_time, edges_least, edges_greatest]
    conditions:
      corner:
        enumerate: [tt, ss, ff, sf, fs]
      temperature:
        enumerate: [0, 60]
      vdd:
        enumerate: [1.0, 1.8]

  power_ff_hot:
    display: Total power at ff, 60 C, 1.8 V
    description: power_ff_hot of the specification
    spec:
      power_ff_hot:
        display: Total power
        unit: nW
        maximum:
          value: 50
    tool:
      ngspice:
        template: tran_tb.sch
        format: ascii
        suffix: .data
        variables: [freq, power_ff_hot, vol, voh, duty, startup, start_time, edges_least, edges_greatest]
    conditions:
      corner:
        enumerate: [ff]
      temperature:
        enumerate: [60]
      vdd:
        enumerate: [1.8]

  freq_mismatch:
    display: Frequency over 30 mismatch samples at tt, 27 C, 1.2 V
    description: freq_spread (stretch), printed as sigma over mean by make datasheet
    spec:
      freq_spread:
        display: Frequency
        unit: Hz
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tran_tb.sch
        format: ascii
        suffix: .data
        collate: seed
        variables: [freq_spread, power, vol, voh, duty, startup, start_time, edges_least, edges_greatest]
    conditions:
      corner:
        enumerate: [tt_mm]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15,
                    16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]

  freq_mismatch_fs:
    display: Frequency over 30 mismatch samples at fs, 0 C, 1.0 V
    description: the slowest point of freq_range under the seeds of freq_mismatch, printed as sigma over mean by make datasheet
    spec:
      freq_spread_fs:
        display: Frequency
        unit: Hz
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tran_tb.sch
        format: ascii
        suffix: .data
        collate: seed
        variables: [freq_spread_fs, power, vol, voh, duty, startup, start_time, edges_least, edges_greatest]
    conditions:
      corner:
        enumerate: [fs_mm]
      temperature:
        enumerate: [0]
      vdd:
        enumerate: [1.0]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15,
                    16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]

  freq_mismatch_sf:
    display: Frequency over 30 mismatch samples at sf, 60 C, 1.8 V
    description: the fastest point of freq_range under the seeds of freq_mismatch, printed as sigma over mean by make datasheet
    spec:
      freq_spread_sf:
        display: Frequency
        unit: Hz
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: tran_tb.sch
        format: ascii
        suffix: .data
        collate: seed
        variables: [freq_spread_sf, power, vol, voh, duty, startup, start_time, edges_least, edges_greatest]
    conditions:
      corner:
        enumerate: [sf_mm]
      temperature:
        enumerate: [60]
      vdd:
        enumerate: [1.8]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15,
                    16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]

  tran_supply:
    display: Frequency and power against supply and temperature at tt
    description: characterisation for the datasheet's plots, no limit
    spec:
      freq:
        display: Frequency
        unit: Hz
        typical:
          value: any
      power:
        display: Total power
        unit: nW
        typical:
          value: any
    tool:
      ngspice:
        template: tran_tb.sch
        format: ascii
        suffix: .data
        variables: [freq, power, vol, voh, duty, startup, start_time, edges_least, edges_greatest]
    conditions:
      temperature:
        enumerate: [0, 27, 60]
      vdd:
        enumerate: [1.0, 1.2, 1.4, 1.6, 1.8]
