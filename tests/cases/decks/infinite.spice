* a source across a vanishing resistor gives an infinite current
vin in 0 1e300
r1 in 0 1e-12
r2 in out 1k
r3 out 0 3k
.end
