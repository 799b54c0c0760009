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

abridge_in  [clk rst_n] [d_clk d_rst_n] logic_in
abridge_cmp [cmp] [d_cmp] cmp_in

* The shim maps the first port of each list to the vector's top bit. trim5
* comes out inverted so that the operating point, where d_cosim holds every
* output at zero, already sees the mid-scale code.
asearch     [d_clk d_rst_n d_cmp]
+           [~q_trim5 q_trim4 q_trim3 q_trim2 q_trim1 q_trim0 q_strobe q_done
+            q_cal_rst_n] sar_cosim

abridge_out [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_strobe d_done
+            d_cal_rst_n]
+           [a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_strobe a_done
+            a_cal_rst_n] logic_out

* ----------------------------------------------------------------------------
* Routed timing
* ----------------------------------------------------------------------------
* The ports move and cmp is taken as the routed search does it at the
* standard cells' slow corner, from the flow's timing report without derate
* or uncertainty. cmp must reach its port 0.33 ns before the rising edge, so
* it enters the search that much later than clk. strobe leaves its port
* 0.53 ns after the falling edge, trim and done 0.86 ns and cal_rst_n
* 1.02 ns after the rising edge. The shim adds 10 ps to each output.
.model cmp_in       adc_bridge in_low={vlogic/2} in_high={vlogic/2}
+                              rise_delay=0.34n fall_delay=0.34n
.model port_code    d_buffer   rise_delay=0.85n fall_delay=0.85n
.model port_strobe  d_buffer   rise_delay=0.52n fall_delay=0.52n
.model port_reset   d_buffer   rise_delay=1.01n fall_delay=1.01n

adelay_trim5  q_trim5     d_trim5     port_code
adelay_trim4  q_trim4     d_trim4     port_code
adelay_trim3  q_trim3     d_trim3     port_code
adelay_trim2  q_trim2     d_trim2     port_code
adelay_trim1  q_trim1     d_trim1     port_code
adelay_trim0  q_trim0     d_trim0     port_code
adelay_done   q_done      d_done      port_code
adelay_strobe q_strobe    d_strobe    port_strobe
adelay_cal    q_cal_rst_n d_cal_rst_n port_reset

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
