include = "tests/cases/table/limits.toml"

[[spec]]
name = "own_row"
figure = "bench.own"
max = 1
about = "a row of our own, with a | in its text"
