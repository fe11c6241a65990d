* essotables {{ group }} fixture at {{ corner.name }}
{% import "dc_fixture.spice" as dc %}
{{ header }}
{{ netlist }}
{% for cell in cells %}
{{ dc.fixture(cell, corner.vdd) }}
{% endfor %}
.end
