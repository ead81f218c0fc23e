name: powkeel_bias_core
description: Core of the SKY130 bias cell, with the VPD to VP strap and the start-up return brought out for the loop, start-up and kick benches
PDK: sky130A
cace_format: 5.2

# Paths are from the repository's root.  The netlist folder is filled by
# make cace, which copies the netlist that signoff extracted into rcx/.
paths:
  root: ..
  schematic: xschem/sky130
  netlist: build/sky130/cace/netlist
  templates: cace/templates/sky130
  scripts: cace/scripts
  runs: build/sky130/cace/runs
  layout: build/sky130/gds
  documentation: build/sky130/cace/doc

pins:
  VDD:
    display: VDD
    description: Supply
    type: power
    direction: inout
    Vmin: 1.62
    Vmax: 1.98
  VSS:
    display: VSS
    description: Ground
    type: ground
    direction: inout
  VSSSU:
    display: VSSSU
    description: Return of the start-up branch, tied to VSS in the top cell
    type: ground
    direction: inout
  VPD:
    display: VPD
    description: Drain of P1 and N2, strapped to VP in the top cell
    type: signal
    direction: inout
  VP:
    display: VP
    description: Gate line of the PMOS mirror
    type: signal
    direction: inout
  VN:
    display: VN
    description: Gate line of the NMOS pair
    type: signal
    direction: inout
  IOUT1:
    display: IOUT1
    description: Copy output 1
    type: signal
    direction: output
  IOUT2:
    display: IOUT2
    description: Copy output 2
    type: signal
    direction: output
  IOUT3:
    display: IOUT3
    description: Copy output 3
    type: signal
    direction: output
  IOUT4:
    display: IOUT4
    description: Copy output 4
    type: signal
    direction: output

default_conditions:
  vdd:
    display: VDD
    unit: V
    typical: 1.8
  temperature:
    display: Temperature
    unit: °C
    typical: 27
  corner:
    display: Corner
    typical: tt
  seed:
    display: Mismatch seed
    typical: 1

# The columns are those of cace/columns.tcl, in the units that the bench
# prints, so no spec carries a unit that CACE would scale.
parameters:
  loop_gain:
    display: Loop gain
    description: Return ratio at the VPD to VP strap by double injection
    spec:
      pm_deg:
        display: Phase margin (deg)
        minimum:
          value: 60
        typical:
          value: any
      unity_mhz:
        display: Unity-gain frequency (MHz)
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: loop.sch
        format: ascii
        suffix: .data
        spiceinit_path: build/sky130/cace/spiceinit
        variables: [pm_deg, unity_mhz]
    conditions:
      corner:
        enumerate: [tt, ss_rhigh, ff_rlow, ss_rlow, ff_rhigh, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [1.62, 1.8, 1.98]
    plot:
      phase_margin_temperature:
        type: xyplot
        xaxis: temperature
        yaxis: pm_deg
        grid: true

  startup:
    display: Start-up from a supply ramp
    description: Settle time after ramps of 1 us and 100 us from 0 V with the zero state held by leakage, and the start-up branch current when settled
    spec:
      settle_1us_us_1: &settle_1us
        display: Settle time of copy 1, 1 us ramp (us)
        typical:
          value: any
        maximum:
          value: 10
      settle_1us_us_2:
        <<: *settle_1us
        display: Settle time of copy 2, 1 us ramp (us)
      settle_1us_us_3:
        <<: *settle_1us
        display: Settle time of copy 3, 1 us ramp (us)
      settle_1us_us_4:
        <<: *settle_1us
        display: Settle time of copy 4, 1 us ramp (us)
      settle_100us_us_1: &settle_100us
        display: Settle time of copy 1, 100 us ramp (us)
        typical:
          value: any
        maximum:
          value: 10
      settle_100us_us_2:
        <<: *settle_100us
        display: Settle time of copy 2, 100 us ramp (us)
      settle_100us_us_3:
        <<: *settle_100us
        display: Settle time of copy 3, 100 us ramp (us)
      settle_100us_us_4:
        <<: *settle_100us
        display: Settle time of copy 4, 100 us ramp (us)
      istartup_ua:
        display: Start-up branch current (uA)
        typical:
          value: any
        maximum:
          value: 1
    tool:
      ngspice:
        template: startup.sch
        format: ascii
        suffix: .data
        spiceinit_path: build/sky130/cace/spiceinit
        variables: [istartup_ua, iout_sweep_ua_1, iout_sweep_ua_2, iout_sweep_ua_3, iout_sweep_ua_4, settle_1us_us_1, settle_1us_us_2, settle_1us_us_3, settle_1us_us_4, settle_100us_us_1, settle_100us_us_2, settle_100us_us_3, settle_100us_us_4]
    conditions:
      corner:
        enumerate: [tt, ss_rhigh, ff_rlow, ss_rlow, ff_rhigh, sf, fs]
      temperature:
        enumerate: [-40, 125]
      vdd:
        enumerate: [1.62, 1.8, 1.98]

  startup_kick:
    display: Start-up kick
    description: Current that the start-up branch sinks from VP in the zero state, VP held at VDD and VPD open
    spec:
      ikick_ua:
        display: Kick current (uA)
        minimum:
          value: 1
        typical:
          value: any
    tool:
      ngspice:
        template: kick.sch
        format: ascii
        suffix: .data
        spiceinit_path: build/sky130/cace/spiceinit
        variables: [ikick_ua]
    conditions:
      corner:
        enumerate: [tt, ss_rhigh, ff_rlow, ss_rlow, ff_rhigh, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [1.62, 1.8, 1.98]
