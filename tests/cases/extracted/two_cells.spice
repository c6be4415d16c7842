* two subcircuits, where a net name would not say which cell it belongs to
.subckt first vss o1
Cw0 o1 vss 1f
.ends first
.subckt second vss o1
Cw0 o1 vss 2f
.ends second
