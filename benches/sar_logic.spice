* ----------------------------------------------------------------------------
* sar_logic.spice  calibration logic by d_cosim with standard-cell drivers
* ----------------------------------------------------------------------------
* The deck that uses this subcircuit must .include the kit's sg13g2_stdcell
* transistor netlist and define the parameter vlogic.

.subckt sar_logic clk rst_n cmp trim0 trim1 trim2 trim3 trim4 trim5 strobe
+ done cal_rst_n vlogic vss

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* The shim keeps its output history in a static of the shared object, so a
* second instance in one deck needs its own copy of the object and its own
* irreversible value, or both instances fail.
.model sar_cosim    d_cosim    simulation="$ROOT/build/logic/sar_logic.so"
+                              delay=10p
.model logic_in     adc_bridge in_low={vlogic/2} in_high={vlogic/2}
+                              rise_delay=10p fall_delay=10p
.model logic_out    dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+                              t_rise=20p t_fall=20p

abridge_in  [clk rst_n cmp] [d_clk d_rst_n d_cmp] logic_in

* The shim maps the first port of each list to the vector's top bit. trim5
* comes out inverted so that the operating point, where d_cosim holds every
* output at zero, already sees the mid-scale code.
asearch     [d_clk d_rst_n d_cmp]
+           [~d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_strobe d_done
+            d_cal_rst_n] sar_cosim

abridge_out [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_strobe d_done
+            d_cal_rst_n]
+           [a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_strobe a_done
+            a_cal_rst_n] logic_out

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
