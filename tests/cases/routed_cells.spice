* kit cells for the routed-netlist tests, port lists as in sg13g2_stdcell, bodies cut short
.subckt sg13g2_antennanp A VDD VSS
XD1 VSS A dantenna l=780n w=780n m=1
XD0 A VDD dpantenna l=1.34u w=1.05u m=1
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 X net1 VSS VSS sg13_lv_nmos w=740n l=130n
.ends
.subckt sg13g2_buf_4 X A VDD VSS
XN0 X net1 VSS VSS sg13_lv_nmos w=2.96u l=130n
.ends
.subckt sg13g2_decap_4 VDD VSS
XN0 VSS VDD VSS VSS sg13_lv_nmos w=420.00n l=1.000u
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
XP1 L_HI net3 VDD VDD sg13_lv_pmos w=1.155u l=130.00n
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q net1 VSS VSS sg13_lv_nmos w=740n l=130n
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
