* Scitrim comparator: lvt PMOS preamp, StrongARM latch, output SR latch

.subckt scitrim_cmp vdd vss inp inn clk pd vbc cmp

* pd complement
Xpdb_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long, low leakage
Xpdb_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, low leakage

* latch clock, held low while pd=1
Xclkn_pa clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long, low leakage
Xclkn_pb clkn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long, low leakage
Xclkn_na clkn clk clkn_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair
Xclkn_nb clkn_s pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair
Xclki_p clki clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives latch tail and resets
Xclki_n clki clkn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives latch tail and resets

* preamp tail
* We use four copies of the bias device, because a single W=8 device falls in another model bin and carries only 1.4 uA.
Xtail tail vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four copies of the bias device, 2 uA

* preamp pair, wells tied to the tail
Xpair_p pre_n inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ weak inversion, low Vsg
Xpair_n pre_p inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ weak inversion, low Vsg

* preamp loads
Xload_n pre_n pre_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output near 0.65 V, pair stays saturated
Xload_p pre_p pre_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output near 0.65 V, pair stays saturated
Xcross_n pre_n pre_p vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=4.38 ps=4.38 $ 0.8 of the diode, gain 5
Xcross_p pre_p pre_n vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=4.38 ps=4.38 $ 0.8 of the diode, gain 5

* kickback filter
* These capacitors hold the kick from the latch input pair at the clk edge well below the
* preamp's output signal, which is only about 10 mV for a 2.5 nA imbalance.
Xkick_n pre_n vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 70 fF
Xkick_p pre_p vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 70 fF

* preamp clamps while pd=1
Xoff_n pre_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, leakage only
Xoff_p pre_p pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, leakage only
Xoff_t tail pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeps pair off

* StrongARM latch
Xsa_tail sa_t clki vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast regeneration
Xsa_in_p sa_dn pre_p sa_t vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, less kickback
Xsa_in_n sa_dp pre_n sa_t vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, less kickback
Xsa_nn sa_on sa_op sa_dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled
Xsa_np sa_op sa_on sa_dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled
Xsa_pn sa_on sa_op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled
Xsa_pp sa_op sa_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled
Xsa_rn sa_on clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset
Xsa_rp sa_op clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset
Xsa_rdn sa_dn clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset
Xsa_rdp sa_dp clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset

* latch output buffers, equal loads on both sides
Xset_p set sa_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long, low leakage
Xset_n set sa_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, low leakage
Xrst_p rst sa_op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long, low leakage
Xrst_n rst sa_op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, low leakage

* output SR latch, cleared while pd=1
Xq_pa q_m1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three-high stack
Xq_pb q_m2 q_b q_m1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three-high stack
Xq_pc q pd q_m2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three-high stack
Xq_na q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, low leakage
Xq_nb q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, low leakage
Xq_nc q pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clear input
Xqb_pa qb_m set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack
Xqb_pb q_b q qb_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high stack
Xqb_na q_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, low leakage
Xqb_nb q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, low leakage

* output buffer
Xout_p cmp q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the controller input
Xout_n cmp q_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the controller input

.ends scitrim_cmp
