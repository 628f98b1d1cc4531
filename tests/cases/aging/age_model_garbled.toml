# NBTI model with an unclosed table header

[type_a
amplitude = { value = 3.0, unit = "mV", source = "assumption" }
