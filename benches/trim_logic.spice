* ----------------------------------------------------------------------------
* trim_logic.spice  search outputs held by sources, for the trim bench
* ----------------------------------------------------------------------------
* The port list and the nine drivers, in their order, are those of
* sar_logic.spice, so a seed draws the same die as in the whole-circuit run.
* Sources take the place of the search, and the trim bench sets them.
.subckt sar_logic clk rst_n cmp trim0 trim1 trim2 trim3 trim4 trim5 strobe
+ done cal_rst_n vlogic vss

* ----------------------------------------------------------------------------
* Held outputs: code 32, done low, offset storage, strobe low
* ----------------------------------------------------------------------------
vtrim0   a_trim0     vss dc 0
vtrim1   a_trim1     vss dc 0
vtrim2   a_trim2     vss dc 0
vtrim3   a_trim3     vss dc 0
vtrim4   a_trim4     vss dc 0
vtrim5   a_trim5     vss dc {vlogic}
vstrobe  a_strobe    vss dc 0 pwl(0 0 1 0)
vdone    a_done      vss dc 0
vcal     a_cal_rst_n vss dc 0 pwl(0 0 1 0)

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
xdrive_trim0   trim0     a_trim0     vlogic vss sg13g2_buf_2
xdrive_trim1   trim1     a_trim1     vlogic vss sg13g2_buf_2
xdrive_trim2   trim2     a_trim2     vlogic vss sg13g2_buf_2
xdrive_trim3   trim3     a_trim3     vlogic vss sg13g2_buf_2
xdrive_trim4   trim4     a_trim4     vlogic vss sg13g2_buf_2
xdrive_trim5   trim5     a_trim5     vlogic vss sg13g2_buf_2
xdrive_strobe  strobe    a_strobe    vlogic vss sg13g2_buf_2
xdrive_done    done      a_done      vlogic vss sg13g2_buf_2
xdrive_cal     cal_rst_n a_cal_rst_n vlogic vss sg13g2_buf_2

.ends sar_logic
