* ----------------------------------------------------------------------------
* datasheet_fixture.spice  gain fixture without its sources
* ----------------------------------------------------------------------------
* The datasheet runs add their own RF and LO sources to the fixture of the
* conversion gain row.
.include ../cells/coils.spice
.include ../cells/downmixer.spice

* supply
vcc    vcc    0 {vdd}

.include fixture.spice
.option method=gear
