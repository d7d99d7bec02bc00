* PMOS diode standing for the LED driver's input
.subckt led_mirror vled out
* out between 0.61 V (ss_cold) and 1.18 V (ff_hot) at full scale
XP1 out out vled vled sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends led_mirror
