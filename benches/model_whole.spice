* ----------------------------------------------------------------------------
* model_whole.spice  whole circuit for the model's load and gain figures
* ----------------------------------------------------------------------------
* The gain fixture of the conversion gain row, plus a differential AC current
* into the loads that the model bench reads as the IF transimpedance. The
* bench includes the standard cells of the tie cells.
.include ../cells/coils.spice
.include ../cells/downmixer.spice

* supply
vcc    vcc    0 {vdd}

.include fixture.spice

* AC current into the loads, one unit each way
iload_p 0 xdut.c_p dc 0 ac 1
iload_n 0 xdut.c_n dc 0 ac 1 180

.include conversion.spice
