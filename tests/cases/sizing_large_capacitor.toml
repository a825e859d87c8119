[pair]
w = 16.0
l = 8.0
ng = 2

[mirror]
w = 10.0
l = 1.0
ng = 2

[tail]
w = 16.0
l = 8.0
ng = 4

[second]
w = 60.0
l = 1.0
ng = 12

[sink]
w = 48.0
l = 8.0
ng = 12

[bias]
w = 4.0
l = 8.0
ng = 1

[cc]
w = 200.0
l = 200.0

[rz]
w = 0.5
l = 30.0
