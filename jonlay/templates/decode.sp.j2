* enable and code-0 decode of the buffer; sizes from {{ source }}
.subckt decode vdd vss en d0 d1 d2 d3 enb zero run

* zero = not (en and (d0 or d1 or d2 or d3))
{{ mos("len_n", "enb", "en", "vss", "vss", d.logic_n) }}
{{ mos("len_p", "enb", "en", "vdd", "vdd", d.logic_p) }}
{% for bit in range(4) %}
{{ mos("lnor_n%d" % bit, "nor", "d%d" % bit, "vss", "vss", d.logic_n) }}
{% endfor %}
{{ mos("lnor_p0", "nor1", "d0", "vdd", "vdd", d.logic_p) }}
{{ mos("lnor_p1", "nor2", "d1", "nor1", "vdd", d.logic_p) }}
{{ mos("lnor_p2", "nor3", "d2", "nor2", "vdd", d.logic_p) }}
{{ mos("lnor_p3", "nor", "d3", "nor3", "vdd", d.logic_p) }}
{{ mos("lany_n", "any", "nor", "vss", "vss", d.logic_n) }}
{{ mos("lany_p", "any", "nor", "vdd", "vdd", d.logic_p) }}
{{ mos("lzero_n0", "zero", "en", "zero1", "vss", d.logic_n) }}
{{ mos("lzero_n1", "zero1", "any", "vss", "vss", d.logic_n) }}
{{ mos("lzero_p0", "zero", "en", "vdd", "vdd", d.logic_p) }}
{{ mos("lzero_p1", "zero", "any", "vdd", "vdd", d.logic_p) }}
{{ mos("lrun_n", "run", "zero", "vss", "vss", d.logic_n) }}
{{ mos("lrun_p", "run", "zero", "vdd", "vdd", d.logic_p) }}
.ends decode
