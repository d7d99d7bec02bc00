* Scitrim bias: wide-swing cascode bias from iref, sense and comparator bias

.subckt scitrim_bias vdd vss iref pd vbn vbq vcn vcp vbc

* pd buffer
Xpd_up pd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, 80 nA, an open pd powers down
Xpdb_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Xpdb_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter

* vbn, iref into one short device at the unit cells' density
* A copy made of 25 unit cells would add 5 pF to vbn and slow the start-up.
Xin_c iref vcn in_x vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.63 as=3.63 pd=25.58 ps=25.58 $ short, Vx near the cells'
Xin_s in_x iref vss vss sky130_fd_pr__nfet_01v8 w=14.6 l=3 ad=4.234 as=4.234 pd=29.78 ps=29.78 $ W tuned for 40 nA a unit cell at tt from 1 uA
Rvbn iref vbn sky130_fd_pr__res_generic_m1 w=1 l=10 $ the pin and vbn are one net

* PMOS mirror for vcn and vbq
* The reference sink has no cascode: a vcn-gated cascode here would let vcn=0 hold itself.
Xref_s vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 12 units in W/L, like the input device
Xref_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 uA per copy
Xcn_p vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 mult=9 m=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.25 uA
Xq_p vbq vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA

* vcn, unit Vgs plus about 0.25 V
Xcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 mult=6 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks vbn plus 0.25 V over corners

* vbq, one short device at the C-DAC's current density
* A copy made of 100 unit cells would add 20 pF to vbq and slow the start-up.
Xq_c vbq vcn q_x vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.63 as=3.63 pd=25.58 ps=25.58 $ short, Vx near the cells'
Xq_s q_x vbq vss vss sky130_fd_pr__nfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ W tuned for 10 nA a unit cell at tt from 1 uA

* vcp, off while pd=1
Xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense cascode gate, first cut
Xcp_sw vcp pdb cp_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ branch cut
Xcp_s cp_x vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ short, 0.25 uA
Xcp_up vcp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds vcp at vdd

* vbc, off while pd=1
Xbc vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ comparator tail copies this device
Xbc_sw vbc pdb bc_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ branch cut
Xbc_s bc_x vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ short, 0.5 uA
Xbc_up vbc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds vbc at vdd

* decoupling
Xdec_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
Xdec_vbq vbq vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
Xdec_vcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=4 m=4 $ 7 pF

.ends scitrim_bias
