* Scitrim start-up: supply and iref ramp, then pd release
.include ../spice/scitrim_bias.sp
.include ../spice/scitrim_array.sp
.include ../spice/scitrim_sense.sp
.include ../spice/scitrim_cmp.sp
.include ../spice/scitrim.sp

x1 vdd 0 iref out pd swap eq cmp_clk cmp u1_o u1_a u2_o u2_a u3_o u3_a u4_o u4_a u5_o u5_a u6_o u6_a
+ u7_o u7_a u8_o u8_a u9_o u9_a u10_o u10_a u11_o u11_a u12_o u12_a u13_o u13_a u14_o u14_a u15_o
+ u15_a u16_o u16_a l0_o l0_b l1_o l1_b l2_o l2_a l2_b l3_o l3_a l3_b l4_o l4_a l4_b l5_o l5_a l5_b
+ dm_b c0_o c0_a c0_b c1_o c1_a c1_b c2_o c2_a c2_b c3_o c3_a c3_b c4_o c4_a c4_b c5_o c5_a c5_b
+ c6_o c6_a c6_b scitrim

* supply and reference ramp together
Vdd vdd 0 pwl(0 0 10u {vdd})
Iref 0 iref pwl(0 0 10u 1u)
Riref iref 0 100meg

* LED driver stand-in
XLED out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ out 0.6 to 1.2 V at full scale, every corner

* controller outputs, 2 kOhm logic drivers
Vhigh high 0 pwl(0 0 10u {vdd})
Vlow low 0 0
Vpd pd_drive 0 pwl(0 0 10u {vdd} 60u {vdd} 60.01u 0)
Rpd pd_drive pd 2k
Rswap low swap 2k
Req low eq 2k
Rclk low cmp_clk 2k

* controller input on cmp
Ccmp cmp 0 5f

* code 0, C-DAC at mid-code
Ru1_o low u1_o 2k
Ru1_a low u1_a 2k
Ru2_o low u2_o 2k
Ru2_a low u2_a 2k
Ru3_o low u3_o 2k
Ru3_a low u3_a 2k
Ru4_o low u4_o 2k
Ru4_a low u4_a 2k
Ru5_o low u5_o 2k
Ru5_a low u5_a 2k
Ru6_o low u6_o 2k
Ru6_a low u6_a 2k
Ru7_o low u7_o 2k
Ru7_a low u7_a 2k
Ru8_o low u8_o 2k
Ru8_a low u8_a 2k
Ru9_o low u9_o 2k
Ru9_a low u9_a 2k
Ru10_o low u10_o 2k
Ru10_a low u10_a 2k
Ru11_o low u11_o 2k
Ru11_a low u11_a 2k
Ru12_o low u12_o 2k
Ru12_a low u12_a 2k
Ru13_o low u13_o 2k
Ru13_a low u13_a 2k
Ru14_o low u14_o 2k
Ru14_a low u14_a 2k
Ru15_o low u15_o 2k
Ru15_a low u15_a 2k
Ru16_o low u16_o 2k
Ru16_a low u16_a 2k
Rl0_o low l0_o 2k
Rl0_b low l0_b 2k
Rl1_o low l1_o 2k
Rl1_b low l1_b 2k
Rl2_o low l2_o 2k
Rl2_a low l2_a 2k
Rl2_b low l2_b 2k
Rl3_o low l3_o 2k
Rl3_a low l3_a 2k
Rl3_b low l3_b 2k
Rl4_o low l4_o 2k
Rl4_a low l4_a 2k
Rl4_b low l4_b 2k
Rl5_o low l5_o 2k
Rl5_a low l5_a 2k
Rl5_b low l5_b 2k
Rdm_b low dm_b 2k
Rc0_o low c0_o 2k
Rc0_a low c0_a 2k
Rc0_b low c0_b 2k
Rc1_o low c1_o 2k
Rc1_a low c1_a 2k
Rc1_b low c1_b 2k
Rc2_o low c2_o 2k
Rc2_a low c2_a 2k
Rc2_b low c2_b 2k
Rc3_o low c3_o 2k
Rc3_a low c3_a 2k
Rc3_b low c3_b 2k
Rc4_o low c4_o 2k
Rc4_a low c4_a 2k
Rc4_b low c4_b 2k
Rc5_o low c5_o 2k
Rc5_a low c5_a 2k
Rc5_b low c5_b 2k
Rc6_o high c6_o 2k
Rc6_a low c6_a 2k
Rc6_b low c6_b 2k

* Trapezoidal integration leaves slow phantom currents in the cells, so we use gear. KLU gave the same
* settling times at tt to 0.1 ns for less CPU.
.option method=gear klu

.control
set num_threads=1
tran 20n 120u 0 50n

* event times, checked
let t_supply = 0
let t_pd = -1
let vdd_end = -1
meas tran vdd_end find v(vdd) at=119u
let pd_half = vdd_end / 2
meas tran t_pd when v(pd)=$&pd_half fall=1
let found = (vdd_end gt 1) and (t_pd gt 59u) and (t_pd lt 61u) and (time[length(time) - 1] gt 119.9u)

* final values at the end of each window
let vbn_end1 = -1
meas tran vbn_end1 find v(x1.vbn) at=59.9u
let vbn_end2 = -1
meas tran vbn_end2 find v(x1.vbn) at=119.9u
let vbq_end1 = -1
meas tran vbq_end1 find v(x1.vbq) at=59.9u
let vbq_end2 = -1
meas tran vbq_end2 find v(x1.vbq) at=119.9u
let vcn_end1 = -1
meas tran vcn_end1 find v(x1.vcn) at=59.9u
let vcn_end2 = -1
meas tran vcn_end2 find v(x1.vcn) at=119.9u
let vcp_end1 = -1
meas tran vcp_end1 find v(x1.vcp) at=59.9u
let vcp_end2 = -1
meas tran vcp_end2 find v(x1.vcp) at=119.9u
let vbc_end1 = -1
meas tran vbc_end1 find v(x1.vbc) at=59.9u
let vbc_end2 = -1
meas tran vbc_end2 find v(x1.vbc) at=119.9u

* last time outside 0.5% in each window, worst line
let last1 = 0
let last2 = 0
let window1 = time lt 59.9u
let window2 = time gt t_pd
let outside = abs(v(x1.vbn) - vbn_end1) gt 0.005 * abs(vbn_end1)
let last1 = max(last1, vecmax(outside * window1 * time))
let outside = abs(v(x1.vbn) - vbn_end2) gt 0.005 * abs(vbn_end2)
let last2 = max(last2, vecmax(outside * window2 * time))
let found = found and (vbn_end1 gt 0) and (vbn_end2 gt 0)
let outside = abs(v(x1.vbq) - vbq_end1) gt 0.005 * abs(vbq_end1)
let last1 = max(last1, vecmax(outside * window1 * time))
let outside = abs(v(x1.vbq) - vbq_end2) gt 0.005 * abs(vbq_end2)
let last2 = max(last2, vecmax(outside * window2 * time))
let found = found and (vbq_end1 gt 0) and (vbq_end2 gt 0)
let outside = abs(v(x1.vcn) - vcn_end1) gt 0.005 * abs(vcn_end1)
let last1 = max(last1, vecmax(outside * window1 * time))
let outside = abs(v(x1.vcn) - vcn_end2) gt 0.005 * abs(vcn_end2)
let last2 = max(last2, vecmax(outside * window2 * time))
let found = found and (vcn_end1 gt 0) and (vcn_end2 gt 0)
let outside = abs(v(x1.vcp) - vcp_end1) gt 0.005 * abs(vcp_end1)
let last1 = max(last1, vecmax(outside * window1 * time))
let outside = abs(v(x1.vcp) - vcp_end2) gt 0.005 * abs(vcp_end2)
let last2 = max(last2, vecmax(outside * window2 * time))
let found = found and (vcp_end1 gt 0) and (vcp_end2 gt 0)
let outside = abs(v(x1.vbc) - vbc_end1) gt 0.005 * abs(vbc_end1)
let last1 = max(last1, vecmax(outside * window1 * time))
let outside = abs(v(x1.vbc) - vbc_end2) gt 0.005 * abs(vbc_end2)
let last2 = max(last2, vecmax(outside * window2 * time))
let found = found and (vbc_end1 gt 0) and (vbc_end2 gt 0)
let settle1 = 1e3
let settle2 = 1e3
if found
  let settle1 = (last1 - t_supply) * 1e6
  let settle2 = max(last2 - t_pd, 0) * 1e6
end
echo "settle_us = $&settle1"
echo "settle_us = $&settle2"
.endc
.end
