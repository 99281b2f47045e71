[[spec]]
name = "locked_row"
figure = "bench.locked"
min = 2
about = "a locked row"
