[[spec]]
name = "pull"
figure = "interp_array.end_pull_mv"
max = 10

# held at tt only, so a crossing does not take it
[[spec]]
name = "pull_tt"
figure = "interp_array.end_pull_mv"
max = 8
corners = ["tt"]

# a mismatch row is a sigma, not a bound on one run
[[spec]]
name = "pull_mismatch"
figure = "interp_array.end_pull_mv"
max = 3
samples = 40
