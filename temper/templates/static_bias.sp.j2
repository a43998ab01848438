* static bias: simple cell at {{ corner }}, output at {{ vout_v }} V, SW gate swept
{{ models }}
.temp {{ temperature_c }}
.include {{ cell_file }}

* Supply, master diode and outputs
vdd vdd 0 {{ vdd_v }}
iref vbp 0 {{ iunit_na }}n
{% for half in range(halves) %}
xmaster{{ half }} vbp vbp vdd vdd {{ device }} w={{ half_w_um }}u l={{ l_um }}u ng=1
{% endfor %}
vgp vgp 0 {{ gate_start_v }}
vgn vgn 0 {{ vdd_v }}
voutp outp 0 {{ vout_v }}
voutn outn 0 {{ vout_v }}
xcell vdd vbp vgp vgn outp outn fbdac4_unit
.nodeset v(vbp)={{ vbp_guess_v }}

.control
save all @n.xcell.xcs_a.n{{ device }}[vds] @n.xcell.xcs_a.n{{ device }}[vdss] @n.xcell.xsw.n{{ device }}[vds] @n.xcell.xsw.n{{ device }}[vdss]
dc vgp {{ gate_start_v }} {{ gate_stop_v }} {{ gate_step_v }}

* Margins past the saturation edge, |vds| - |vdss| of a CS half and of the SW
let gate = v(vgp)
let margin_cs = abs(@n.xcell.xcs_a.n{{ device }}[vds]) - abs(@n.xcell.xcs_a.n{{ device }}[vdss])
let margin_sw = abs(@n.xcell.xsw.n{{ device }}[vds]) - abs(@n.xcell.xsw.n{{ device }}[vdss])
let current = i(voutp)
let points = length(gate)
echo "points = $&points"
let k = 0
while k < points
  let p = gate[k]
  echo "gate_$&k = $&p"
  let p = margin_cs[k]
  echo "margin_cs_$&k = $&p"
  let p = margin_sw[k]
  echo "margin_sw_$&k = $&p"
  let p = current[k]
  echo "iout_$&k = $&p"
  let k = k + 1
end
.endc
.end
