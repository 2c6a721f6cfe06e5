# the design rows of signoff/fgtrim.toml, for the design-check tests
[[spec]]
name = "read_lo"
figure = "program.read_lo_v"
min = 0.3

[[spec]]
name = "fg_stress"
figure = "program.fg_stress_v"
max = 3.6

[[spec]]
name = "start_shift"
figure = "start.shift_mv"
max = 5

[[spec]]
name = "exit_shift"
figure = "program.exit_shift_mv"
max = 1

[[spec]]
name = "supply_hold"
figure = "run.supply_mv"
max = 2
