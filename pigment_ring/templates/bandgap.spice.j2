* {{ cell.name }}: cascode-mirror current-mode bandgap reference (pigment_ring blocks/bandgap.py), written from
* templates/bandgap.spice.j2 after its children's subcircuits. A CMOS Bandgap Reference Voltage Generator for a
* CMOS Active Pixel Sensor Imager, section 2, Fig. 1: Vref = k I R4 = (VBE1 / R1 + VT k ln(kN) / R2) R4, k = {{ cell.k }}, N = {{ cell.n }}.
* Segments: {% for r, n in cell.segments.items() %}{{ r }} {{ n }}{{ ", " if not loop.last }}{% endfor %} (R4 = R4A + R4B; VBIASL at their tap).
* Nets: va (Q1 emitter, R1, branch a), vb (branch b, R2 and R3), ve2 (Q2 emitters, the foot of R2), pa pb pc
* (mirror drains, cascode sources), xm (amplifier load diode), tail (pair sources), nbias (tail mirror diode),
* su (start node), sd (release sensor's load diode), st (release sensor's tail); the PTAT loop: vy (top of R5, held
* at Va), ve3 (Q3 emitters, the foot of R5), gp (the output mirror's gates), xp (its load diode), tp (its pair's tail).
* IPTAT: the PTAT current output, I5 R5 = VBE1 - VBE3, sourced into the user's load.
.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for i in cell.instances %}
{{ i.line }}
{% endfor %}
.ends {{ cell.name }}
