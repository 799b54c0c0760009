* ----------------------------------------------------------------------------
* trim_fixture.spice  whole circuit of the system deck with held logic
* ----------------------------------------------------------------------------
* Includes as in system.sp, with trim_logic.spice in place of the search, and
* the system fixture unchanged. The trim bench adds the injection sources
* after it, because sources draw no mismatch.
.include ../cells/coils.spice
.include ../cells/downmixer.spice
.include trim_logic.spice

* reset held low: the search is not run here
.subckt reset_drive rst_n
vrst   rst_n  0 dc 0
.ends reset_drive

* RF terminated throughout
.param arf={sqrt(8*100*1e-6)/2} rf_start=1

.include system_fixture.spice

* differential current into the loads, set by the bench
iinject_p 0 xdut.c_p dc 0 pwl(0 0 1 0)
iinject_n xdut.c_n 0 dc 0 pwl(0 0 1 0)
