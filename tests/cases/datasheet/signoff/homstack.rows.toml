kind = "models"

[[spec]]
name = "main_tt"
figure = "tone.gain_db"
min = 15
unit = "dB"
corners = ["tt"]
about = "tone gain, typical"

[[spec]]
name = "s21"
figure = "sp.s21_db"
min = 15
unit = "dB"
about = "S21 at 3.5 GHz | pads included"

[[spec]]
name = "pq_mismatch"
figure = "idle.pq_mw"
max = 180
unit = "mW"
samples = 3
about = "quiescent power in every mismatch sample"

[[spec]]
name = "model_agreement"
figure = "model.p1db_err_db"
max = 0.5
unit = "dB"
about = "model against transistors"

[[spec]]
name = "ampm"
figure = "pcomp.ampm_deg"
max = 8
unit = "deg"
stretch = true
about = "AM-PM at P1dB"
