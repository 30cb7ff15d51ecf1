include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["amp", "bias"]

# drawn, with the project's merged extraction
[[cell]]
name = "amp"
layout = "build/amp.gds"
extracted = "build/amp.pex.spice"

[[bench]]
name = "power"
deck = "tests/cases/datasheet_power.sp"

[[bench]]
name = "ota1_loop"
deck = "tests/cases/datasheet_loop.sp"

[[bench]]
name = "model"
command = "python3 model/model_bench.py"
cell = ["amp", "bias"]

[[bench]]
name = "density"
command = "python3 benches/density_bench.py"
cell = ["amp", "bias"]

[[spec]]
name = "agree"
figure = "density.density_difference"
max = 0.01
about = "Agreement"

[[spec]]
name = "ones_mismatch"
figure = "density.ones_error"
max = 0.02
samples = 4
about = "Ones over samples"

[[spec]]
name = "residue_error"
figure = "density.residue_error"
min = -0.01
max = 0.01
about = "Residue"

[[spec]]
name = "residue_error_mismatch"
figure = "density.residue_error"
min = -0.01
max = 0.01
samples = 4
about = "Residue over samples"
