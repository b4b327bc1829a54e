[[spec]]
name = "pull"
figure = "interp_array.end_pull_mv
max = 10
