* a cut-down extracted array for the repair bench's netlist edits
* the bias comes first and uses node names that the array uses too
.subckt scitrim_bias vdd vss iref pd vbn vbq vcn vcp vbc
X0 xu4_x vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=12 mult=25 m=25
X1 xu11_d vcn xu11_x vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4 mult=4 m=4
.ends scitrim_bias
.subckt scitrim_array vdd vss vbn vbq vcn out busa busb u4_o u4_a u11_o u11_a
+ u14_o u14_a
X0 xu14_x vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=12 mult=64 m=64
X13 xu4_x vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=12 mult=64 m=64
X20 xu11_x vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=12 mult=32 m=32
X21 xu11_x vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=12 mult=32 m=32
X89 xu4_d vcn xu4_x vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8 mult=4 m=4
X90 xu11_d vcn xu11_x vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8
+ mult=4 m=4
X91 xu14_d vcn xu14_x vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=8 mult=4 m=4
X14 out xu4_gate_o xu4_d vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X15 busa xu11_gate_a xu11_d vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X16 vdd xu11_gate_d xu11_d vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
C0 xu11_d vss 1.2f
C1 xu4_x vss 3.4f
.ends scitrim_array
