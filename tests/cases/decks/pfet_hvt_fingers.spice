* pfet_01v8_hvt fingers of the pullup at half supply
{{ header }}
vs s 0 {{ vcc }}
vg g 0 0
vd5 d5 0 {{ vcc / 2 }}
vd7 d7 0 {{ vcc / 2 }}
x5 d5 g s s sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15
x7 d7 g s s sky130_fd_pr__pfet_01v8_hvt w=7 l=0.15
.end
