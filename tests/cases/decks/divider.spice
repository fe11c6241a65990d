* divider for engine tests
vin in 0 1
r1 in out 1k
r2 out 0 3k
.end
