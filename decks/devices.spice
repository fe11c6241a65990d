* essotables device tables of {{ cell }} at {{ corner.name }}
{{ header }}

* gate, drain and source of an n device; a p device sees each one negated
vgate x 0 0
vdrain y 0 0 ac 0
vsource s 0 0 ac 0
egatep xp 0 x 0 -1
edrainp yp 0 y 0 -1
esourcep sp 0 s 0 -1
{% for device in devices %}

* {{ device.role }}, {{ device.name }} of the netlist: every terminal but the body through its own meter
v{{ device.role }}_d y{{ device.suffix }} {{ device.role }}_d 0
v{{ device.role }}_g x{{ device.suffix }} {{ device.role }}_g 0
v{{ device.role }}_s s{{ device.suffix }} {{ device.role }}_s 0
{{ device.line }}
{% endfor %}

.save {{ saves }}
.end
