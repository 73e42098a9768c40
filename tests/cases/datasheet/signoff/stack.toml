kind = "analog"

[[spec]]
name = "stack_vmax"
figure = "stress.vmax_v"
max = 1.98
unit = "V"
about = "stack alone, largest voltage"
