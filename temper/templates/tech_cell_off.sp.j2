* technology operating point of the cell device {{ probe.name }} held off: {{ device }} at {{ corner }}, W {{ probe.w_um }} um L {{ probe.l_um }} um, gate on the bulk {{ source_bulk_v }} V above the source, |VDS| {{ drain_v }} V
{{ models }}
.temp {{ temperature_c }}

* Source, drain and bulk; the gate sits on the bulk as the off switch's gate sits at VDD in the cell
vsource s 0 {{ nodes.source }}
vdrain d 0 {{ nodes.drain }}
vbulk b 0 {{ nodes.bulk }}
xoff d b s b {{ device }} w={{ probe.w_um }}u l={{ probe.l_um }}u ng=1

.control
op
echo "off_vgs = $&@n.xoff.n{{ device }}[vgs]"
echo "off_vds = $&@n.xoff.n{{ device }}[vds]"
echo "off_vsb = $&@n.xoff.n{{ device }}[vsb]"
{% for name in parameters %}
echo "off_{{ name }} = $&@n.xoff.n{{ device }}[{{ name }}]"
{% endfor %}
.endc
.end
