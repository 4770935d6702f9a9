* tg_ron -- input transmission gate on-resistance over the input range

* The switch is a leaf inside dsm_int1, so its netlist is read from the project root.
.include build/xschem/dsm_tgl.spice

* ---------------------------------------------------------- supply
vdd_s   vdd_s  0      {vdd}
rvdd    vdd_s  vdd    1

* ---------------------------------------------------------- gates
ven     en_s   0      {vdd}
ren     en_s   en     50
venb    enb_s  0      0
renb    enb_s  enb    50

* ---------------------------------------------------------- switch
* A 2 uA sink from the far side reads the on-resistance as (v(a) - v(b)) / 2 uA.
vin     in_s   0      0.81
rin     in_s   a      100
xdut    a  b  en  enb  vdd  0  dsm_tgl
iload   b      0      2u

* ---------------------------------------------------------- sweep
.control
dc vin 0.31 1.31 0.005
let ron = (v(a) - v(b)) / 2u
meas dc tg_ron_max_ohm max ron
.endc

.end
