# Limits of the datasheet test
kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[spec]]
name = "both"
about = "Two-sided row"
figure = "bench.both"
min = 1
max = 3
unit = "V"

[[spec]]
name = "high"
about = "Row with a maximum"
figure = "bench.high"
max = 5
unit = "ns"

[[spec]]
name = "low"
about = "Row with a minimum"
figure = "bench.low"
min = 2
unit = "V"

[[spec]]
name = "stretch"
about = "Stretch row"
figure = "bench.stretch"
min = 26
unit = "dB"
stretch = true

[[spec]]
name = "typical"
about = "Row at the typical corner only"
figure = "bench.typical"
max = 600
unit = "uA"
corners = ["tt"]

[[spec]]
name = "samples"
about = "Row over mismatch samples"
figure = "bench.low"
min = 2
unit = "V"
samples = 2

[[spec]]
name = "absent"
about = "Row without a figure"
figure = "model.error"
max = 20
unit = "%"
