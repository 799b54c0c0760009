* ----------------------------------------------------------------------------
* reflection.spice  differential S11 at the RF port, LO terminated
* ----------------------------------------------------------------------------
.include reflection_port.spice

* The operating point is solved once before the sweep because .ac alone
* gives up on it after gmin stepping, which op then completes.
.control
op
ac lin 29 57g 64g
meas ac s11_worst_db max vdb(gam) from=57g to=64g
.endc
