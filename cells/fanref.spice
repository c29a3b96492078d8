* fanref top level
.subckt fanref vdd vss clk rst_n wide long_win silent vref done clip adjusting code7 code6 code5 code4 code3 code2 code1 code0

* reference path
xbandgap vdd vss wide_q vp_tap ibias_buf ibias_iv ibias_cmp fanref_bandgap
xfilter vdd vss vp_tap settling vp_filtered fanref_tap_filter
xbuffer vdd vss vp_filtered ibias_buf vp fanref_vp_buffer
xdac vdd vss vp ibias_iv code7 code6 code5 code4 code3 code2 code1 code0 search wide_q vref fanref_dac_core

* search path
xdivider vdd vss search vdiv fanref_divider
xcomparator vdd vss vdiv vref clk search guard ibias_cmp below fanref_comparator

* estimated wire loads of the blocks still simulated from their schematics
* (vref's wiring comes with the drawn DAC core's extraction)
cwire_vdiv vdiv vss 20f
cwire_below below vss 10f

* controller
* The bridges stand for the controller's input and output cells. Their
* thresholds and edges follow a 1.8 V standard cell, and every output
* enters an analog block through that block's own driver on vdd.
abridge_in [silent clk rst_n wide long_win below] [silent_d clk_d rst_n_d wide_d long_win_d below_d] fanref_input_cell
actrl [silent_d clk_d rst_n_d wide_d long_win_d below_d]
+ [adjusting_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d search_d settling_d guard_d wide_q_d done_d clip_d] fanref_ctrl_cosim
abridge_out [adjusting_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d search_d settling_d guard_d wide_q_d done_d clip_d]
+ [adjusting code7 code6 code5 code4 code3 code2 code1 code0 search settling guard wide_q done clip] fanref_output_cell

.model fanref_input_cell adc_bridge (in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=150p fall_delay=150p)
.model fanref_output_cell dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=400p t_fall=400p)
.model fanref_ctrl_cosim d_cosim simulation="$ROOT/build/ctrl/fanref_ctrl_cosim.so" delay=2n

.ends fanref
