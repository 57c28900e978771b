.subckt ctia_bias vdda vss bias_en bias_enb ib_ota ib_out ib_sf_r ib_sf_s ib_ota_b ib_out_b ib_sf_r_b ib_sf_s_b

* bias_en and bias_enb arrive on vdda, from a level shifter beside the bias.

* CORE
* K = 4 between Mn2 and Mn1 sets gm(Mn1) = 1/R, about 2.5 uA a branch at tt.
XMn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1    ; unit device, long against lambda
XMn2 vbp vbn ns vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=4     ; K = 4 copies of the unit
XMp1 vbn vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=5  ; five 0.5 uA units, same as the outputs
XMp2 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=5  ; diode that the outputs copy
XR1 ns r12 vss sky130_fd_pr__res_high_po w=0.69 l=18.7   ; four equal segments, 37 kOhm in all, trimmed for 1 uA at tt
XR2 r12 r23 vss sky130_fd_pr__res_high_po w=0.69 l=18.7
XR3 r23 r34 vss sky130_fd_pr__res_high_po w=0.69 l=18.7
XR4 r34 vss vss sky130_fd_pr__res_high_po w=0.69 l=18.7

* OUTPUT MIRRORS
* Units match Mp2 in W and L and run at 0.5 uA each, so 0.3 V of source-drain still keeps them saturated.
XMota ib_ota vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=2    ; 1 uA
XMout ib_out vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=4    ; 2 uA
XMsfr ib_sf_r vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=2  ; 1 uA
XMsfs ib_sf_s vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=2  ; 1 uA

* OUTPUT MIRRORS OF CHANNEL B
* A branch of its own for every output, so that neither channel's load moves the other's current.
XMota_b ib_ota_b vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=2    ; as XMota
XMout_b ib_out_b vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=4    ; as XMout
XMsfr_b ib_sf_r_b vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=2  ; as XMsfr
XMsfs_b ib_sf_s_b vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 m=2  ; as XMsfs

* START-UP
* The pull-up gates sit on vbn, so the pull-up starves once the core runs. Their gate area couples
* vbn up during a supply ramp, and a longer chain lets the start-up go before any current flows.
* Mst2 copies Mn1 at about a tenth and decides when the start-up lets go.
XMst0 sp bias_enb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1    ; enable switch of the pull-up
XMst1a s1 vbn sp vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1   ; lvt so it still conducts with vbn at its top at slow_cold
XMst1b s2 vbn s1 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1   ; three 20 um devices (longest model bin) hold the static current
XMst1c sx vbn s2 vdda sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XMst2 sx vbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1        ; current sense, W/L a tenth of Mn1
XMst3 vbp sx vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1        ; injector, small and long against leakage in power-down

* POWER-DOWN
XMoffp vbp bias_en vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  ; pmos gates to vdda
XMoffn vbn bias_enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1   ; nmos gates to vss
XMoffs sx bias_enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1   ; injector gate to vss
.ends ctia_bias
