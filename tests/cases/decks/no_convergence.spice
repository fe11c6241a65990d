* two sources in a loop, no operating point
vin in 0 1
v2 in 0 2
r1 in out 1k
r2 out 0 3k
.end
