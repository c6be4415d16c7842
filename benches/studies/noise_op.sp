* operating point of the gate-bias generator at code 8 for the noise estimate
Xdut vdd 0 vref d0 d1 d2 d3 ib0 ib1 en out gatebias
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ven en 0 {vdd}
Vib0 ib0 0 {vdd*(ib-2*floor(ib/2))}
Vib1 ib1 0 {vdd*floor(ib/2)}
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 {vdd}

.control
set num_threads=1
op

* temperature from the deck's .temp
let kelvin = $temp + 273.15
echo "kelvin = $&kelvin"

* buffer devices
foreach name m1a1 m1a2 m1b1 m1b2 m7 m8 ml
  let gm = @n.xdut.xbuffer.xota.x{$name}.nsg13_lv_pmos[gm]
  let id = @n.xdut.xbuffer.xota.x{$name}.nsg13_lv_pmos[ids]
  let sfl = @n.xdut.xbuffer.xota.x{$name}.nsg13_lv_pmos[sfl]
  echo "{$name}.gm = $&gm"
  echo "{$name}.id = $&id"
  echo "{$name}.sfl = $&sfl"
end
foreach name m3 m4 m5 m6 mo
  let gm = @n.xdut.xbuffer.xota.x{$name}.nsg13_lv_nmos[gm]
  let id = @n.xdut.xbuffer.xota.x{$name}.nsg13_lv_nmos[ids]
  let sfl = @n.xdut.xbuffer.xota.x{$name}.nsg13_lv_nmos[sfl]
  echo "{$name}.gm = $&gm"
  echo "{$name}.id = $&id"
  echo "{$name}.sfl = $&sfl"
end

* compensation
let cc = @c.xdut.xbuffer.xota.xcc.c1[capacitance]
let rz = @n.xdut.xbuffer.xota.xrz0.nr1[r_ac]
echo "cc = $&cc"
echo "rz.r = $&rz"

* the four tree switches on at code 8; at vds near zero gds is 1/Ron
foreach name s1_8 s2_4 s3_2 s4_1
  let gds = @n.xdut.xdac.x{$name}.nsg13_lv_nmos[gds]
  echo "{$name}.gds = $&gds"
end

* ladder strips, small-signal resistance
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let r = @n.xdut.xdac.xladder.xarray.xr{$index}.nr1[r_ac]
  echo "r{$index}.r = $&r"
end
.endc
.end
