* ----------------------------------------------------------------------------
* downmixer.spice  analog top of the calibrated down-conversion mixer
* ----------------------------------------------------------------------------
.subckt downmixer rf_p rf_n lo_p lo_n if_p if_n iref trim0 trim1 trim2 trim3 trim4 trim5 done strobe rst_n cmp vcc vlogic vss
xcoil rf_p rf_n in_p in_n emit_p emit_n vss coils
xcore in_p in_n emit_p emit_n lo_p lo_n lo_cm c_p c_n if_p if_n vbp nbias vcc vss mixer_core
xbias iref vbp lo_cm nbias helper helper vcc vss bias_mirror
xdac trim0 trim1 trim2 trim3 trim4 trim5 done c_p c_n nbias vcc vlogic vss trim_dac
xcmp if_p if_n strobe rst_n cmp nbias vcc vlogic vss comparator
.ends downmixer
