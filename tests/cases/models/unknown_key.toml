# A model with a key that the reader does not know
[[model]]
device = "sg13_lv_nmos"
temperature = 85
vdd = 1.2
widths = [0.15, 0.3]
lengths = [0.13, 1]
threshold = [[0.44, 0.2], [0.44, 0.2]]
slope = [[1.4, 1.2], [1.4, 1.2]]
dibl = [[0.04, 0.02], [0.04, 0.02]]
gate = [[-22, -21], [-22, -21]]
overlap = [[-27, -27], [-27, -27]]
junction = [[-31, -31], [-31, -31]]
saturation = [[-10, -10], [-10, -10]]
alpha_threshold = [[0.3, 0.3], [0.3, 0.3]]
alpha = [[1.3, 1.6], [1.3, 1.6]]
saturation_voltage = [[0.5, 0.8], [0.5, 0.8]]
corner = "tt"
