* {{ title }}: written by pigment_ring/sizing.py (python -m pigment_ring size) from templates/sizing_core.spice.j2.
* The bandgap's core with an ideal amplifier and ideal mirrors: Q1 (one {{ pnp }} unit)
* at Va, Q2 ({{ n }} units) under R2 at Vb, Vb held equal to Va by EVB.
{% if counts %}
* Counts R1 {{ counts.R1 }}, R2 {{ counts.R2 }}, R3 {{ counts.R3 }}, R4 {{ counts.R4 }} segments of {{ device }}, l = {{ l }} um, in
* series: GCTL sets I into vb and k I into va and into R4; EAMP raises I while Va > Vb, so the loop holds Va = Vb.
{% else %}
* R2 = {{ n2 }} segments of {{ device }}, l = {{ l }} um, in series; FQ1 feeds Q1 k times R2's current
* (Q1 carries k I1 whatever R1 is, since R3 = k R1 and Va = Vb). RSEG: one lone segment carrying 1 uA.
{% endif %}
{{ models }}
.temp 27
* tight tolerances: with reltol 1e-3 the loop's solution moves by up to 0.7 mV from point to point
.options reltol=1e-7 vntol=1e-10 abstol=1e-16 gmin=1e-15
XQ1 0 0 va {{ pnp }}
{% for i in range(n) %}
XQ2_{{ i + 1 }} 0 0 ve2 {{ pnp }}
{% endfor %}
{% if counts %}
{% for name, a, b, count in chains %}
{% for i in range(count) %}
X{{ name }}_{{ i + 1 }} {{ a if i == 0 else name ~ "_" ~ i }} {{ b if i == count - 1 else name ~ "_" ~ (i + 1) }} 0 {{ device }} l={{ l }}
{% endfor %}
{% endfor %}
EAMP ctl 0 va vb 1e6
GB 0 vb ctl 0 1e-6
GA 0 va ctl 0 {{ k }}e-6
G3 0 vref ctl 0 {{ k }}e-6
.nodeset v(va)=0.7 v(vb)=0.7 v(ve2)=0.64 v(ctl)=1 v(vref)=0.75
{% else %}
EVB vb 0 va 0 1
VS vb r2top 0
{% for i in range(n2) %}
XR2_{{ i + 1 }} {{ "r2top" if i == 0 else "r2_" ~ i }} {{ "ve2" if i == n2 - 1 else "r2_" ~ (i + 1) }} 0 {{ device }} l={{ l }}
{% endfor %}
FQ1 0 va VS {{ k }}
XRSEG s 0 0 {{ device }} l={{ l }}
ISEG 0 s 1u
.nodeset v(va)=0.7 v(ve2)=0.64
{% endif %}
.control
set num_threads=1
dc temp -20 85 1
{% if counts %}
wrdata {{ out }} v(va) v(ve2) v(vref)
{% else %}
wrdata {{ out }} v(va) v(ve2) v(s)
{% endif %}
.endc
.end
