[[spec]]
name = "margin_low"
min = 45
unit = "deg"

[[spec]]
name = "error_window"
min = -1.0
max = 1.0
unit = "%"

[[spec]]
name = "current_high"
max = 200
unit = "uA"

[[spec]]
name = "printed_only"
unit = "mV"
stretch = true
