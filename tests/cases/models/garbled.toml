# A models file cut off inside a grid
[[model]]
device = "sg13_lv_nmos"
threshold = [
  [0.4, 0.3
