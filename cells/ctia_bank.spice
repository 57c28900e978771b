.subckt ctia_bank vdda vss sum fb vref rst rstb sel1 sel1b sel2 sel2b sel3 sel3b

* U1 ALWAYS IN THE LOOP
* each unit is four 0.5 pF sub-units, as in the 4 by 4 common-centroid array
XC1a sum fb sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66   ; 0.5 pF with the kit's 0.15 um edge growth
XC1b sum fb sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1c sum fb sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1d sum fb sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* U2 TO U4 SWITCHED ON BOTH PLATES
XU2 vdda vss sum fb vref sel1 sel1b ctia_bank_unit
XU3 vdda vss sum fb vref sel2 sel2b ctia_bank_unit
XU4 vdda vss sum fb vref sel3 sel3b ctia_bank_unit

* RESET ACROSS THE BANK
* The pmos is svt because an lvt one at vdda stops being off once fb comes within about 0.25 V of vdda at 125 C,
* and then leaks fb into sum near the top of the swing.
XMrn sum rst fb vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1    ; conducts alone at 0.75 V, slow_cold
XMrp sum rstb fb vdda sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1    ; svt, off up to vdda at 125 C
* The dummy has both ends on sum and the opposite phases, so it takes back about half the reset switch's channel charge.
XMdn sum rstb sum vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1    ; half size
XMdp sum rst sum vdda sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends ctia_bank

* one switched 2 pF unit, parked at vref on both plates when deselected
.subckt ctia_bank_unit vdda vss sum fb vref sel selb
XCa top bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66   ; 0.5 pF sub-unit
XCb top bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCc top bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCd top bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* TOP PLATE TO SUM
XMtn sum sel top vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1    ; under 5 kOhm at 0.75 V, slow_cold
XMtp sum selb top vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1    ; both ends sit at vref when off

* BOTTOM PLATE TO FB, A T-SWITCH
* The lvt pmos on fb is not off near the top of the swing at 125 C while the unit is parked. The middle node is held
* at vss, so its leakage never reaches the park at vref, where it would follow vo.
XMbn fb sel mid vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1     ; fb swings 0.75 to 1.43 V
XMbp fb selb mid vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1    ; carries the top of the swing
XMcn mid sel bot vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1     ; as XMbn, 0.4 nA from vref when off at ff, 125 C
XMcp mid selb bot vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1    ; as XMbp
* The shunt is long because it conducts together with the switches during each sel edge, and a strong one pulls the
* unit's plates, and sum with them, down when the unit is selected.
XMsn mid selb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1       ; mid stays under 0.12 V against XMbp with vo at its rail, fast_hot

* PARK AT VREF
XMpt top selb vref vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1   ; only holds a settled node
XMpb bot selb vref vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
.ends ctia_bank_unit
