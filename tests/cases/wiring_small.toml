[wiring]
stage1 = 25.0
mirror = 3.0
OUT = 19.99
