* technology transfer: {{ device }} at {{ corner }}, W {{ w_um }} um, |VDS| {{ drain_v }} V, {{ points }} gate points
{{ models }}
.temp {{ temperature_c }}

* Source, drain, gate and bulk nodes
vsource s 0 {{ nodes.source }}
vdrain d 0 {{ nodes.drain }}
vgate g 0 {{ nodes.gate_op }}
{% for probe in probes if probe.bulk %}
v{{ probe.bulk }} {{ probe.bulk }} 0 {{ probe.bulk_node }}
{% endfor %}

* One device a length, and the long device at each reverse bias
{% for probe in probes %}
x{{ probe.name }} d g s {{ probe.bulk or "s" }} {{ device }} w={{ w_um }}u l={{ probe.l_um }}u ng=1
{% endfor %}
{% if half %}

* CS half at its current: the gate follows the drain's error from its target, so |VDS| and the current hold
* together; the node guesses keep the loop off a solution with the gate far outside the rails. The
* tolerance is tightened because the default leaves a 100 nA branch beside the mA sweeps off by 1 %.
.options reltol={{ half.reltol }}
xhalf dhalf ghalf s s {{ device }} w={{ half.w_um }}u l={{ half.l_um }}u ng=1
ihalf dhalf 0 dc {{ half.current_na }}n
vtarget thalf 0 {{ half.drain_node }}
voffset ghalf_offset 0 {{ half.gate_guess_node }}
egate ghalf ghalf_offset dhalf thalf {{ half.loop_gain }}
.nodeset v(ghalf)={{ half.gate_guess_node }} v(dhalf)={{ half.drain_node }}
{% endif %}

.control
save all{% for probe in probes %} @n.x{{ probe.name }}.n{{ device }}[ids]{% endfor %}


* Operating point at the capacitance bias
op
echo "cap_vgs = $&@n.x{{ capacitance }}.n{{ device }}[vgs]"
echo "cap_vds = $&@n.x{{ capacitance }}.n{{ device }}[vds]"
echo "cjd = $&@n.x{{ capacitance }}.n{{ device }}[cjd]"
echo "cgdol = $&@n.x{{ capacitance }}.n{{ device }}[cgdol]"
{% if half %}
echo "half_ids = $&@n.xhalf.n{{ device }}[ids]"
echo "half_vds = $&@n.xhalf.n{{ device }}[vds]"
echo "half_vgs = $&@n.xhalf.n{{ device }}[vgs]"
echo "half_vdss = $&@n.xhalf.n{{ device }}[vdss]"
echo "half_gm = $&@n.xhalf.n{{ device }}[gm]"
{% endif %}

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
