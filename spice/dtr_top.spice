* dtr_top
.include dtr_core.spice
.include dtr_logic.spice

.subckt dtr_top vdd vss vout vref ibias en clk ready
* REGULATION LOOP
xcore vdd vss vref vout gate vout ibias ntail en c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b dtr_core
xdriver vdd vss gate vout dtr_driver
xsink vdd vss gate vout ibias dtr_sink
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

* TRIM SEARCH
xlogic vout vss clk_lv rst_n cmp code5 code4 code3 code2 code1 code0 cmp_clk search ready dtr_logic
.ends dtr_top
