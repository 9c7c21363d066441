kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[spec]]
name = "iq"
about = "Quiescent current at typical"
max = 80

[[spec]]
name = "model_undershoot"
about = "Model against transistors, load-step undershoot"
max = 25
