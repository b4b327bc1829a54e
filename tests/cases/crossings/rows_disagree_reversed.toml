[[spec]]
name = "pull_b"
figure = "interp_array.end_pull_mv"
max = 12

[[spec]]
name = "pull_a"
figure = "interp_array.end_pull_mv"
max = 10
