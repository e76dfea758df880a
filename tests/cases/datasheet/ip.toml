include = "tests/cases/datasheet/ip.limits.toml"

[library]
cells = ["vco_core", "bias", "ldo"]
schematic = "spice/{cell}.sp"

[[cell]]
name = "vco_core"
extracted = "build/extracted/vco_core_merged.spice"

[[bench]]
name = "vco"
command = "python3 benches/vco.py"
cell = ["vco_core", "bias"]

[[bench]]
name = "amplitude"
command = "python3 benches/amplitude.py"
cell = ["vco_core", "bias"]

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["vco_core", "bias"]

[[bench]]
name = "loop"
command = "python3 benches/loop.py"
cell = ["vco_core", "bias", "ldo"]

[[bench]]
name = "detector"
command = "python3 benches/detector.py"
cell = ["bias"]

[[bench]]
name = "ldo"
command = "python3 benches/ldo.py"
cell = ["ldo", "bias"]

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "logic only"

[[spec]]
name = "detector_tracking"
figure = "detector.tracking_pct"
min = -2
max = 2
unit = "%"
at = {temp = [-40, 27, 125]}
about = "detector tracking against the set value"

[[spec]]
name = "model_agreement"
figure = "loop.model_error_pct"
max = 20
unit = "%"
about = "model against transistors on a phase step"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the logic bench simulates no corner"
about = "failed cases of the self-checking bench"
