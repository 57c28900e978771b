core_bank: bank capacitance from fb to sum on the 2 pF and the 8 pF range, from the ac current that fb drives into sum
.param range8 = 0

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 0.75

* SUM AND FB
* sum is held at the reference, as the ota holds it, and fb sits mid-swing with a 1 V ac drive.
vsum sum 0 0.75
vfb fb 0 dc 1.1 ac 1

* CONTROLS
vrst rst 0 0
vrstb rstb 0 {vdd}
vsel1 sel1 0 {vdd * range8}
vsel1b sel1b 0 {vdd * (1 - range8)}
vsel2 sel2 0 {vdd * range8}
vsel2b sel2b 0 {vdd * (1 - range8)}
vsel3 sel3 0 {vdd * range8}
vsel3b sel3b 0 {vdd * (1 - range8)}

xbank vdda 0 sum fb vref rst rstb sel1 sel1b sel2 sel2b sel3 sel3b ctia_bank

.control
set num_threads=1
save i(vsum)
ac lin 1 10k 10k
let c2_pf = 1e12 * imag(i(vsum)) / (2 * pi * 10e3)
alterparam range8 = 1
reset
ac lin 1 10k 10k
let c8_pf = 1e12 * imag(i(vsum)) / (2 * pi * 10e3)
let c2_pf = ac1.c2_pf
let ratio = c8_pf / c2_pf
let ratio_err_pct = 100 * abs(ratio / 4 - 1)
print c2_pf c8_pf ratio ratio_err_pct
.endc
.end
