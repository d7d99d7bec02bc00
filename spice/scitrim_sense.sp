* Scitrim sense path: crossbar, cascoded PMOS mirror, equalise and bus park

.subckt scitrim_sense vdd vss busa busb swap eq pd vbn vcn vcp ref hz

* control complements
Xswapb_p swapb swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long, low leakage
Xswapb_n swapb swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, low leakage
Xeqb_p eqb eq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long, low leakage
Xeqb_n eqb eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, low leakage
Xeqi_p eqi eqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long, low leakage
Xeqi_n eqi eqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, low leakage
Xpdb_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long, low leakage
Xpdb_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, low leakage

* crossbar, swap=0
* We use transmission gates, because ref spans 0.5 V at ss_cold to 1.13 V at ff_hot.
Xbusa_ref_n busa swapb ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 mV drop at 3.8 uA
Xbusa_ref_p busa swap ref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the high ref levels
Xbusb_hz_n busb swapb hz vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as diode side
Xbusb_hz_p busb swap hz vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as diode side

* crossbar, swap=1
Xbusb_ref_n busb swap ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as swap=0
Xbusb_ref_p busb swapb ref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as swap=0
Xbusa_hz_n busa swap hz vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as swap=0
Xbusa_hz_p busa swapb hz vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as swap=0

* mirror, diode side
* Regular pfet_01v8 keeps ref low enough for the lvt preamp at every corner.
Xmir_d mir_x ref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ ref 0.50 V at 4.3 uA ss_cold
Xcas_d ref vcp mir_x vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ mirror device keeps 0.19 V at ss_cold

* mirror, output side
Xmir_o hz_x ref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ copy of diode device
Xcas_o hz vcp hz_x vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ copy of diode cascode

* equalise
* Each dummy takes back the channel charge that its switch releases on hz, so the step at eq fall stays small.
Xeq_n hz eqi ref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the dummy
Xeq_p hz eqb ref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the dummy
Xeqd_n hz eqb hz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half switch charge
Xeqd_p hz eqi hz vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half switch charge

* standing sinks on ref and hz, off while pd=1
* Each side draws 12 extra units, so ref discharges fast enough after hz has swung to vdd
* and the charge has been shared at eq. Their mismatch is an offset, which the swapped searches cancel.
Xstand_r_sw ref pdb stand_r_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ branch cut
Xstand_r_c stand_r_d vcn stand_r_x vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=12 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of cell cascode
Xstand_r_s stand_r_x vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 mult=12 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 units, 0.48 uA
Xstand_h_sw hz pdb stand_h_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ branch cut
Xstand_h_c stand_h_d vcn stand_h_x vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=12 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of cell cascode
Xstand_h_s stand_h_x vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 mult=12 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 units, 0.48 uA

* bus park replica
* The replica runs at the diode's current density for 4 bus units plus the standing sink, the slowest search's level.
Xpark_d park park vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ quarter of diode device at 160 nA
Xpark_c park vcn park_x vss sky130_fd_pr__nfet_01v8 w=2 l=4 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of cell cascode
Xpark_s park_x vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units, 160 nA

* bus park switches, on while pd=1
Xparka_n busa pd park vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, leakage only
Xparka_p busa pdb park vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, leakage only
Xparkb_n busb pd park vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, leakage only
Xparkb_p busb pdb park vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, leakage only

.ends scitrim_sense
