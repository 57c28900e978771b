.subckt ctia_sf vdda vss in out ib_sf clamp

* FOLLOWER
* The body sits on the source inside the deep n-well, so the gain has no body effect.
* At slow_hot_low the bias gives the sink 20 uA and a Vdsat of 0.25 V. With the follower at W 140 its Vgs leaves out at
* 0.36 V at the reset level there (follower bench, schematic), 0.11 V above the sink's Vdsat.
XMf vdda in out out sky130_fd_pr__nfet_01v8_lvt W=140 L=0.6 ad=40.6 as=40.6 pd=280.6 ps=280.6 nf=1   ; wide for the least Vgs, long against DIBL at the top of the swing
* The kit's pw2dn diode puts about 3 pOhm of series resistance on out, and the rounding across it moves out by tens of
* mV under trapezoidal and Gear steps alike. The p-well to deep n-well junction therefore stands here as a capacitance,
* above the kit's 71 to 132 fF, and its leakage (0.24 nA at fast_hot) is left out.
Cpw out vdda 220f       ; junction estimate, p-well of 300 um2 under the follower
* The deep n-well diode has the same kind of resistance. It stays, because vss and vdda come from ideal sources in
* every testbench, which hold both of its ends.
XDdn vss vdda sky130_fd_pr__model__parasitic__diode_ps2dn area=430 perim=84   ; deep n-well to substrate

* SINK
XMd ib_sf ib_sf vss vss sky130_fd_pr__nfet_01v8 W=1.4 L=4 ad=0.41 as=0.41 pd=3.38 ps=3.38 nf=1      ; takes 1 uA from the bias
XMs1 out sink vss vss sky130_fd_pr__nfet_01v8 W=14 L=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1     ; 10 uA, long for output resistance

* SINK GATE FILTER
* The mirror multiplies the current noise of its diode and of the bias by ten, and the outputs carry it as 1/gm of the
* follower. A 320 kHz pole on the sink gate keeps most of it out of the CDS band, and its 0.6 us time constant lets the
* kick that a sample step couples onto the gate die away before eor. The gate follows the bias alone, so the filter
* charges while the wake count runs.
XRf1 ib_sf rf1 vss sky130_fd_pr__res_high_po w=0.35 l=51    ; two segments, about 100 kOhm
XRf2 rf1 sink vss sky130_fd_pr__res_high_po w=0.35 l=51
XCf sink vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85    ; 5 pF

* CLAMP
XMcl out clamp vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   ; holds the ADC input at ground in power-down

* WIRE ESTIMATES
Cw_out out vss 100f     ; route to the macro pin
.ends ctia_sf
