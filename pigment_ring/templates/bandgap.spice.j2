* {{ cell.name }}: cascode-mirror current-mode bandgap reference, rendered by pigment_ring/blocks/bandgap.py
.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for i in cell.instances %}
{{ i.line }}
{% endfor %}
.ends {{ cell.name }}
