.subckt ctia_cds vdda vddd vss vo vref hold_r hold_s samp_r samp_s track_ref clamp

* CONTROL ENTRY
Xls_sr vdda vddd vss samp_r samp_r_a samp_r_ab ctia_ls
Xls_ss vdda vddd vss samp_s samp_s_a samp_s_ab ctia_ls
Xls_tr vdda vddd vss track_ref track_a track_ab ctia_ls
Xls_cl vdda vddd vss clamp clamp_a clamp_ab ctia_ls

* SIGNAL SAMPLE
XMsn vo samp_s_a hold_s vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1    ; Ron*Csh under 100 ns from 0.75 to 1.43 V at slow_cold
* The pmos is svt, so that it stays off with hold_s near vdda and vo back at the reset level after eor.
XMsp vo samp_s_ab hold_s vdda sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1   ; carries the top of the swing
XCs1 hold_s vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47    ; 2 pF unit, bottom plate on vss
XCs2 hold_s vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* RESET SAMPLE
* NMOS only, so a vo held near the rail in overload cannot leak into hold_r through a pmos.
XMrn vo samp_r_a hold_r vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1    ; samples near 0.75 V only
XMtn vref track_a hold_r vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1   ; tracks vref with CDS off
XCr1 hold_r vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCr2 hold_r vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* CLAMPS
XMcs hold_s clamp_a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1   ; slow is fine, long against leakage
XMcr hold_r clamp_a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* PARK
* vo is held at vref while the clamp is high, so that in power-down the photocurrent flows into vref through the closed
* reset and the ota wakes from its operating point. The switch is weak, so the ota outdrives it during the wake count.
XMpk vo clamp_a vref vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1   ; about 90 kOhm, 10 mV at 120 nA

* WIRE ESTIMATES
Cw_vo vo vss 100f       ; vo run from the ota to both hold switches
Cw_hs hold_s vss 30f
Cw_hr hold_r vss 30f
.ends ctia_cds
