* a measure whose crossing never comes
vin in 0 1
r1 in out 1k
c1 out 0 1p
.meas tran cross when v(out)=2 rise=1
.end
