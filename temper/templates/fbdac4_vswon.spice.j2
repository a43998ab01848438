* {{ cell }}: VSWON generator of fbdac4
* Generated from the table of temper/block/vswon.py at the sizing {{ source }}; edit the table, not this netlist.
.subckt {{ cell }} {{ ports | join(" ") }}
{% for device in devices %}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ device.model }} w={{ device.w }} l={{ device.l }} ng=1
{% endfor %}
.ends {{ cell }}
