* dtr_top
.include dtr_core.spice
.include dtr_logic.spice

.subckt dtr_top vdd vss vout vref ibias en clk ready
* REGULATION LOOP
xcore vdd vss vref vout gate vout ibias ntail en c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b dtr_core
xdriver vdd vss gate vout dtr_driver
xsink vdd vss gate vout ibias dtr_sink
xboost vdd vss gate vout vref ibias ntail ready_hv dtr_boost
xrailgood vdd vss en vout gate ibias ntail rst_n dtr_railgood

* COMPARATOR
xcomparator vdd vss vout vref cmpclk_hv search_hv en ibias dec_hv dtr_comparator

* DOWN-SHIFTERS
xdownclk vout vss clk clk_lv dtr_lsdown
xdowndec vout vss dec_hv cmp dtr_lsdown

* UP-SHIFTERS
xup5 vdd vss vout en code5 c5 c5b dtr_lsup
xup4 vdd vss vout en code4 c4 c4b dtr_lsup
xup3 vdd vss vout en code3 c3 c3b dtr_lsup
xup2 vdd vss vout en code2 c2 c2b dtr_lsup
xup1 vdd vss vout en code1 c1 c1b dtr_lsup
xup0 vdd vss vout en code0 c0 c0b dtr_lsup
xupclk vdd vss vout en cmp_clk cmpclk_hv cmpclk_hv_b dtr_lsup
xupsearch vdd vss vout en search search_hv search_hv_b dtr_lsup
* The gate boost is armed only once the search is over, so it never moves the rail under a trial
xupready vdd vss vout en ready ready_hv ready_hv_b dtr_lsup

* TRIM SEARCH
xlogic vout vss clk_lv rst_n cmp code5 code4 code3 code2 code1 code0 cmp_clk search ready dtr_logic

* WIRE LOADS
* Minimum-width met1 and met2 over field come to 0.085 and 0.078 fF/um by the extraction rules of
* the SKY130 Magic technology file, taken as 0.1 fF/um with vias. The vout rail is 10 um of met3 at
* 12.4 aF/um2 of area and 41.0 aF/um of fringe an edge, about 0.2 fF/um.

* loop, bias and enable
cw_gate gate vss 40f $ 400 um of met2
cw_vout vout vss 100f $ 500 um of met3, 10 um wide
cw_vref vref vss 20f $ 200 um of met2
cw_ibias ibias vss 40f $ 400 um of met2
cw_ntail ntail vss 20f $ 200 um of met2
cw_en en vss 50f $ 500 um of met2
cw_rst_n rst_n vss 30f $ 300 um of met2

* clock, search and decision
cw_clk clk vss 10f $ 100 um of met2
cw_clk_lv clk_lv vss 10f $ 100 um of met2
cw_cmp_clk cmp_clk vss 10f $ 100 um of met2
cw_cmpclk_hv cmpclk_hv vss 20f $ 200 um of met2
cw_search search vss 10f $ 100 um of met2
cw_search_hv search_hv vss 20f $ 200 um of met2
cw_dec_hv dec_hv vss 20f $ 200 um of met2
cw_ready_hv ready_hv vss 20f $ 200 um of met2
cw_cmp cmp vss 10f $ 100 um of met2

* trim code
cw_code5 code5 vss 10f $ 100 um of met2
cw_code4 code4 vss 10f $ 100 um of met2
cw_code3 code3 vss 10f $ 100 um of met2
cw_code2 code2 vss 10f $ 100 um of met2
cw_code1 code1 vss 10f $ 100 um of met2
cw_code0 code0 vss 10f $ 100 um of met2
cw_c5 c5 vss 30f $ 300 um of met2
cw_c4 c4 vss 30f $ 300 um of met2
cw_c3 c3 vss 30f $ 300 um of met2
cw_c2 c2 vss 30f $ 300 um of met2
cw_c1 c1 vss 30f $ 300 um of met2
cw_c0 c0 vss 30f $ 300 um of met2
cw_c5b c5b vss 30f $ 300 um of met2
cw_c4b c4b vss 30f $ 300 um of met2
cw_c3b c3b vss 30f $ 300 um of met2
cw_c2b c2b vss 30f $ 300 um of met2
cw_c1b c1b vss 30f $ 300 um of met2
cw_c0b c0b vss 30f $ 300 um of met2
.ends dtr_top
