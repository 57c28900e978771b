core_ls: delay of the level shifter alone, with vdda and vddd at opposite ends of their range

* SUPPLIES
* Shifter up has vddd at 1.62 V and vdda at 1.98 V, shifter down the reverse, at every corner.
.param low = 1.62
.param high = 1.98
vdda_up vdda_up 0 {high}
vddd_up vddd_up 0 {low}
vdda_down vdda_down 0 {low}
vddd_down vddd_down 0 {high}

* INPUTS
* One pulse from the sequencer's standard cells, 1 ns edges, high for 200 ns.
vin_up in_up 0 pulse(0 {low} 50n 1n 1n 200n 1u)
vin_down in_down 0 pulse(0 {high} 50n 1n 1n 200n 1u)

* SHIFTERS
* Each output drives 100 fF, about a clamp line's gates and its route in the slice.
xup vdda_up vddd_up 0 in_up out_up outb_up ctia_ls
xdown vdda_down vddd_down 0 in_down out_down outb_down ctia_ls
cout_up out_up 0 100f
coutb_up outb_up 0 100f
cout_down out_down 0 100f
coutb_down outb_down 0 100f

.control
set num_threads=1
save v(in_up) v(out_up) v(outb_up) v(in_down) v(out_down) v(outb_down)
tran 10p 400n

* DELAYS
* Each edge from the input's half swing to the output's half swing, in ns.
meas tran up_rise trig v(in_up) val=0.81 rise=1 targ v(out_up) val=0.99 rise=1
meas tran up_fall trig v(in_up) val=0.81 fall=1 targ v(out_up) val=0.99 fall=1
meas tran up_rise_b trig v(in_up) val=0.81 rise=1 targ v(outb_up) val=0.99 fall=1
meas tran up_fall_b trig v(in_up) val=0.81 fall=1 targ v(outb_up) val=0.99 rise=1
meas tran down_rise trig v(in_down) val=0.99 rise=1 targ v(out_down) val=0.81 rise=1
meas tran down_fall trig v(in_down) val=0.99 fall=1 targ v(out_down) val=0.81 fall=1
meas tran down_rise_b trig v(in_down) val=0.99 rise=1 targ v(outb_down) val=0.81 fall=1
meas tran down_fall_b trig v(in_down) val=0.99 fall=1 targ v(outb_down) val=0.81 rise=1
let delays = vector(8)
let delays[0] = up_rise
let delays[1] = up_fall
let delays[2] = up_rise_b
let delays[3] = up_fall_b
let delays[4] = down_rise
let delays[5] = down_fall
let delays[6] = down_rise_b
let delays[7] = down_fall_b
let ls_delay_ns = 1e9 * maximum(delays)

* SKEW
* Printed beside the delay: out leads outb by the keeper's slower pull-up on one side.
let skews = vector(4)
let skews[0] = abs(up_rise - up_rise_b)
let skews[1] = abs(up_fall - up_fall_b)
let skews[2] = abs(down_rise - down_rise_b)
let skews[3] = abs(down_fall - down_fall_b)
let ls_skew_ns = 1e9 * maximum(skews)
print ls_delay_ns ls_skew_ns
.endc
.end
