.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include anstil_analog.spice

.subckt anstil in out ref ibias clk en extend done code0 code1 code2 code3 code4 code5 rssi vdd vss
* ANALOG BLOCKS
xanalog in out ref ibias en clk en_cmp code0 code1 code2 code3 code4 code5 decision cancel_on rssi vdd vss anstil_analog

* LOGIC INPUTS
* XSPICE bridges and d_cosim default to 1 ns delays, so every delay is set.
ainputs [clk en decision extend] [clk_logic en_logic decision_logic extend_logic] logic_input
.model logic_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* CALIBRATION LOGIC
* Vectors are listed most significant bit first.
acalibration [clk_logic en_logic decision_logic extend_logic]
+ [code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic en_cmp_logic done_logic cancel_on_logic]
+ calibration_logic
.model calibration_logic d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim.so" delay=100p

* LOGIC OUTPUTS
aoutputs
+ [code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic en_cmp_logic done_logic cancel_on_logic]
+ [code5_bridge code4_bridge code3_bridge code2_bridge code1_bridge code0_bridge en_cmp_bridge done_bridge cancel_on_bridge]
+ logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* PIN DRIVERS
* Kit buffers drive the DAC, the comparator, the range mode's switch and the read-back
* pins, so that no ideal source drives an analog block.
xbuffercode0 code0 code0_bridge vdd vss sg13g2_buf_1
xbuffercode1 code1 code1_bridge vdd vss sg13g2_buf_1
xbuffercode2 code2 code2_bridge vdd vss sg13g2_buf_1
xbuffercode3 code3 code3_bridge vdd vss sg13g2_buf_1
xbuffercode4 code4 code4_bridge vdd vss sg13g2_buf_1
xbuffercode5 code5 code5_bridge vdd vss sg13g2_buf_1
xbufferencmp en_cmp en_cmp_bridge vdd vss sg13g2_buf_1
xbufferdone done done_bridge vdd vss sg13g2_buf_1
xbuffercancel cancel_on cancel_on_bridge vdd vss sg13g2_buf_1
.ends
