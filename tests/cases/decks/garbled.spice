* garbled element line
vin in 0 1
r1 in out
r2 out 0 3k
xbad out 0 nokit_cell
.end
