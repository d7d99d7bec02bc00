* Scitrim bias: wide-swing cascode bias from iref, sense and comparator bias

.subckt scitrim_bias vdd vss iref pd vbn vbq vcn vcp vbc

* pd buffer
Xpd_up pd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak copy of vbp, about 13 nA, so an open pd powers down
Xpdb_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Xpdb_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter

* reference, iref into 25 units at the cells' density and drain voltage
Xr_c iref vcn r_x vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=25 m=25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cell cascode density, Vx as in the cells
Xr_s r_x iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 mult=25 m=25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units, 40 nA each

* copy of the reference into the PMOS mirror
Xp_c vbp vcn p_x vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=25 m=25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as reference cascode
Xp_s p_x iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 mult=25 m=25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 units, 1 uA
Xref_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS unit, 62.5 nA each, for 0.6% ratio sigma

* start-up
* While vcn is low the reference branch carries nothing, iref lifts its own node and this device
* pulls vbp down. Once the branch takes iref, its node falls below vcn and the device is off.
Xstart vbp iref vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, off by 0.25 V in operation

* vbn, a 200-unit diode at 8 uA
* vbn carries the gates of about 1,250 units. The large diode charges them eight times faster
* than iref alone and settles them with eight times the gm, at the same 40 nA a unit.
Xn_p vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 mult=128 m=128 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 128 PMOS units, 8 uA
Xn_c vbn vcn n_x vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=200 m=200 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cell cascode density
Xn_s n_x vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 mult=200 m=200 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 200 units, 40 nA each

* vcn, unit Vgs plus about 0.25 V
Xcn_p vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 mult=36 m=36 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 36 PMOS units, 2.25 uA
Xcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 mult=6 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks vbn plus 0.25 V over corners

* vbq, a 100-unit diode at a quarter of the density
Xq_p vbq vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 PMOS units, 1 uA
Xq_c vbq vcn q_x vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=100 m=100 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ C-DAC cascode density
Xq_s q_x vbq vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 mult=100 m=100 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 units, 10 nA each

* vcp, off while pd=1
Xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense cascode gate, first cut
Xcp_sw vcp pdb cp_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ branch cut
Xcp_s cp_x vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 mult=6 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6 units, 0.24 uA
Xcp_up vcp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds vcp at vdd

* vbc, off while pd=1
Xbc vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ comparator tail copies this device
Xbc_sw vbc pdb bc_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ branch cut
Xbc_s bc_x vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 mult=12 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 units, 0.48 uA
Xbc_up vbc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds vbc at vdd

* decoupling
Xdec_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
Xdec_vbq vbq vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
Xdec_vcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=4 m=4 $ 7 pF

.ends scitrim_bias
