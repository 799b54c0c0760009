* ----------------------------------------------------------------------------
* sar_iq_logic.spice  two-channel search by d_cosim with cell drivers
* ----------------------------------------------------------------------------
* The deck that uses this subcircuit must .include the kit's sg13g2_stdcell
* transistor netlist and define the parameter vlogic.

.subckt sar_iq_logic clk rst_n cmp_i cmp_q
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ strobe done cal_rst_n vlogic vss

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
.model sar_iq_cosim d_cosim    simulation="$ROOT/build/logic_iq/sar_iq_logic.so"
+                              delay=10p
.model logic_in     adc_bridge in_low={vlogic/2} in_high={vlogic/2}
+                              rise_delay=10p fall_delay=10p
.model logic_out    dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+                              t_rise=20p t_fall=20p

abridge_in  [clk rst_n cmp_i cmp_q] [d_clk d_rst_n d_cmp_i d_cmp_q] logic_in

* The shim maps the first port of each list to the vector's top bit. Each
* trim MSB comes out inverted so that the operating point, where d_cosim
* holds every output at zero, already sees mid-scale on both channels.
asearch     [d_clk d_rst_n d_cmp_i d_cmp_q]
+           [~d_trim_i5 d_trim_i4 d_trim_i3 d_trim_i2 d_trim_i1 d_trim_i0
+            ~d_trim_q5 d_trim_q4 d_trim_q3 d_trim_q2 d_trim_q1 d_trim_q0
+            d_strobe d_done d_cal_rst_n] sar_iq_cosim

abridge_out [d_trim_i0 d_trim_i1 d_trim_i2 d_trim_i3 d_trim_i4 d_trim_i5
+            d_trim_q0 d_trim_q1 d_trim_q2 d_trim_q3 d_trim_q4 d_trim_q5
+            d_strobe d_done d_cal_rst_n]
+           [a_trim_i0 a_trim_i1 a_trim_i2 a_trim_i3 a_trim_i4 a_trim_i5
+            a_trim_q0 a_trim_q1 a_trim_q2 a_trim_q3 a_trim_q4 a_trim_q5
+            a_strobe a_done a_cal_rst_n] logic_out

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
xdrive_trim_i0    trim_i0    a_trim_i0    vlogic vss sg13g2_buf_2
xdrive_trim_i1    trim_i1    a_trim_i1    vlogic vss sg13g2_buf_2
xdrive_trim_i2    trim_i2    a_trim_i2    vlogic vss sg13g2_buf_2
xdrive_trim_i3    trim_i3    a_trim_i3    vlogic vss sg13g2_buf_2
xdrive_trim_i4    trim_i4    a_trim_i4    vlogic vss sg13g2_buf_2
xdrive_trim_i5    trim_i5    a_trim_i5    vlogic vss sg13g2_buf_2
xdrive_trim_q0    trim_q0    a_trim_q0    vlogic vss sg13g2_buf_2
xdrive_trim_q1    trim_q1    a_trim_q1    vlogic vss sg13g2_buf_2
xdrive_trim_q2    trim_q2    a_trim_q2    vlogic vss sg13g2_buf_2
xdrive_trim_q3    trim_q3    a_trim_q3    vlogic vss sg13g2_buf_2
xdrive_trim_q4    trim_q4    a_trim_q4    vlogic vss sg13g2_buf_2
xdrive_trim_q5    trim_q5    a_trim_q5    vlogic vss sg13g2_buf_2
xdrive_strobe     strobe     a_strobe     vlogic vss sg13g2_buf_2
xdrive_done       done       a_done       vlogic vss sg13g2_buf_2
xdrive_cal_rst_n  cal_rst_n  a_cal_rst_n  vlogic vss sg13g2_buf_2

.ends sar_iq_logic
