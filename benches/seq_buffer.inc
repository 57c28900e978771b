.subckt ctia_seq_buffer vddd vss in out
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 nf=1   ; unit inverter, its gate is the only load on the bridge
XMp1 mid in vddd vddd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 nf=1    ; double drive, edges under 0.6 ns into a level shifter and 50 fF of wire at slow_cold
XMp2 out mid vddd vddd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
.ends ctia_seq_buffer
