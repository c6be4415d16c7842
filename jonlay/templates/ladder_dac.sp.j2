* 4-bit ladder DAC: the rppd ladder, a binary NMOS switch tree from tap k to dac, the code inverters; sizes from {{ source }}
.subckt ladder_dac vss vdd vref d0 d1 d2 d3 dac
X{{ ladder }} {{ ladder_ports | join(' ') }} {{ ladder }}

* code inverters
{% for bit in range(4) %}
{{ mos("inv_n%d" % bit, "d%db" % bit, "d%d" % bit, "vss", "vss", d.logic_n) }}
{{ mos("inv_p%d" % bit, "d%db" % bit, "d%d" % bit, "vdd", "vdd", d.logic_p) }}
{% endfor %}

* switch tree, the leaf level on d0; the even branch of each pair closes when its bit is low
{% for switch in tree %}
{{ mos(switch.name, switch.upper, switch.gate, switch.lower, "vss", d.tree) }}
{% endfor %}
.ends ladder_dac
