# Evaluation 40 of run Q3 (doc/optimiser.rst), a draw around the hand sizing that the layout generator refuses: its
# 56.9 um resistor has no equal split into bars short enough for the room under the stage1 track. Lengths and widths in
# um, w over all fingers.

[pair]
w = 3.49
l = 10.0
ng = 1

[mirror]
w = 3.75
l = 0.58
ng = 1

[tail]
w = 6.24
l = 4.97
ng = 3

[second]
w = 18.75
l = 0.58
ng = 5

[sink]
w = 16.64
l = 4.97
ng = 8

[bias]
w = 2.08
l = 4.97
ng = 1

[cc]
w = 50.0
l = 39.2

[rz]
w = 0.5
l = 56.9

