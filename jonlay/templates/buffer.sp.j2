* buffer op-amp with its reference, bias mirror and code-0 decode; sizes from {{ source }}
.subckt buffer vdd vss inp inn out d0 d1 d2 d3 ib0 ib1 en ibias

* enable and code-0 decode: zero = not (en and (d0 or d1 or d2 or d3))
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

* reference: the current that sets VGS of mr1 across the rppd string
{{ resistors("rr", "ra", "vss") }}
{{ mos("mr1", "rb", "ra", "vss", "vss", d.mr1) }}
{{ mos("mr2", "rc", "rb", "ra", "vss", d.mr2) }}
{{ mos("mr3", "rc", "rc", "vdd", "vdd", d.mr3) }}
{{ mos("mr4", "rb", "rc", "vdd", "vdd", d.mr4) }}
{{ mos("mrc", "vss", "rb", "vss", "vss", d.mrc) }}
{{ mos("me1", "rc", "en", "vdd", "vdd", d.me1) }}
{{ mos("me2", "rb", "enb", "vss", "vss", d.me2) }}

* start-up: st is low until the reference conducts
{{ mos("ms1", "rb", "st", "vdd", "vdd", d.ms1) }}
{{ mos("ms2", "st", "rc", "vdd", "vdd", d.ms2) }}
{{ mos("ms3", "st", "enb", "vss", "vss", d.ms3) }}
{{ mos("ms4", "vss", "st", "vss", "vss", d.ms4) }}

* mirror array: a base leg on en, and legs on ib0 and ib1, into the bias diode
{{ mos("ma0", "leg0", "ra", "vss", "vss", d.ma0) }}
{{ mos("mw0", "ibias", "en", "leg0", "vss", d.mw0) }}
{{ mos("ma1", "leg1", "ra", "vss", "vss", d.ma1) }}
{{ mos("mw1", "ibias", "ib0", "leg1", "vss", d.mw1) }}
{{ mos("ma2", "leg2", "ra", "vss", "vss", d.ma2) }}
{{ mos("mw2", "ibias", "ib1", "leg2", "vss", d.mw2) }}
{{ mos("mpb", "ibias", "ibias", "vdd", "vdd", d.mpb) }}
{{ mos("me3", "ibias", "en", "vdd", "vdd", d.me3) }}

* bias-line filter: rhigh with its body on vdd from the diode to the source gates, and a MIM to vdd
{{ resistors("rf", "ibias", "pbias", "vdd") }}
{{ cap("cf", "pbias", "vdd", c.cf) }}

* bypass across rf, closed while en is low and until the settle flag rdy has charged
{{ mos("mbp", "pbias", "byp", "ibias", "vdd", d.mbp) }}
{{ mos("mfl", "rdy", "pbias", "vdd", "vdd", d.mfl) }}
{{ mos("mfr", "rdy", "enb", "vss", "vss", d.mfr) }}
{{ cap("cfl", "rdy", "vss", c.cfl) }}
{{ mos("lrdy_n", "bypb", "rdy", "vss", "vss", d.logic_n) }}
{{ mos("lrdy_p", "bypb", "rdy", "vdd", "vdd", d.logic_p) }}
{{ mos("lbyp_n", "byp", "bypb", "vss", "vss", d.logic_n) }}
{{ mos("lbyp_p", "byp", "bypb", "vdd", "vdd", d.logic_p) }}

* first stage: PMOS pair in its own n-well on cs, NMOS loads, cascoded NMOS mirrors, PMOS mirror
{{ mos("mt", "cs", "pbias", "vdd", "vdd", d.mt) }}
{{ mos("m1a1", "da", "inp", "cs", "cs", d.m1a1) }}
{{ mos("m1a2", "da", "inp", "cs", "cs", d.m1a2) }}
{{ mos("m1b1", "db", "inn", "cs", "cs", d.m1b1) }}
{{ mos("m1b2", "db", "inn", "cs", "cs", d.m1b2) }}
{{ mos("m3", "da", "da", "vss", "vss", d.m3) }}
{{ mos("m4", "db", "db", "vss", "vss", d.m4) }}
{{ mos("m5", "dm", "da", "vss", "vss", d.m5) }}
{{ mos("m5c", "pm", "vcas", "dm", "vss", d.m5c) }}
{{ mos("m6", "dn", "db", "vss", "vss", d.m6) }}
{{ mos("m6c", "o1", "vcas", "dn", "vss", d.m6c) }}
{{ mos("m7", "pm", "pm", "vdd", "vdd", d.m7) }}
{{ mos("m8", "o1", "pm", "vdd", "vdd", d.m8) }}

* cascode gate: a load-sized diode under a narrower one
{{ mos("mcp", "vcas", "pbias", "vdd", "vdd", d.mcp) }}
{{ mos("mcb2", "vcas", "vcas", "cb1", "vss", d.mcb2) }}
{{ mos("mcb1", "cb1", "cb1", "vss", "vss", d.mcb1) }}

* second stage and its load, which code 0 switches off
{{ mos("mo", "out", "o1", "vss", "vss", d.mo) }}
{{ mos("ml", "ld", "pbias", "vdd", "vdd", d.ml) }}
{{ mos("mls", "out", "zero", "ld", "vdd", d.mls) }}

* compensation: Rz from o1, the MIM's bottom plate on out
{{ resistors("rz", "o1", "zc") }}
{{ cap("cc", "zc", "out", c.cc) }}

* code 0: out to vss, o1 parked through a transmission gate at the gate of a replica of the output device
{{ mos("mz", "out", "zero", "vss", "vss", d.mz) }}
{{ mos("mrp", "rpd", "pbias", "vdd", "vdd", d.mrp) }}
{{ mos("mrs", "vpark", "run", "rpd", "vdd", d.mrs) }}
{{ mos("mrd", "vpark", "vpark", "vss", "vss", d.mrd) }}
{{ mos("mps", "o1", "zero", "vpark", "vss", d.mps) }}
{{ mos("mpsp", "o1", "run", "vpark", "vdd", d.mpsp) }}
.ends buffer
