* Scitrim compliance: full-scale current with out from 0.6 to 1.2 V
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

* supply and reference
Vdd vdd 0 {vdd}
Iref 0 iref 1u
Riref iref 0 100meg

* out held by a source in place of the LED driver
Vout out 0 0.9

* controller outputs, 2 kOhm logic drivers
Vhigh high 0 {vdd}
Vlow low 0 0
Rpd high pd 2k
Rswap low swap 2k
Req low eq 2k
Rclk low cmp_clk 2k

* controller input on cmp
Ccmp cmp 0 5f

* full scale, C-DAC at mid-code
Ru1_o high u1_o 2k
Ru1_a low u1_a 2k
Ru2_o high u2_o 2k
Ru2_a low u2_a 2k
Ru3_o high u3_o 2k
Ru3_a low u3_a 2k
Ru4_o high u4_o 2k
Ru4_a low u4_a 2k
Ru5_o high u5_o 2k
Ru5_a low u5_a 2k
Ru6_o high u6_o 2k
Ru6_a low u6_a 2k
Ru7_o high u7_o 2k
Ru7_a low u7_a 2k
Ru8_o high u8_o 2k
Ru8_a low u8_a 2k
Ru9_o high u9_o 2k
Ru9_a low u9_a 2k
Ru10_o high u10_o 2k
Ru10_a low u10_a 2k
Ru11_o high u11_o 2k
Ru11_a low u11_a 2k
Ru12_o high u12_o 2k
Ru12_a low u12_a 2k
Ru13_o high u13_o 2k
Ru13_a low u13_a 2k
Ru14_o high u14_o 2k
Ru14_a low u14_a 2k
Ru15_o high u15_o 2k
Ru15_a low u15_a 2k
Ru16_o low u16_o 2k
Ru16_a low u16_a 2k
Rl0_o high l0_o 2k
Rl0_b low l0_b 2k
Rl1_o high l1_o 2k
Rl1_b low l1_b 2k
Rl2_o high l2_o 2k
Rl2_a low l2_a 2k
Rl2_b low l2_b 2k
Rl3_o high l3_o 2k
Rl3_a low l3_a 2k
Rl3_b low l3_b 2k
Rl4_o high l4_o 2k
Rl4_a low l4_a 2k
Rl4_b low l4_b 2k
Rl5_o high l5_o 2k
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

.control
set num_threads=1
* 13 points, for the largest move over the range and the datasheet's curve
dc Vout 0.6 1.2 0.05
let iout = -i(Vout)
let vout = v(out)
let fs_shift_lsb = 1e3
* A short or shifted sweep gives the failing value.
if length(iout) eq 13
  if abs(vout[0] - 0.6) lt 1m
    if abs(vout[12] - 1.2) lt 1m
      let fs_shift_lsb = (vecmax(iout) - vecmin(iout)) / 40n
    end
  end
end
wrdata compliance.txt iout
let fs_full_scale_ua = iout[12] * 1e6
echo "fs_full_scale_ua = $&fs_full_scale_ua"
echo "fs_shift_lsb = $&fs_shift_lsb"
.endc
.end
