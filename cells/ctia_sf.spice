.subckt ctia_sf vdda vss in out ib_sf sink clamp clampb sampb trackb

* FOLLOWER
* The body sits on the source inside the deep n-well, so the gain has no body effect. The follower is narrow enough
* that its Vgs leaves the cascode room at the top of the swing at slow_cold, and the wider sink below keeps its Vdsat
* under the output at the reset level at slow_hot_low.
XMf drain in out out sky130_fd_pr__nfet_01v8_lvt W=60 L=0.9 ad=17.4 as=17.4 pd=120.58 ps=120.58 nf=1   ; Vds of 0.22 V at the top of the swing at slow_cold, long against its 1/f noise
* The p-well junctions to the deep n-well (about 40 fF on out and 135 fF on drain at tt) and the deep n-well's diode to
* the substrate are no devices in Magic's extraction, so they are left out here for LVS. The drawn cell is simulated
* from its extracted netlist, to which layout/ctia_sf_wells.py adds the kit's junction capacitances.

* DRAIN CASCODE
* The follower's gate-drain capacitance would put about 0.9% of any vdda ripple onto the floating hold. The cascode
* holds the drain a Vgs under a gate that keeps the level vdda had at the end of the last sample, so the drain stays
* still while the hold floats. The gate is set again while the hold is driven (clamp, sample, and track with CDS off),
* because the drain's step when the follower turns on from an empty hold would otherwise pull it about 70 mV under
* vdda through the cascode's Cgs. Its body sits on its source in a p-well of its own, and at vdda 1.62 V its Vgs sets
* the follower's headroom.
XMc vdda cgate drain drain sky130_fd_pr__nfet_01v8_lvt W=600 L=0.15 ad=174 as=174 pd=1200.58 ps=1200.58 nf=1   ; wide and short for the least Vgs
XMcs_cl cgate clampb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1   ; small, so its off leakage only follows vdda's mean
XMcs_sa cgate sampb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMcs_tr cgate trackb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XCc cgate vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47    ; 2 pF, about 15 times the cascode's Cgd

* SINK
XMd ib_sf ib_sf vss vss sky130_fd_pr__nfet_01v8 W=2.8 L=4 ad=0.81 as=0.81 pd=6.18 ps=6.18 nf=1      ; takes 1 uA from the bias, a tenth of the sink
XMs1 out sink vss vss sky130_fd_pr__nfet_01v8 W=28 L=4 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=1     ; 10 uA, wide for a low Vdsat, long for output resistance

* SINK GATE FILTER
* The mirror multiplies the current noise of its diode and of the bias by ten, and the outputs carry it as 1/gm of the
* follower. A 320 kHz pole on the sink gate keeps most of it out of the CDS band, and its 0.6 us time constant lets the
* kick that a sample step couples onto the gate die away before eor. The gate follows the bias alone, so the filter
* charges while the wake count runs. The slice joins the sink gates of its reset and signal followers, so that the
* mirror's noise and the kick of one output's step reach both outputs alike and cancel in out_s - out_r.
XRf1 ib_sf rf1 vss sky130_fd_pr__res_high_po w=0.35 l=51    ; two segments, about 100 kOhm
XRf2 rf1 sink vss sky130_fd_pr__res_high_po w=0.35 l=51
XCf sink vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85    ; 5 pF

* CLAMP
XMcl out clamp vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   ; holds the ADC input at ground in power-down
.ends ctia_sf
