.subckt ctia_ota vdda vss inp inn out ib_ota ib_out enable enableb park

* BIAS DIODES
XMdiode_tail ib_ota ib_ota vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1    ; tail unit at 1 uA
XMdiode_load ib_out ib_out vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=1    ; sink unit at 2 uA

* FIRST STAGE
XMtail tail ib_ota vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=9    ; nine units give 8.6 uA, the low drain voltage costs one, Vdsat 0.09 V
XMinn mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt W=50 L=2 ad=7.25 as=8.7 pd=52.9 ps=63.48 nf=5    ; 100 um2 against 1/f noise, weak inversion for 100 uS
XMinp first inp tail vss sky130_fd_pr__nfet_01v8_lvt W=50 L=2 ad=7.25 as=8.7 pd=52.9 ps=63.48 nf=5
XMload_diode mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=4 ad=2.32 as=2.78 pd=16.58 ps=18.87 nf=2    ; 64 um2 against the 1/f that CDS off keeps, low gm against the pair's
XMload first mirror vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=4 ad=2.32 as=2.78 pd=16.58 ps=18.87 nf=2

* SECOND STAGE
XMdriver out first vdda vdda sky130_fd_pr__pfet_01v8 W=160 L=0.5 ad=23.2 as=24.65 pd=169.28 ps=179.86 nf=32    ; Vdsat 0.08 V keeps the gain at 1.43 V on 1.62 V, gm 0.8 mS
XMsink out sink vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=25    ; 25 units give 50 uA, long for output resistance

* SINK GATE FILTER
* The sink copies its diode and the bias 25 times, and that current noise lands on vo. A 160 kHz pole on the sink gate
* keeps it out of the CDS band.
XRf1 ib_out rf1 vss sky130_fd_pr__res_high_po w=0.35 l=51    ; four segments, about 200 kOhm
XRf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=51
XRf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=51
XRf4 rf3 sink vss sky130_fd_pr__res_high_po w=0.35 l=51
XCf sink vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40    ; 3.2 pF, with the sink's own 1.7 pF of gate

* COMPENSATION
XRnull first comp vss sky130_fd_pr__res_high_po w=1 l=8.2    ; 3 kOhm puts the zero near the second pole
XCmiller comp out sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=4    ; 4 pF for a 4 MHz GBW

* POWER-DOWN CLAMPS
XMoff_tail ib_ota enableb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMoff_load ib_out enableb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMoff_driver first enable vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* SECOND STAGE START
* While the park is on after the release, the sink's gate is joined to out. The second stage then starts as a
* diode-loaded stage balanced by the loop, and the driver, not the 2 uA bias, charges the sink's filter.
XMstart_park out park start vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1    ; 37 kOhm with Mstart_enable at slow_cold, 0.2 us on 5 pF
XMstart_enable start enable sink vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1    ; open in power-down, where the sink's gate sits at vss

* OUTPUT PARK
* out is held at inp in power-down and for the first two wake cycles, and the closed reset holds inn with it. The
* start of both stages then moves out and inn by tens of mV. The park is off well before the wake count's vref
* current is read, because the loop's offset flows through it. Its leakage at 125 C goes into out, never into inn.
XMpark out park inp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1    ; 1.5 kOhm at slow_cold, holds out against the sink's gate charge
.ends ctia_ota
