* technology output conductance of the cell device {{ probe.name }}: {{ device }} at {{ corner }}, W {{ probe.w_um }} um L {{ probe.l_um }} um, {{ probe.current_na }} nA, {{ points }} drain points{{ (", bulk " ~ source_bulk_v ~ " V above the source") if bulk != "s" else "" }}
{{ models }}
.temp {{ temperature_c }}

* Tighten the relative tolerance: at the default 1e-3 the servo's operating point stops with the gate a few mV
* off, which is percents of the current in weak inversion
.options reltol={{ reltol }}

* Source and swept drain
vsource s 0 {{ nodes.source }}
vdrain d 0 {{ nodes.drain_start }}
{% if bulk != "s" %}

* Bulk held above the source, as the cell's n-well at VDD holds it. The replica shares it, so its gate sets the
* current at this bias.
vbulk {{ bulk }} 0 {{ nodes.bulk }}
{% endif %}

* Replica at the current and |VDS| {{ bias_vds_v }} V: its gate follows the drain's error from the target, and
* the node guesses keep the loop off a solution with the gate far outside the rails
xreplica dreplica g s {{ bulk }} {{ device }} w={{ probe.w_um }}u l={{ probe.l_um }}u ng=1
ireplica dreplica 0 dc {{ probe.current_na }}n
vtarget treplica 0 {{ nodes.bias_drain }}
voffset goffset 0 {{ nodes.gate_guess }}
egate g goffset dreplica treplica {{ loop_gain }}
.nodeset v(g)={{ nodes.gate_guess }} v(dreplica)={{ nodes.bias_drain }}

* Device under test on the replica's gate
xdevice d g s {{ bulk }} {{ device }} w={{ probe.w_um }}u l={{ probe.l_um }}u ng=1

.control
save all @n.xreplica.n{{ device }}[ids] @n.xdevice.n{{ device }}[ids] @n.xdevice.n{{ device }}[gds]

* Read the replica at its operating point, with PSP's small-signal values there
op
echo "replica_ids = $&@n.xreplica.n{{ device }}[ids]"
echo "replica_vds = $&@n.xreplica.n{{ device }}[vds]"
echo "replica_vsb = $&@n.xreplica.n{{ device }}[vsb]"
{% for name in operating_point %}
echo "op_{{ name }} = $&@n.xreplica.n{{ device }}[{{ name }}]"
{% endfor %}

* Drain sweep
dc vdrain {{ nodes.drain_start }} {{ nodes.drain_stop }} {{ nodes.drain_step }}
let vds = abs(v(d) - v(s))
let points = length(vds)
echo "points = $&points"
let ids = @n.xdevice.n{{ device }}[ids]
let gds = @n.xdevice.n{{ device }}[gds]
let k = 0
while k < {{ points }}
  let p = vds[k]
  echo "vds_$&k = $&p"
  let p = ids[k]
  echo "ids_$&k = $&p"
  let p = gds[k]
  echo "gds_$&k = $&p"
  let k = k + 1
end
.endc
.end
