* technology transfer of the cell devices: {{ device }} at {{ corner }}, |VDS| {{ drain_v }} V, {{ points }} gate points
{{ models }}
.temp {{ temperature_c }}

* Source, drain{{ ", gate and bulk" if body else " and gate" }} nodes
vsource s 0 {{ nodes.source }}
vdrain d 0 {{ nodes.drain }}
vgate g 0 {{ nodes.gate_start }}
{% for probe in probes if probe.bulk %}
v{{ probe.bulk }} {{ probe.bulk }} 0 {{ probe.bulk_node }}
{% endfor %}

* Each cell device at its own W and L, {{ "bulk above the source by the bias in its name" if body else "bulk on the source" }}
{% for probe in probes %}
x{{ probe.name }} d g s {{ probe.bulk or "s" }} {{ device }} w={{ probe.w_um }}u l={{ probe.l_um }}u ng=1
{% endfor %}

.control
save all{% for probe in probes %} @n.x{{ probe.name }}.n{{ device }}[ids]{% endfor %}


* Gate sweep
dc vgate {{ nodes.gate_start }} {{ nodes.gate_stop }} {{ nodes.gate_step }}
let vgs = abs(v(g) - v(s))
let points = length(vgs)
echo "points = $&points"
{% for probe in probes %}
let ids_{{ probe.name }} = @n.x{{ probe.name }}.n{{ device }}[ids]
{% endfor %}
let k = 0
while k < {{ points }}
  let p = vgs[k]
  echo "vgs_$&k = $&p"
{% for probe in probes %}
  let p = ids_{{ probe.name }}[k]
  echo "ids_{{ probe.name }}_$&k = $&p"
{% endfor %}
  let k = k + 1
end
.endc
.end
