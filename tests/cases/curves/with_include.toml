include = "tests/cases/curves/limits.toml"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.95
temp = 85
