name: powkeel_bias
description: Self-biased beta-multiplier bias cell with four 20 uA copy outputs, SKY130, 1.8 V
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
  IOUT1:
    display: IOUT1
    description: Copy output 1, 20 uA sourced into a diode-connected NMOS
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
# prints, so no spec carries a unit that CACE would scale.  Each parameter
# has its own copy of the column list, since CACE appends a script's
# results to the list it was given.  The dc bench prints gm_r as its last
# column on the schematic netlist alone, and CACE leaves a named column
# that a run does not write without values.
parameters:
  iout:
    display: Iout of each copy over temperature
    description: Operating point of the dc bench, each copy into its diode load
    spec:
      iout_ua_1: &iout_all
        display: Iout of copy 1 (uA)
        minimum:
          value: 10
        typical:
          value: any
        maximum:
          value: 40
      iout_ua_2:
        <<: *iout_all
        display: Iout of copy 2 (uA)
      iout_ua_3:
        <<: *iout_all
        display: Iout of copy 3 (uA)
      iout_ua_4:
        <<: *iout_all
        display: Iout of copy 4 (uA)
    tool:
      ngspice:
        template: dc.sch
        format: ascii
        suffix: .data
        spiceinit_path: build/sky130/cace/spiceinit
        variables: [iout_ua_1, iout_ua_2, iout_ua_3, iout_ua_4,
          line_reg_pct_1, line_reg_pct_2, line_reg_pct_3, line_reg_pct_4,
          iout_least_ua, iout_greatest_ua, copy_mismatch_pct,
          rout_mohm_1, rout_mohm_2, rout_mohm_3, rout_mohm_4, gm_r]
    conditions:
      corner:
        enumerate: [tt, ss_rlow, ff_rhigh]
      temperature:
        minimum: -40
        maximum: 125
        step: linear
        stepsize: 15
      vdd:
        enumerate: [1.62, 1.8, 1.98]
    plot:
      iout_temperature:
        type: xyplot
        xaxis: temperature
        yaxis: iout_ua_1
        grid: true

  iout_typical:
    display: Iout of each copy at tt, 27 C, 1.8 V
    description: Operating point of the dc bench at the typical point
    spec:
      iout_ua_1: &iout_typical
        display: Iout of copy 1 at the typical point (uA)
        minimum:
          value: 18
        typical:
          value: any
        maximum:
          value: 22
      iout_ua_2:
        <<: *iout_typical
        display: Iout of copy 2 at the typical point (uA)
      iout_ua_3:
        <<: *iout_typical
        display: Iout of copy 3 at the typical point (uA)
      iout_ua_4:
        <<: *iout_typical
        display: Iout of copy 4 at the typical point (uA)
    tool:
      ngspice:
        template: dc.sch
        format: ascii
        suffix: .data
        spiceinit_path: build/sky130/cace/spiceinit
        variables: [iout_ua_1, iout_ua_2, iout_ua_3, iout_ua_4,
          line_reg_pct_1, line_reg_pct_2, line_reg_pct_3, line_reg_pct_4,
          iout_least_ua, iout_greatest_ua, copy_mismatch_pct,
          rout_mohm_1, rout_mohm_2, rout_mohm_3, rout_mohm_4, gm_r]
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [1.8]

  # The sizing puts the least Iout at this crossing.  CI runs this
  # parameter alone on the extracted netlist and compares it with the
  # sign-off run.
  iout_lowest:
    display: Iout of each copy at ff_rhigh, -40 C, 1.62 V
    description: Operating point of the dc bench where every condition differs from its default
    spec:
      iout_ua_1: &iout_lowest
        display: Iout of copy 1 at the lowest crossing (uA)
        minimum:
          value: 10
      iout_ua_2:
        <<: *iout_lowest
        display: Iout of copy 2 at the lowest crossing (uA)
      iout_ua_3:
        <<: *iout_lowest
        display: Iout of copy 3 at the lowest crossing (uA)
      iout_ua_4:
        <<: *iout_lowest
        display: Iout of copy 4 at the lowest crossing (uA)
    tool:
      ngspice:
        template: dc.sch
        format: ascii
        suffix: .data
        spiceinit_path: build/sky130/cace/spiceinit
        variables: [iout_ua_1, iout_ua_2, iout_ua_3, iout_ua_4,
          line_reg_pct_1, line_reg_pct_2, line_reg_pct_3, line_reg_pct_4,
          iout_least_ua, iout_greatest_ua, copy_mismatch_pct,
          rout_mohm_1, rout_mohm_2, rout_mohm_3, rout_mohm_4, gm_r]
    conditions:
      corner:
        enumerate: [ff_rhigh]
      temperature:
        enumerate: [-40]
      vdd:
        enumerate: [1.62]

  line_regulation:
    display: Line regulation
    description: Largest change of each copy's Iout from its value at 1.8 V over 1.62 to 1.98 V
    spec:
      line_reg_pct_1: &line_regulation
        display: Line regulation of copy 1 (%)
        typical:
          value: any
        maximum:
          value: 3
      line_reg_pct_2:
        <<: *line_regulation
        display: Line regulation of copy 2 (%)
      line_reg_pct_3:
        <<: *line_regulation
        display: Line regulation of copy 3 (%)
      line_reg_pct_4:
        <<: *line_regulation
        display: Line regulation of copy 4 (%)
    tool:
      ngspice:
        template: dc.sch
        format: ascii
        suffix: .data
        spiceinit_path: build/sky130/cace/spiceinit
        variables: [iout_ua_1, iout_ua_2, iout_ua_3, iout_ua_4,
          line_reg_pct_1, line_reg_pct_2, line_reg_pct_3, line_reg_pct_4,
          iout_least_ua, iout_greatest_ua, copy_mismatch_pct,
          rout_mohm_1, rout_mohm_2, rout_mohm_3, rout_mohm_4, gm_r]
    conditions:
      corner:
        enumerate: [tt, ss_rhigh, ff_rlow, ss_rlow, ff_rhigh, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [1.8]

  # The stretch rows' goals are named in the display and not given as
  # limits.  CACE would fail the run on a missed limit, or mark it passed
  # where the limit cannot fail.
  copy_mismatch:
    display: Copy mismatch sigma
    description: Sigma of (I1 - I2) / (sqrt(2) I) over 30 mismatch samples with seeds 1 to 30
    spec:
      copy_mismatch_sigma_pct:
        display: Copy mismatch sigma, stretch goal 1 % at most (%)
        maximum:
          value: any
    tool:
      ngspice:
        template: dc.sch
        format: ascii
        suffix: .data
        spiceinit_path: build/sky130/cace/spiceinit
        variables: [iout_ua_1, iout_ua_2, iout_ua_3, iout_ua_4,
          line_reg_pct_1, line_reg_pct_2, line_reg_pct_3, line_reg_pct_4,
          iout_least_ua, iout_greatest_ua, copy_mismatch_pct,
          rout_mohm_1, rout_mohm_2, rout_mohm_3, rout_mohm_4, gm_r]
        collate: seed
        script: sigma.py
        script_variables: [copy_mismatch_sigma_pct]
    conditions:
      corner:
        enumerate: [tt_mm]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [1.8]
      seed:
        minimum: 1
        maximum: 30
        step: linear
        stepsize: 1
    plot:
      copy_mismatch_histogram:
        type: histogram
        xaxis: copy_mismatch_pct

  output_resistance:
    display: Output resistance
    description: From the load return stepped 50 mV either way, at 27 C and 1.8 V
    spec:
      rout_mohm_1: &output_resistance
        display: Output resistance of copy 1, stretch goal 5 Mohm at least (Mohm)
        minimum:
          value: any
        typical:
          value: any
      rout_mohm_2:
        <<: *output_resistance
        display: Output resistance of copy 2, stretch goal 5 Mohm at least (Mohm)
      rout_mohm_3:
        <<: *output_resistance
        display: Output resistance of copy 3, stretch goal 5 Mohm at least (Mohm)
      rout_mohm_4:
        <<: *output_resistance
        display: Output resistance of copy 4, stretch goal 5 Mohm at least (Mohm)
    tool:
      ngspice:
        template: dc.sch
        format: ascii
        suffix: .data
        spiceinit_path: build/sky130/cace/spiceinit
        variables: [iout_ua_1, iout_ua_2, iout_ua_3, iout_ua_4,
          line_reg_pct_1, line_reg_pct_2, line_reg_pct_3, line_reg_pct_4,
          iout_least_ua, iout_greatest_ua, copy_mismatch_pct,
          rout_mohm_1, rout_mohm_2, rout_mohm_3, rout_mohm_4, gm_r]
    conditions:
      corner:
        enumerate: [tt, ss_rhigh, ff_rlow, ss_rlow, ff_rhigh, sf, fs]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [1.8]

  # Extraction renumbers the devices, so make cace skips this parameter
  # on the extracted netlist.
  gm_r:
    display: gm R of N1
    description: Transconductance of the diode N1 times R, from the operating point of the schematic netlist only
    spec:
      gm_r:
        display: gm R of N1
        minimum:
          value: any
        typical:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: dc.sch
        format: ascii
        suffix: .data
        spiceinit_path: build/sky130/cace/spiceinit
        variables: [iout_ua_1, iout_ua_2, iout_ua_3, iout_ua_4,
          line_reg_pct_1, line_reg_pct_2, line_reg_pct_3, line_reg_pct_4,
          iout_least_ua, iout_greatest_ua, copy_mismatch_pct,
          rout_mohm_1, rout_mohm_2, rout_mohm_3, rout_mohm_4, gm_r]
    conditions:
      corner:
        enumerate: [tt, ss_rlow, ff_rhigh]
      temperature:
        minimum: -40
        maximum: 125
        step: linear
        stepsize: 15
      vdd:
        enumerate: [1.8]
    plot:
      gm_r_temperature:
        type: xyplot
        xaxis: temperature
        yaxis: gm_r
        grid: true

  supply_rejection:
    display: Supply rejection of each copy
    description: Change of each copy's current per volt of AC on VDD, in percent of its current
    spec:
      psrr_1khz_pct_v_1: &psrr_1khz
        display: Copy 1 at 1 kHz (%/V)
        typical:
          value: any
        maximum:
          value: any
      psrr_1khz_pct_v_2:
        <<: *psrr_1khz
        display: Copy 2 at 1 kHz (%/V)
      psrr_1khz_pct_v_3:
        <<: *psrr_1khz
        display: Copy 3 at 1 kHz (%/V)
      psrr_1khz_pct_v_4:
        <<: *psrr_1khz
        display: Copy 4 at 1 kHz (%/V)
      psrr_1mhz_pct_v_1:
        <<: *psrr_1khz
        display: Copy 1 at 1 MHz (%/V)
      psrr_1mhz_pct_v_2:
        <<: *psrr_1khz
        display: Copy 2 at 1 MHz (%/V)
      psrr_1mhz_pct_v_3:
        <<: *psrr_1khz
        display: Copy 3 at 1 MHz (%/V)
      psrr_1mhz_pct_v_4:
        <<: *psrr_1khz
        display: Copy 4 at 1 MHz (%/V)
      psrr_100mhz_pct_v_1:
        <<: *psrr_1khz
        display: Copy 1 at 100 MHz (%/V)
      psrr_100mhz_pct_v_2:
        <<: *psrr_1khz
        display: Copy 2 at 100 MHz (%/V)
      psrr_100mhz_pct_v_3:
        <<: *psrr_1khz
        display: Copy 3 at 100 MHz (%/V)
      psrr_100mhz_pct_v_4:
        <<: *psrr_1khz
        display: Copy 4 at 100 MHz (%/V)
    tool:
      ngspice:
        template: psrr.sch
        format: ascii
        suffix: .data
        spiceinit_path: build/sky130/cace/spiceinit
        variables: [psrr_1khz_pct_v_1, psrr_1khz_pct_v_2, psrr_1khz_pct_v_3, psrr_1khz_pct_v_4,
          psrr_1mhz_pct_v_1, psrr_1mhz_pct_v_2, psrr_1mhz_pct_v_3, psrr_1mhz_pct_v_4,
          psrr_100mhz_pct_v_1, psrr_100mhz_pct_v_2, psrr_100mhz_pct_v_3, psrr_100mhz_pct_v_4]
    conditions:
      corner:
        enumerate: [tt, ss_rhigh, ff_rlow, ss_rlow, ff_rhigh, sf, fs]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [1.8]
