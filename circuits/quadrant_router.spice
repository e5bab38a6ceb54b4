* quadrant_router: steers one segment's four mixer outputs to the summing nodes or the park node

.subckt quadrant_router b0 b1 b2 b3 ip qp in qn park c0 c1 pk vdd vss units=1
* code inverters
XI0N c0n c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI0P c0n c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1N c1n c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1P c1n c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* quadrant selects, all low when parked
XD0 c0 c1 pk sel0 vdd vss router_nor3
XD1 c0n c1 pk sel1 vdd vss router_nor3
XD2 c0 c1n pk sel2 vdd vss router_nor3
XD3 c0n c1n pk sel3 vdd vss router_nor3

* pass devices, 4 um a unit: about 400 ohm for one unit against its 5 kohm source
* quadrant 0: b0 to ip, b1 to qp, b2 to in, b3 to qn
XP00 b0 sel0 ip vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
XP01 b1 sel0 qp vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
XP02 b2 sel0 in vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
XP03 b3 sel0 qn vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
* quadrant 1: every output one node on
XP10 b0 sel1 qp vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
XP11 b1 sel1 in vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
XP12 b2 sel1 qn vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
XP13 b3 sel1 ip vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
* quadrant 2
XP20 b0 sel2 in vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
XP21 b1 sel2 qn vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
XP22 b2 sel2 ip vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
XP23 b3 sel2 qp vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
* quadrant 3
XP30 b0 sel3 qn vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
XP31 b1 sel3 ip vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
XP32 b2 sel3 qp vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
XP33 b3 sel3 in vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
* park
XPK0 b0 pk park vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
XPK1 b1 pk park vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
XPK2 b2 pk park vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
XPK3 b3 pk park vss sky130_fd_pr__nfet_01v8_lvt w={4*units} l=0.15 ad={1.16*units} as={1.16*units} pd={8*units+0.58} ps={8*units+0.58}
.ends quadrant_router

.subckt router_nor3 a b c y vdd vss
* minimum devices, the selects are static
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA y a mid1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB mid1 b mid2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPC mid2 c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends router_nor3
