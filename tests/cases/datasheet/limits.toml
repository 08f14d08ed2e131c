[[spec]]
name = "gain"
about = "Re-read gain"
figure = "reread.gain_mv_fc"
unit = "mV/fC"
min = 5.6
max = 7.9

[[spec]]
name = "gain_mismatch"
about = "Re-read gain over mismatch samples"
figure = "reread.gain_mv_fc"
unit = "mV/fC"
min = 5.6
max = 7.9
samples = 10

[[spec]]
name = "rise"
about = "Rise"
figure = "rise.rise_ns"
unit = "ns"
max = 50

[[spec]]
name = "logic_bench"
about = "Logic failures"
figure = "logic.failures"
max = 0

[[spec]]
name = "wake"
about = "Wake-up"
figure = "wake.wake_us"
unit = "us"
max = 2.0

[[spec]]
name = "cm_spread"
about = "Common-mode spread"
figure = "wake.cm_end_mv"
unit = "mV"
max = 7.5
samples = 10
statistic = "sigma"
corners = ["tt", "ss_cold"]
