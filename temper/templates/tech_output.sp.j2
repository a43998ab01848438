* technology output conductance: {{ device }} at {{ corner }}, W {{ w_um }} um, V_OD {{ overdrive_v }} V, {{ points }} drain points
{{ models }}
.temp {{ temperature_c }}

* Source and drain nodes
vsource s 0 {{ nodes.source }}
vdrain d 0 {{ nodes.drain_start }}

* One device a length, each with its gate at V_T of that length plus V_OD
{% for probe in probes %}
v{{ probe.gate }} {{ probe.gate }} 0 {{ probe.gate_node }}
x{{ probe.name }} d {{ probe.gate }} s s {{ device }} w={{ w_um }}u l={{ probe.l_um }}u ng=1
{% endfor %}

.control
save all{% for probe in probes %} @n.x{{ probe.name }}.n{{ device }}[ids] @n.x{{ probe.name }}.n{{ device }}[gds]{% endfor %}


* Drain sweep
dc vdrain {{ nodes.drain_start }} {{ nodes.drain_stop }} {{ nodes.drain_step }}
let vds = abs(v(d) - v(s))
let points = length(vds)
echo "points = $&points"
{% for probe in probes %}
let ids_{{ probe.name }} = @n.x{{ probe.name }}.n{{ device }}[ids]
let gds_{{ probe.name }} = @n.x{{ probe.name }}.n{{ device }}[gds]
{% endfor %}
let k = 0
while k < {{ points }}
  let p = vds[k]
  echo "vds_$&k = $&p"
{% for probe in probes %}
  let p = ids_{{ probe.name }}[k]
  echo "ids_{{ probe.name }}_$&k = $&p"
  let p = gds_{{ probe.name }}[k]
  echo "gds_{{ probe.name }}_$&k = $&p"
{% endfor %}
  let k = k + 1
end
.endc
.end
