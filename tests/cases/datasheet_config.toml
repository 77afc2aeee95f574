# datasheet test case: project half of a sign-off configuration
include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["cml_bias_1", "cml_buf_1"]

[[cell]]
name = "cml_bias_1"
ports = "VBIAS VDD VSS"

[[cell]]
name = "cml_buf_1"
ports = "A A_N Y Y_N VBIAS VDD VSS"

[[corner]]
name = "typ_1p20V_25C"
lib = ["tests/cases/datasheet_typ.lib"]

[[corner]]
name = "slow_1p08V_125C"
lib = ["tests/cases/datasheet_slow.lib"]

[[spec]]
name = "bias_1_supply"
max = 300
unit = "uA"
stretch = true
about = "supply current of cml_bias_1"

[[spec]]
name = "bias_1_replica_tail"
min = 0.3
unit = "V"
stretch = true
about = "replica tail node"

[[spec]]
name = "bias_1_replica_margin"
min = 0.05
unit = "V"
stretch = true
about = "replica sink VDS less VDSAT"

[[spec]]
name = "bias_1_phase_margin"
min = 60
unit = "deg"
stretch = true
about = "phase margin of the bias loop"

[[spec]]
name = "bias_1_phase_margin_fast"
min = 60
unit = "deg"
stretch = true
about = "phase margin of the bias loop at the fast cold point"

[[spec]]
name = "bias_1_disturbance"
max = 20
unit = "mV"
stretch = true
about = "VBIAS disturbance after an edge"

[[spec]]
name = "bias_1_disturbance_fast"
max = 25
unit = "mV"
stretch = true
about = "VBIAS disturbance after an edge at the fast cold point"

[[spec]]
name = "bias_1_settle"
max = 5
unit = "ns"
stretch = true
about = "VBIAS settling time"

[[spec]]
name = "bias_1_settle_fast"
max = 5
unit = "ns"
about = "VBIAS settling time at the fast cold point"

[[spec]]
name = "buf_1_supply"
max = 200
unit = "uA"
stretch = true
about = "supply current of cml_buf_1"

[[spec]]
name = "buf_1_tail_current"
min = 100
max = 200
unit = "uA"
stretch = true
about = "tail current of cml_buf_1"

[[spec]]
name = "buf_1_swing_mismatch"
min = 0.30
unit = "V"
samples = 30
statistic = "3sigma"
corners = ["typ_1p20V_25C", "slow_1p08V_125C"]
about = "smaller swing under mismatch"

[[spec]]
name = "buf_1_swing_max_mismatch"
max = 0.45
unit = "V"
samples = 30
statistic = "3sigma"
corners = ["typ_1p20V_25C", "slow_1p08V_125C"]
about = "larger swing under mismatch"

[[spec]]
name = "buf_1_low_level"
min = 0.33
unit = "V"
samples = 30
statistic = "3sigma"
corners = ["typ_1p20V_25C", "slow_1p08V_125C"]
about = "VDD less the low output under mismatch"

[[spec]]
name = "buf_1_high_level"
max = 0.03
unit = "V"
samples = 30
statistic = "3sigma"
corners = ["typ_1p20V_25C", "slow_1p08V_125C"]
about = "VDD less the high output under mismatch"

[[spec]]
name = "buf_1_tail_node"
min = 0.3
unit = "V"
stretch = true
about = "tail node of cml_buf_1"

[[spec]]
name = "buf_1_sink_margin"
min = 0.05
unit = "V"
stretch = true
about = "sink VDS less VDSAT in cml_buf_1"

[[spec]]
name = "buf_1_delay"
max = 60
unit = "ps"
stretch = true
about = "delay of cml_buf_1 with one buffer load"

[[spec]]
name = "buf_1_toggle"
min = 2.0
unit = "GHz"
stretch = true
about = "highest toggle rate"

[[spec]]
name = "buf_1_chain_swing"
min = 0.30
unit = "V"
about = "smaller swing of the third of three buffers"

[[spec]]
name = "buf_1_chain_swing_max"
max = 0.45
unit = "V"
about = "larger swing of the third of three buffers"

[[spec]]
name = "buf_1_chain_low_level"
min = 0.33
unit = "V"
about = "VDD less the low output of the third of three buffers"

[[spec]]
name = "buf_1_chain_high_level"
max = 0.03
unit = "V"
about = "VDD less the high output of the third of three buffers"
