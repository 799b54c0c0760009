* ----------------------------------------------------------------------------
* start_nodes.spice  operating-point start of the analog top
* ----------------------------------------------------------------------------
* The kit's npn13G2 has self-heating, and from an all-zero start its thermal
* node takes NaN in the first Newton step. Whether gmin stepping then finds
* the operating point depends on netlist order and each mismatch draw, and
* at 2.75 V and 85 C it failed in some draws. The nets of every HBT and the
* bias nets therefore start near their solution, fitted to vdd from the
* nominal runs at 2.25, 2.5 and 2.75 V. A nodeset is released once the
* solution is found, so the operating point itself does not move.

* mirror and LO common mode
.nodeset v(xdut.nbias)={1.06}
.nodeset v(xdut.vbp)={0.89}
.nodeset v(xdut.helper)={0.89}
.nodeset v(xdut.lo_cm)={1.93}
.nodeset v(xdut.xbias.pgate)={1.31*vdd - 1.86}
.nodeset v(xdut.xbias.col)={1.67}
.nodeset v(xdut.xbias.col_r)={0.91}
.nodeset v(xdut.xbias.emit_r)={0.03}
.nodeset v(xdut.xbias.base_r)={0.89}
.nodeset v(xdut.xbias.helper_col)={1.22*vdd - 1.12}
.nodeset v(xdut.xbias.cascode_base)={1.76}
.nodeset v(xdut.xbias.lo_ref)={1.93}
.nodeset v(xdut.xbias.lo_mid)={0.26*vdd + 0.49}
.nodeset v(xdut.xbias.lo_tap)={0.21*vdd + 0.45}

* core
.nodeset v(xdut.emit_p)={0.002}
.nodeset v(xdut.emit_n)={0.002}
.nodeset v(xdut.xcore.xgm_e_p1)={0.03}
.nodeset v(xdut.xcore.xgm_e_p2)={0.03}
.nodeset v(xdut.xcore.xgm_e_n1)={0.03}
.nodeset v(xdut.xcore.xgm_e_n2)={0.03}
.nodeset v(xdut.xcore.xgm_base_p)={0.89}
.nodeset v(xdut.xcore.xgm_base_n)={0.89}
.nodeset v(xdut.xcore.tail_p)={1.07}
.nodeset v(xdut.xcore.tail_n)={1.07}
.nodeset v(xdut.xcore.xsw_base_p)={1.93}
.nodeset v(xdut.xcore.xsw_base_n)={1.93}
.nodeset v(xdut.c_p)={0.79*vdd + 0.10}
.nodeset v(xdut.c_n)={0.79*vdd + 0.10}
.nodeset v(xdut.xcore.xld_col_p)={0.83*vdd - 0.04}
.nodeset v(xdut.xcore.xld_col_n)={0.83*vdd - 0.04}
.nodeset v(if_p)={vdd - 1.34}
.nodeset v(if_n)={vdd - 1.34}

* comparator preamplifier
.nodeset v(xdut.xcmp.shift_p)={0.56*vdd + 0.62}
.nodeset v(xdut.xcmp.shift_n)={0.56*vdd + 0.62}
.nodeset v(xdut.xcmp.tail)={vdd - 1.26}
.nodeset v(xdut.xcmp.coll_p)={0.8*vdd}
.nodeset v(xdut.xcmp.coll_n)={0.8*vdd}

* DAC bias
.nodeset v(xdut.xdac.unit_bias)={1.05}
.nodeset v(xdut.xdac.pbias)={1.21*vdd - 1.79}
