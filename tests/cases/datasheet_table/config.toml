include = "limits.toml"

[[spec]]
name = "model_step"
about = "Model: settling of the 1 V step at x4"
figure = "model.settle_ns"
max = 500
unit = "ns"
