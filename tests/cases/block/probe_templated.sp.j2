pipsah_tha block check case: a probe name built by the template
* ---------------------------------------------------------------------------
* probe_templated.sp.j2 : probe names the check cannot read unrendered
* ---------------------------------------------------------------------------
xdut  vinp vinn voutp voutn vcm clk vdd vss pipsah_tha

.control
tran 1n 10n
{% for net in ("gp", "gn") %}
let gate_{{ net }} = v(xdut.{{ net }})
{% endfor %}
.endc
.end
