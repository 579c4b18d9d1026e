# Reference point of the specify delays, as in spec/characterise.toml

[reference]
slew = 0.0531329
load = 0.00887357
