* gm/ID sweep of one {{ grid.finger_um }} um finger: {{ deck.device }}, {{ deck.corner }}, l = {{ deck.length_um }} um, vsb = {{ deck.vsb }} V
{{ preamble }}
.lib {{ library }} {{ section }}
.temp {{ temp }}

* drain voltage follows the step index through the grid's vds list
vg g 0 0
vstep step 0 0
bd d 0 v = {{ "-" if sign < 0 }}pwl(v(step),
{%- for vds in grid.vds %}
+ {{ loop.index0 }}, {{ vds }}{{ "," if not loop.last else ")" }}
{%- endfor %}
vb b 0 {{ -sign * deck.vsb }}
xm d g 0 b {{ deck.device }} w={{ grid.finger_um }}u l={{ deck.length_um }}u ng=1
xarray d g 0 b {{ deck.device }} w={{ grid.finger_um * array_fingers }}u l={{ deck.length_um }}u ng={{ array_fingers }}

.save v(g) v(d){% for key in saved %} @n.xm.n{{ deck.device }}[{{ key }}]{% endfor %}
+{% for key in capacitances %} @n.xarray.n{{ deck.device }}[{{ key }}]{% endfor %}
.dc vg {{ sign * grid.vgs[0] }} {{ sign * grid.vgs[-1] }} {{ sign * (grid.vgs[1] - grid.vgs[0]) | round(6) }} vstep 0 {{ grid.vds | length - 1 }} 1
.end
