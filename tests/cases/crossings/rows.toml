# rows of a small configuration for the crossings tests
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test rows only"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vref = 1.2}

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "sampler_stress"
deck = "benches/sampler_stress.sp"

[[bench]]
name = "dac_settling"
deck = "benches/dac_settling.sp"

[[spec]]
name = "startup"
figure = "startup.boost_cycles"
max = 2
unit = "samples"

[[spec]]
name = "startup_mismatch"
figure = "startup.boost_cycles"
max = 2
unit = "samples"
samples = 40

[[spec]]
name = "sampler_terminal_voltage"
figure = "sampler_stress.sampler_terminal_v"
max = 1.65
unit = "V"

[[spec]]
name = "dac_settling"
figure = "dac_settling.error_lsb"
max = 0.5
unit = "LSB"

[[spec]]
name = "dc_error"
figure = "dc.max_error_lsb"
max = 2
unit = "LSB"
