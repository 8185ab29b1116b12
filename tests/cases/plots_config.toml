[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[spec]]
name = "clk_to_q"
figure = "delay.delay_ps"
max = 400
unit = "ps"

[[spec]]
name = "trim_range"
figure = "trim.range_mv"
min = 24
unit = "mV"

[[spec]]
name = "residual_offset"
figure = "residual.residual_mv"
max = 1.5
unit = "mV"
samples = 2
corners = ["tt", "ss_hot"]

[[spec]]
name = "untrimmed_offset"
figure = "residual.untrimmed_mv"
stretch = true
statistic = "sigma"
samples = 2
corners = ["tt", "ss_hot"]
unit = "mV"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
