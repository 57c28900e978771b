* Pins and photocurrent of the wake benches on the single channel. The deck sets tint and cds_first, the CDS setting
* (1 or 0) that the first read latches with its start pulse.

* PINS
* start rises with the pd release, so the sequencer must keep it through synchronisation and wake-up.
vrstn rstn_s 0 {vddd}
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
vstart start_s 0 pwl(0 0 2u 0 2.002u {vddd} 3u {vddd} 3.002u 0 140u 0 140.002u {vddd} 141u {vddd} 141.002u 0)
* The pins move to 8 pF and the other CDS setting during wake-up and back before the second start. The first read must
* keep the settings latched with its start pulse.
vcds cds_s 0 pwl(0 {vddd * cds_first} 8u {vddd * cds_first} 8.002u {vddd * (1 - cds_first)}
+ 125u {vddd * (1 - cds_first)} 125.002u {vddd * cds_first})
vrange1 range1_s 0 pwl(0 0 8u 0 8.002u {vddd} 125u {vddd} 125.002u 0)
vrange0 range0_s 0 pwl(0 0 8u 0 8.002u {vddd} 125u {vddd} 125.002u 0)

* PHOTOCURRENT
* Ten times full scale through power-down and the start of the wake count, then 12 nA from 10 us before the reset
* sample, while the reset is still closed.
iph iin vref pwl(0 120n 7u 120n 7.1u 12n)
