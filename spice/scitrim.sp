* Scitrim analog top
.subckt scitrim vdd vss iref out pd swap eq cmp_clk cmp
+ u1_o u1_a u2_o u2_a u3_o u3_a u4_o u4_a u5_o u5_a u6_o u6_a u7_o u7_a u8_o u8_a u9_o u9_a u10_o
+ u10_a u11_o u11_a u12_o u12_a u13_o u13_a u14_o u14_a u15_o u15_a u16_o u16_a l0_o l0_b l1_o l1_b
+ l2_o l2_a l2_b l3_o l3_a l3_b l4_o l4_a l4_b l5_o l5_a l5_b dm_b c0_o c0_a c0_b c1_o c1_a c1_b
+ c2_o c2_a c2_b c3_o c3_a c3_b c4_o c4_a c4_b c5_o c5_a c5_b c6_o c6_a c6_b
xbias vdd vss iref pd vbn vbq vcn vcp vbc scitrim_bias
xarray vdd vss vbn vbq vcn out busa busb
+ u1_o u1_a u2_o u2_a u3_o u3_a u4_o u4_a u5_o u5_a u6_o u6_a u7_o u7_a u8_o u8_a u9_o u9_a u10_o
+ u10_a u11_o u11_a u12_o u12_a u13_o u13_a u14_o u14_a u15_o u15_a u16_o u16_a l0_o l0_b l1_o l1_b
+ l2_o l2_a l2_b l3_o l3_a l3_b l4_o l4_a l4_b l5_o l5_a l5_b dm_b c0_o c0_a c0_b c1_o c1_a c1_b
+ c2_o c2_a c2_b c3_o c3_a c3_b c4_o c4_a c4_b c5_o c5_a c5_b c6_o c6_a c6_b
+ scitrim_array
xsense vdd vss busa busb swap eq pd vbn vcn vcp ref hz scitrim_sense
xcmp vdd vss hz ref cmp_clk pd vbc cmp scitrim_cmp
.ends scitrim
