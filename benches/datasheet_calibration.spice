* ----------------------------------------------------------------------------
* datasheet_calibration.spice  whole circuit and logic, RF terminated
* ----------------------------------------------------------------------------
* The datasheet run includes sar_logic.spice ahead of this file, with the
* path of the logic filled in.
.include ../cells/coils.spice
.include ../cells/downmixer.spice

* reset released at 6 ns
.subckt reset_drive rst_n
vrst   rst_n  0 pwl(0 0 5.99n 0 6.01n {vlogic})
.ends reset_drive

* RF terminated throughout
.param arf={sqrt(8*100*1e-6)/2} rf_start=1

.include system_fixture.spice
.option method=gear reltol=1e-3
