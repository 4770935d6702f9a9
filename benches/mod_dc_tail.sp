* mod_dc_tail -- mod_dc with the first op-amp's tail recorded

* The extracted layout names ota1's tail xota_tail, one level below dsm_int1,
* where the schematic has xota.tail. This deck runs on the extracted layout.
.save v(xdut.xint1.xota_tail)
.meas tran tail_max_v max v(xdut.xint1.xota_tail) from={32*tclk} to={288*tclk}
* The supply's source value stands for the pin, since its 1 ohm drops under 1 mV.
.meas tran tail_vsd_min_v param='vdd - tail_max_v'

.include mod_dc.sp
