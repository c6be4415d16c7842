* off-state current of one NMOS at VGS = 0 and a given VDS, per um of width
XM1 d 0 0 0 sg13_lv_nmos w={width*1e-6} l={length*1e-6} ng=1 m=1
Vd d 0 {vds}
.csparam width={width}
.control
set num_threads=1
op
let id_w = -i(vd)/{width}
echo "id_w = $&id_w"
.endc
.end
