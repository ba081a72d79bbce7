# datasheet table test rows

# converter
[[spec]]
name = "gain"
figure = "adc.gain"
min = -0.1
max = 0.1
unit = "%"
about = "gain error, |a| against b"

[[spec]]
name = "offset"
figure = "trim.offset_mv"
max = 1.5
unit = "mV"
samples = 4
about = "offset after trim"

# cycle counts
[[spec]]
name = "cycles"
figure = "adc.cycles_min"
min = 11
about = "comparator cycles"

[[spec]]
name = "cycles_max"
figure = "adc.cycles_max"
max = 11
about = "comparator cycles"

[[spec]]
name = "drift"
figure = "trim.drift_mv"
stretch = true
unit = "mV"
about = "offset drift (reported)"
