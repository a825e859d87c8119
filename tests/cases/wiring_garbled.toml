[wiring]
stage1 = 25.0
mirror = 
