[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = "ibias=1u"
