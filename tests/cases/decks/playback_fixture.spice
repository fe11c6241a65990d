* essotables playback of {{ name }} {{ variant }}, {{ kind }} edge into {{ r_fixture }} ohm to {{ v_fixture }} V
{{ subcircuit }}

* ideal rails, with an ammeter in VDD
vsupply supply 0 {{ vcc }}
vdd supply vdd 0
vss vss 0 0

* edge clocks in ns and table selectors
vrising rising 0 {{ rising }}
vfalling falling 0 {{ falling }}
vrise rise 0 pwl(0 {{ before }} {{ switch }} {{ before }} {{ start }} {{ after }})
vextra extra 0 pwl(0 {{ before }} {{ switch }} {{ before }} {{ start }} {{ after }})

* driver into its fixture
xdriver pad vdd vss rising falling rise extra {{ name }}_{{ variant }}
rfixture pad fixture {{ r_fixture }}
vfixture fixture 0 {{ v_fixture }}

.option method=gear
.save v(pad) vdd#branch
.end
