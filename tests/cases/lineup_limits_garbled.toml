[[corner]]
name = "tt"
process = "tt"
vdd = 0.76 V
temp = 27
params = {vdrv = 0.65, vbias = 3.3}
