* dyn event: fbdac4_switched from code {{ code_from }} to code {{ code_to }}, skew {{ skew_ns }} ns, edge {{ edge_ns }} ns, nominal models
* Each changing gate is a full linear ramp of {{ edge_ns }} ns (0 to 100 %) whose 50 % point is its edge time.
* The skew is the turn-off edge time minus the turn-on edge time. t = 0 is the 50 % point of the
* first edge and lies at {{ lead_ns }} ns of simulation time.
{{ models }}
.include {{ array }}
.include {{ switched }}
.include {{ load }}
.option reltol={{ reltol }} abstol={{ abstol }}
.temp {{ temperature_c }}
.nodeset v(vbp)={{ vbp_guess_v }}

* Feed the supply, unit current, on level and the two integrator loads
vdd vdd 0 dc {{ vdd_v }}
vss vss 0 dc 0
vswon vswon 0 dc {{ vswon_v }}
iref vbp 0 dc {{ iunit_na }}n
vrefp refp 0 dc {{ vout_v }}
vrefn refn 0 dc {{ vout_v }}
xloadp outp refp integrator_load
xloadn outn refn integrator_load
{% if held %}

* Hold VBP at its operating point during the transient. The 1 S hold is off for the op and turned on
* after it; a source through a resistor took twice the Newton iterations on its fA branch current.
vhold vbphold 0 dc {{ vbp_guess_v }}
ghold vbp 0 vbp vbphold 0
{% endif %}

* Lift the changing gates above VSWON. The op takes each source's dc level (code {{ code_to }}) and the
* transient its ramp (from code {{ code_from }}); ngspice notes the choice in the log. The other gates sit
* on VSWON (on) or VDD (off).
{% for gate in gates %}
{{ gate.source }} {{ gate.net }} vswon dc {{ gate.dc_v }} pwl({{ gate.ramp }})
{% endfor %}

xdut {{ ports | join(" ") }} {{ cell }}

.control
set numdgt=12
save @r.xloadp.r_vg[i] @r.xloadn.r_vg[i] v({{ probe_node }}) v(vbp)

* Solve code {{ code_to }} for the final values
op
let final_ioutp = @r.xloadp.r_vg[i]
let final_ioutn = @r.xloadn.r_vg[i]
let final_vx = v({{ probe_node }})
let final_vbp = v(vbp)
let final_gm_sw = {{ on_switch }}[gm]
let final_gmb_sw = {{ on_switch }}[gmb]
let final_gds_sw = {{ on_switch }}[gds]
let rvg_ohm = @r.xloadp.r_vg[resistance]
let cvg_f = @c.xloadp.c_vg[capacitance]
print final_ioutp final_ioutn final_vx final_vbp final_gm_sw final_gmb_sw final_gds_sw rvg_ohm cvg_f
{% if held %}
alter vhold dc = final_vbp
alter ghold gain = 1
{% endif %}

* Run the event and print it on the grid
tran {{ grid_s }} {{ stop_s }} 0 {{ max_step_s }}
linearize @r.xloadp.r_vg[i] @r.xloadn.r_vg[i] v({{ probe_node }}) v(vbp)
let ioutp = @r.xloadp.r_vg[i]
let ioutn = @r.xloadn.r_vg[i]
let vx = v({{ probe_node }})
let vbpt = v(vbp)
let points = length(time)
print points
let k = 0
while k < points
  let time_$&k = time[k]
  let ioutp_$&k = ioutp[k]
  let ioutn_$&k = ioutn[k]
  let vx_$&k = vx[k]
  let vbp_$&k = vbpt[k]
  print time_$&k ioutp_$&k ioutn_$&k vx_$&k vbp_$&k
  unlet time_$&k ioutp_$&k ioutn_$&k vx_$&k vbp_$&k
  let k = k + 1
end
.endc
.end
