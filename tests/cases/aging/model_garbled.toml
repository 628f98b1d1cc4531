# Made-up NBTI model with an inline table left open

[type_a]
amplitude = { value = 3.0, unit = "mV", source = "assumption"
