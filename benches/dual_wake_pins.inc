* Pins and photocurrents of the dual macro's wake benches. The deck sets tint and cds_first, the CDS setting (1 or 0)
* that the first read latches with its start pulse.

* PINS
* start rises with the pd release, so the sequencer must keep it through synchronisation and wake-up. Channel a reads
* on 2 pF, with three units parked at vref, and channel b on 8 pF, with none.
vrstn rstn_s 0 {vddd}
vpd pd_s 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
vstart start_s 0 pwl(0 0 2u 0 2.002u {vddd} 3u {vddd} 3.002u 0)
vcds cds_s 0 {vddd * cds_first}
vrange_a1 range_a1_s 0 0
vrange_a0 range_a0_s 0 0
vrange_b1 range_b1_s 0 {vddd}
vrange_b0 range_b0_s 0 {vddd}

* PHOTOCURRENTS
* As in the single channel's wake bench: 120 nA through power-down and the start of the wake count, then 12 nA.
iph_a iin_a vref pwl(0 120n 7u 120n 7.1u 12n)
iph_b iin_b vref pwl(0 120n 7u 120n 7.1u 12n)
