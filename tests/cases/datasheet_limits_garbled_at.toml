# Test case: the limits file with the ff 85 C row at a supply instead of a temperature
# Switched ring oscillator for the IR-UWB pulse generator, SKY130 1.8 V

kind = "analog"
kit = "sky130"

# Corners of the specification
[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.80
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.80
temp = 27

# Tuning range
# The tuning range is every control voltage from 0 V to the supply, because the
# hold node of the charge pump can sit anywhere between the rails. The tune bench
# samples it at both ends and at steps of at most 0.3 V.
[[spec]]
name = "f0_max"
cell = "uwb_ring"
figure = "tune.f0_max_ghz"
min = 3.1
unit = "GHz"
about = "highest oscillation frequency over the tuning range, at the ring node"

[[spec]]
name = "tuning_ratio"
cell = "uwb_ring"
figure = "tune.tuning_ratio"
min = 1.15
about = "highest over lowest oscillation frequency over the tuning range"

[[spec]]
name = "vpp_floor"
cell = "uwb_ring"
figure = "tune.vpp_min_v"
min = 0.9
unit = "V"
about = "lowest peak-to-peak swing of the ring node over the tuning range"

# Start-up
[[spec]]
name = "first_crossing"
cell = "uwb_ring"
figure = "burst.t_first_ns"
max = 0.5
unit = "ns"
about = "enable edge to the first mid-supply crossing of OUT, latest over every burst at both ends of the tuning range"

# Every burst must start from the same state, so that every pulse has the same
# spectrum. The limit is a tenth of the 3.1 GHz period, rounded down.
[[spec]]
name = "start_repeat"
cell = "uwb_ring"
figure = "burst.start_spread_ps"
max = 30
unit = "ps"
about = "spread of the first-crossing delay over bursts stopped at different phases of the previous burst"

# Energy
[[spec]]
name = "burst_energy"
cell = "uwb_ring"
figure = "burst.energy_pj"
max = 10
unit = "pJ"
corners = ["tt"]
reason = "the specification holds burst energy at the typical corner only"
about = "supply energy of one 2 ns burst into 100 fF, worst end of the tuning range"

# Off state
[[spec]]
name = "off_current_tt"
cell = "uwb_ring"
figure = "off.supply_na"
max = 100
unit = "nA"
corners = ["tt"]
reason = "the specification gives this limit at tt 27 C only"
about = "supply current with the enable low, highest over control voltages from 0 V to the supply"

[[spec]]
name = "off_current_ff_hot"
cell = "uwb_ring"
figure = "off.supply_na"
max = 1000
unit = "nA"
corners = ["ff"]
at = {vdd = 1.9}
reason = "the specification gives this limit at ff 85 C only"
about = "supply current with the enable low, highest over control voltages from 0 V to the supply"

# Mismatch
[[spec]]
name = "f0_mismatch_fast"
cell = "uwb_ring"
figure = "mc.f0_fast_ghz"
max = 0.03
samples = 40
statistic = "sigma/mean"
corners = ["tt"]
reason = "the specification holds mismatch at the typical corner only"
about = "sigma over mean of the frequency at a control voltage of 0 V"

[[spec]]
name = "f0_mismatch_slow"
cell = "uwb_ring"
figure = "mc.f0_slow_ghz"
max = 0.03
samples = 40
statistic = "sigma/mean"
corners = ["tt"]
reason = "the specification holds mismatch at the typical corner only"
about = "sigma over mean of the frequency at a control voltage equal to the supply"

# Stretch rows
[[spec]]
name = "ring_area"
figure = "uwb_ring.area_um2"
max = 400
unit = "um2"
stretch = true
about = "bounding box of the whole block"

[[spec]]
name = "prediction_error"
cell = "uwb_ring"
figure = "predict.error_pct"
max = 15
unit = "%"
stretch = true
about = "sizing-equation frequency against ngspice on the extracted block, worst end of the tuning range"

[[spec]]
name = "period_jitter"
cell = "uwb_ring"
figure = "jitter.period_jitter_ps"
stretch = true
unit = "ps"
about = "rms period jitter with trnoise sources sized from a .noise run; the specification sets no limit"

[[spec]]
name = "pump_step"
cell = "charge_pump"
figure = "pump.step_mv"
max = 10
unit = "mV"
stretch = true
about = "hold-node step for one calibration pulse, largest of up and down"

[[spec]]
name = "hold_droop"
cell = "charge_pump"
figure = "pump.droop_mv_per_us"
max = 1
unit = "mV/us"
stretch = true
about = "hold-node drift with both pump inputs idle, largest over the hold range"

# Output swing
# The ring rows measure node ring, so this row holds OUT itself: a buffer that
# stops toggling into 100 fF at the fast end would otherwise pass every row.
[[spec]]
name = "out_swing"
cell = "uwb_ring"
figure = "tune.out_vpp_min_v"
min = 0.9
unit = "V"
about = "least peak-to-peak swing of OUT into 100 fF over the tuning range"
