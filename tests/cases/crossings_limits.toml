[[spec]]
name = "stability"
figure = "stability.phase_margin_deg"
unit = "deg"
min = 60

[[spec]]
name = "stability_cm"
figure = "stability.cm_phase_margin_deg"
unit = "deg"
min = 45

[[spec]]
name = "rise"
figure = "rise.rise_ns"
unit = "ns"
max = 50
