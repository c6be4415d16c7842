* reference and programmable bias mirror of the buffer; sizes from {{ source }}
.subckt bias vdd vss en enb ib0 ib1 ibias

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

* mirror array: a base leg on en, and legs on ib0 and ib1, into the ota's bias diode
{{ mos("ma0", "leg0", "ra", "vss", "vss", d.ma0) }}
{{ mos("mw0", "ibias", "en", "leg0", "vss", d.mw0) }}
{{ mos("ma1", "leg1", "ra", "vss", "vss", d.ma1) }}
{{ mos("mw1", "ibias", "ib0", "leg1", "vss", d.mw1) }}
{{ mos("ma2", "leg2", "ra", "vss", "vss", d.ma2) }}
{{ mos("mw2", "ibias", "ib1", "leg2", "vss", d.mw2) }}

* ibias held at vdd while en is low
{{ mos("me3", "ibias", "en", "vdd", "vdd", d.me3) }}
.ends bias
