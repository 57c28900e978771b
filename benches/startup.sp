startup: bias currents after the enable edge and after a supply ramp, into the ota and followers that they feed
* BIAS AND ITS LOADS
* The ammeters are zero-volt sources in the bias lines, the only additions to the blocks' own wiring.
vdda vdda 0 pwl(0 {vdd} 60u {vdd} 60.001u 0 70u 0 71u {vdd})
vddd vddd 0 {vddd}
vref_src vref_s 0 0.75
rref vref_s vref 100
ven en_s 0 pwl(0 0 10u 0 10.002u {vddd})
ren en_s bias_en 1k

xls_bias vdda vddd 0 bias_en bias_en_a bias_en_ab ctia_ls
xbias vdda 0 bias_en_a bias_en_ab b_ota b_out b_sf_r b_sf_s vdda vdda vdda vdda ctia_bias
vm_ota b_ota ib_ota 0
vm_out b_out ib_out 0
vm_sf_r b_sf_r ib_sf_r 0
vm_sf_s b_sf_s ib_sf_s 0
xls_en vdda vddd 0 bias_en enable enableb ctia_ls
xota vdda 0 vref vref vo ib_ota ib_out enable enableb 0 ctia_ota
xsf_r vdda 0 vref out_r ib_sf_r sink 0 vdda vdda vdda ctia_sf
xsf_s vdda 0 vref out_s ib_sf_s sink 0 vdda vdda vdda ctia_sf
cvo vo 0 8p
cadc_r out_r 0 5p
cadc_s out_s 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Gear, because trapezoidal steps leave a slow error in the ammeter currents.
option method=gear
save i(vm_ota) i(vm_out) i(vm_sf_r) i(vm_sf_s)

* ENABLE EDGE AT 10 US, SUPPLY CUT AT 60 US AND RAMPED OVER 70 TO 71 US
tran 10n 120u 0 20n
wrdata startup_currents.txt i(vm_ota) i(vm_out) i(vm_sf_r) i(vm_sf_s)
.endc
.end
