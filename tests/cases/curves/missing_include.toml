include = "tests/cases/curves/absent.toml"
