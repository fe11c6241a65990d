* missing include
.include /nonexistent/nokit/models.spice
vin in 0 1
r1 in 0 1k
.end
