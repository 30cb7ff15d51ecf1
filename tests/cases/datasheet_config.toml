include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "agree"
figure = "agreement.density_difference"
max = 0.01
about = "Agreement"
