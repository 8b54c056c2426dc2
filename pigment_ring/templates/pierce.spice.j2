* {{ cell.name }}: Pierce crystal-oscillator amplifier, rendered by pigment_ring/blocks/pierce.py
.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for i in cell.instances %}
{{ i.line }}
{% endfor %}
.ends {{ cell.name }}
