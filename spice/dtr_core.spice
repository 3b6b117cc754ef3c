* dtr_core
.subckt dtr_core vdd vss vref fb gate vout ibias ntail en c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b
xamp vdd vss vref fb gate dref ntail en dtr_amp
xreplica vdd vss gate vout ibias ntail en dtr_replica
xdac vss ntail dref gate c5 c4 c3 c2 c1 c0 c5b c4b c3b c2b c1b c0b dtr_trimdac
.ends dtr_core
