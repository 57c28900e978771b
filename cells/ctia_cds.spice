.subckt ctia_cds vdda vss vo vref hold_r hold_s samp_r samp_s samp_sb track_ref clamp

* Every control arrives on vdda, from the level shifters of the slice.

* Both hold nodes carry the same devices (nmos sample gate, track switch, clamp), so that their junction and channel
* leakage at 125 C drains them alike and cancels in out_s - out_r over the conversion window.

* SIGNAL SAMPLE
* The gate is bootstrapped to vo plus about vdda, because between 0.9 and 1.2 V at slow_cold the nmos is held off by
* body effect and an svt pmos is not yet on, while an lvt pmos leaks hold_s into vo after eor at 125 C.
Xboot vdda vss vo boost samp_s samp_sb ctia_boot
XMsn vo boost band_s vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1    ; about 1 kOhm at every level, Vgs near vdda
XRbs band_s hold_s vss sky130_fd_pr__res_high_po w=0.35 l=26    ; 25 kOhm, with Csh a 1.6 MHz band at the sample
XMsd vref vss hold_s vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1   ; never on, matches the track switch on hold_r
XCs1 hold_s vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47    ; 2 pF unit, bottom plate on vss
XCs2 hold_s vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* RESET SAMPLE
* NMOS only, because it samples near 0.75 V, and a vo held near the rail in overload cannot leak into hold_r.
XMrn vo samp_r band_r vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1    ; as XMsn
XRbr band_r hold_r vss sky130_fd_pr__res_high_po w=0.35 l=26    ; as XRbs
* hold_r leaves its clamp at ground for vref when the wake count ends, unless a CDS read is pending, so the track
* path carries a resistor that keeps the 0.75 V step from drawing a spike from vref. It sits on the vref side of the
* switch, so that hold_r carries the same devices as hold_s.
XRtr vref track_r vss sky130_fd_pr__res_high_po w=0.35 l=149    ; 150 kOhm, at most 6 uA at the step and settled within 0.005% FS by the earliest eor
XMtn track_r track_ref hold_r vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1   ; tracks vref with CDS off, small against leakage
XCr1 hold_r vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCr2 hold_r vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* CLAMPS
XMcs hold_s clamp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1   ; slow is fine, long against leakage
XMcr hold_r clamp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* PARK
* vo is held at vref while the clamp is high, so that in power-down the photocurrent flows into vref through the closed
* reset and the ota wakes from its operating point. The switch is weak, so the ota outdrives it during the wake count.
XMpk vo clamp vref vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1   ; about 90 kOhm, 10 mV at 120 nA
.ends ctia_cds

* gate bootstrap of one sample switch: while on is high, gate sits at in plus the charge of Cb, about 0.85 vdda
.subckt ctia_boot vdda vss in gate on onb

* BOOT CAPACITOR
XCb top bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7    ; 100 fF against about 15 fF on gate and top
XMchg vdda gate top top sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1    ; recharges Cb to vdda while off, its well on the highest node
XMbot bot onb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* ON: CB BETWEEN IN AND GATE
XMin bot gate in vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMtop gate steer top top sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMst_on steer on bot vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1    ; starts the boost
XMst_hold steer gate bot vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1    ; keeps steer at in, so Mtop sees vdda at most
XMst_off steer gate top top sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1    ; weak, lets Mst_on win

* OFF: GATE TO GROUND
* The cascode keeps the pull-down's drain under vdda while the gate is boosted.
XMcas gate vdda casc vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMoff casc onb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
.ends ctia_boot
