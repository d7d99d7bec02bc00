* PMOS diode standing for the LED driver's input
.subckt led_mirror vled out
XP1 out out vled vled sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1
.ends led_mirror
