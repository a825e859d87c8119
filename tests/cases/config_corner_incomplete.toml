[[corner]]
name = "ss_cold"
process = "ss"
temp = -40
