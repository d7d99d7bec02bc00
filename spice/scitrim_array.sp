* Scitrim current-cell array: unary cells, L-DAC, dummy and C-DAC

* make-before-break gate drivers
* Every switch gate rises through a strong PMOS and falls through a long NMOS, so the
* next path is on before the last one opens and the cascode never sees an open drain.
.subckt scitrim_drive vdd vss in gate
Xinv_p inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum line load
Xinv_n inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum line load
Xrise gate inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast rise
Xfall gate inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall
.ends scitrim_drive

* dump gate, NOR of two select lines
.subckt scitrim_dump2 vdd vss in1 in2 gate
Xnor_p1 nor_x in1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum nor
Xnor_p2 nor in2 nor_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum nor
Xnor_n1 nor in1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nor
Xnor_n2 nor in2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nor
Xdrive vdd vss nor gate scitrim_drive
.ends scitrim_dump2

* dump gate, NOR of three select lines
.subckt scitrim_dump3 vdd vss in1 in2 in3 gate
Xnor_p1 nor_x1 in1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum nor
Xnor_p2 nor_x2 in2 nor_x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum nor
Xnor_p3 nor in3 nor_x2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum nor
Xnor_n1 nor in1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nor
Xnor_n2 nor in2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nor
Xnor_n3 nor in3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nor
Xdrive vdd vss nor gate scitrim_drive
.ends scitrim_dump3

* unary cell, 64 units, out or busa, else dump
.subckt scitrim_unary vdd vss vbn vcn out busa sel_o sel_a
Xsource x vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 mult=64 m=64 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 64 units, tracks the L-DAC over temperature
Xcascode d vcn x vss sky130_fd_pr__nfet_01v8 w=8 l=8 mult=4 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for output resistance
Xout out gate_o d vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 mV at 2.56 uA
Xbus busa gate_a d vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as out switch
Xdump vdd gate_d d vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as out switch
Xdrive_o vdd vss sel_o gate_o scitrim_drive
Xdrive_a vdd vss sel_a gate_a scitrim_drive
Xdrive_d vdd vss sel_o sel_a gate_d scitrim_dump2
.ends scitrim_unary

* binary cell of 2^k units, out or one bus, else dump
.subckt scitrim_cell3 vdd vss vb vcn out bus sel_o sel_x units=1 wsw=0.42
Xsource x vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 mult={units} m={units} ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.7% sigma at 10 nA, 1.6% at 40 nA
Xcascode d vcn x vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult={units} m={units} ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion at 40 nA
Xout out gate_o d vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.5 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ long for low leakage
Xbus bus gate_x d vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.5 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ long for low leakage
Xdump vdd gate_d d vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.5 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ long for low leakage
Xdrive_o vdd vss sel_o gate_o scitrim_drive
Xdrive_x vdd vss sel_x gate_x scitrim_drive
Xdrive_d vdd vss sel_o sel_x gate_d scitrim_dump2
.ends scitrim_cell3

* binary cell of 2^k units, out, busa or busb, else dump
.subckt scitrim_cell4 vdd vss vb vcn out busa busb sel_o sel_a sel_b units=1 wsw=0.42
Xsource x vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 mult={units} m={units} ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.7% sigma at 10 nA, 1.6% at 40 nA
Xcascode d vcn x vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult={units} m={units} ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion at 40 nA
Xout out gate_o d vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.5 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ long for low leakage
Xbusa busa gate_a d vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.5 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ long for low leakage
Xbusb busb gate_b d vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.5 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ long for low leakage
Xdump vdd gate_d d vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.5 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58} $ long for low leakage
Xdrive_o vdd vss sel_o gate_o scitrim_drive
Xdrive_a vdd vss sel_a gate_a scitrim_drive
Xdrive_b vdd vss sel_b gate_b scitrim_drive
Xdrive_d vdd vss sel_o sel_a sel_b gate_d scitrim_dump3
.ends scitrim_cell4

.subckt scitrim_array vdd vss vbn vbq vcn out busa busb
+ u1_o u1_a u2_o u2_a u3_o u3_a u4_o u4_a u5_o u5_a u6_o u6_a u7_o u7_a u8_o u8_a u9_o u9_a u10_o
+ u10_a u11_o u11_a u12_o u12_a u13_o u13_a u14_o u14_a u15_o u15_a u16_o u16_a l0_o l0_b l1_o l1_b
+ l2_o l2_a l2_b l3_o l3_a l3_b l4_o l4_a l4_b l5_o l5_a l5_b dm_b c0_o c0_a c0_b c1_o c1_a c1_b
+ c2_o c2_a c2_b c3_o c3_a c3_b c4_o c4_a c4_b c5_o c5_a c5_b c6_o c6_a c6_b

* unary cells, u16 the spare
Xu1 vdd vss vbn vcn out busa u1_o u1_a scitrim_unary
Xu2 vdd vss vbn vcn out busa u2_o u2_a scitrim_unary
Xu3 vdd vss vbn vcn out busa u3_o u3_a scitrim_unary
Xu4 vdd vss vbn vcn out busa u4_o u4_a scitrim_unary
Xu5 vdd vss vbn vcn out busa u5_o u5_a scitrim_unary
Xu6 vdd vss vbn vcn out busa u6_o u6_a scitrim_unary
Xu7 vdd vss vbn vcn out busa u7_o u7_a scitrim_unary
Xu8 vdd vss vbn vcn out busa u8_o u8_a scitrim_unary
Xu9 vdd vss vbn vcn out busa u9_o u9_a scitrim_unary
Xu10 vdd vss vbn vcn out busa u10_o u10_a scitrim_unary
Xu11 vdd vss vbn vcn out busa u11_o u11_a scitrim_unary
Xu12 vdd vss vbn vcn out busa u12_o u12_a scitrim_unary
Xu13 vdd vss vbn vcn out busa u13_o u13_a scitrim_unary
Xu14 vdd vss vbn vcn out busa u14_o u14_a scitrim_unary
Xu15 vdd vss vbn vcn out busa u15_o u15_a scitrim_unary
Xu16 vdd vss vbn vcn out busa u16_o u16_a scitrim_unary

* L-DAC and dummy
Xl0 vdd vss vbn vcn out busb l0_o l0_b scitrim_cell3 units=1
Xl1 vdd vss vbn vcn out busb l1_o l1_b scitrim_cell3 units=2
Xl2 vdd vss vbn vcn out busa busb l2_o l2_a l2_b scitrim_cell4 units=4
Xl3 vdd vss vbn vcn out busa busb l3_o l3_a l3_b scitrim_cell4 units=8
Xl4 vdd vss vbn vcn out busa busb l4_o l4_a l4_b scitrim_cell4 units=16 wsw=0.84
Xl5 vdd vss vbn vcn out busa busb l5_o l5_a l5_b scitrim_cell4 units=32 wsw=1.68
Xdm vdd vss vbn vcn out busb vss dm_b scitrim_cell3 units=1

* C-DAC, quarter density on vbq
Xc0 vdd vss vbq vcn out busa busb c0_o c0_a c0_b scitrim_cell4 units=1
Xc1 vdd vss vbq vcn out busa busb c1_o c1_a c1_b scitrim_cell4 units=2
Xc2 vdd vss vbq vcn out busa busb c2_o c2_a c2_b scitrim_cell4 units=4
Xc3 vdd vss vbq vcn out busa busb c3_o c3_a c3_b scitrim_cell4 units=8
Xc4 vdd vss vbq vcn out busa busb c4_o c4_a c4_b scitrim_cell4 units=16
Xc5 vdd vss vbq vcn out busa busb c5_o c5_a c5_b scitrim_cell4 units=32 wsw=0.84
Xc6 vdd vss vbq vcn out busa busb c6_o c6_a c6_b scitrim_cell4 units=64 wsw=1.68

.ends scitrim_array
