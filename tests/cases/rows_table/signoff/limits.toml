kind = "models"
kit = "sky130"

[[spec]]
name = "ugf"
figure = "loop.ugf_mhz"
min = 20
unit = "MHz"
about = "Unity-gain frequency into 3 pF"

[[spec]]
name = "ibias_trim_temp"
figure = "trim.ibias_err_pct"
max = 8
unit = "%"
at = { temp = [0, 70] }
stretch = true
about = "Bias current error at 0 C and 70 C"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -15
max = 15
unit = "mV"
samples = 30
statistic = "3sigma"
about = "Input offset, mean magnitude plus three sigma"

[[spec]]
name = "idd"
figure = "idle.idd_ua"
max = 350
unit = "uA"
corners = ["tt"]
about = "Supply current at typical"

[[spec]]
name = "model_settle"
figure = "model.settle_err_pct"
max = 15
unit = "%"
about = "Settling time of the model against the transistors"
