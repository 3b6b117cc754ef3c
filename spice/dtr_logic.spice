* dtr_logic
.subckt dtr_logic vlo vss clk rst_n cmp code5 code4 code3 code2 code1 code0 cmp_clk search ready

* INPUT BRIDGES
* One threshold at mid-rail, because a level between two thresholds reaches the
* Verilog as x, and 0 to x and x to 1 each count as a clock edge.
ain [%vd(clk vss) %vd(rst_n vss) %vd(cmp vss)] [clk_d rst_n_d cmp_d] logic_in
.model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p

* SEARCH LOGIC
acore [clk_d rst_n_d cmp_d] [code5_d code4_d code3_d code2_d code1_d code0_d cmp_clk_d search_d ready_d] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/dtr_trim.vvp"] delay=100p

* OUTPUT BRIDGES
aout [code5_d code4_d code3_d code2_d code1_d code0_d cmp_clk_d search_d ready_d]
+ [code5_a code4_a code3_a code2_a code1_a code0_a cmp_clk_a search_a ready_a] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=200p t_fall=200p

* OUTPUT BUFFERS
* buf_2 on the rail, so every output level follows vlo and each shifter input sees a real driver
xbuf5 code5_a vss vss vlo vlo code5 sky130_fd_sc_hd__buf_2
xbuf4 code4_a vss vss vlo vlo code4 sky130_fd_sc_hd__buf_2
xbuf3 code3_a vss vss vlo vlo code3 sky130_fd_sc_hd__buf_2
xbuf2 code2_a vss vss vlo vlo code2 sky130_fd_sc_hd__buf_2
xbuf1 code1_a vss vss vlo vlo code1 sky130_fd_sc_hd__buf_2
xbuf0 code0_a vss vss vlo vlo code0 sky130_fd_sc_hd__buf_2
xbufclk cmp_clk_a vss vss vlo vlo cmp_clk sky130_fd_sc_hd__buf_2
xbufsearch search_a vss vss vlo vlo search sky130_fd_sc_hd__buf_2
xbufready ready_a vss vss vlo vlo ready sky130_fd_sc_hd__buf_2
.ends dtr_logic
