.subckt ctia_devices vss vdda pair_d pair_g pair_s sink_d sink_g sink_s small_d small_g small_s load_d load_g load_s
+ driver_d driver_g driver_s switch_d switch_g switch_s filter_a filter_b null_a null_b miller_top miller_bottom
XMpair pair_d pair_g pair_s vss sky130_fd_pr__nfet_01v8_lvt W=50 L=2 nf=5    ; the amplifier's input pair
XMsink sink_d sink_g sink_s vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1    ; one unit of its long sinks
XMsmall small_d small_g small_s vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1    ; the smallest lvt nmos with a model
XMload load_d load_g load_s vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2    ; a pmos load
XMdriver driver_d driver_g driver_s vdda sky130_fd_pr__pfet_01v8 W=160 L=0.5 nf=32    ; the second-stage driver
XMswitch switch_d switch_g switch_s vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1    ; a bank switch at the shortest lvt pmos
XRfilter filter_a filter_b vss sky130_fd_pr__res_high_po w=0.35 l=51    ; a sink filter segment
XRnull null_a null_b vss sky130_fd_pr__res_high_po w=1 l=8.2    ; the nulling resistor
XCmiller miller_top miller_bottom sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4    ; one Miller unit
.ends ctia_devices
