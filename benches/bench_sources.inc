* Supplies, clock and shared pins of every testbench that makes reads. The deck sets the parameter tint and drives the
* nodes pd_s, rstn_s, start_s and cds_s.

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* CLOCK AND PIN RESISTANCE
vclk clk_s 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
rclk clk_s clk 1k
rrstn rstn_s rst_n 1k
rpd pd_s pd 1k
rstart start_s start 1k
rcds cds_s cds_en 1k

* INTEGRATION TIME PINS
vt9 t9 0 {vddd * (floor(tint / 512) - 2 * floor(tint / 1024))}
vt8 t8 0 {vddd * (floor(tint / 256) - 2 * floor(tint / 512))}
vt7 t7 0 {vddd * (floor(tint / 128) - 2 * floor(tint / 256))}
vt6 t6 0 {vddd * (floor(tint / 64) - 2 * floor(tint / 128))}
vt5 t5 0 {vddd * (floor(tint / 32) - 2 * floor(tint / 64))}
vt4 t4 0 {vddd * (floor(tint / 16) - 2 * floor(tint / 32))}
vt3 t3 0 {vddd * (floor(tint / 8) - 2 * floor(tint / 16))}
vt2 t2 0 {vddd * (floor(tint / 4) - 2 * floor(tint / 8))}
vt1 t1 0 {vddd * (floor(tint / 2) - 2 * floor(tint / 4))}
vt0 t0 0 {vddd * (tint - 2 * floor(tint / 2))}
rt9 t9 tint9 1k
rt8 t8 tint8 1k
rt7 t7 tint7 1k
rt6 t6 tint6 1k
rt5 t5 tint5 1k
rt4 t4 tint4 1k
rt3 t3 tint3 1k
rt2 t2 tint2 1k
rt1 t1 tint1 1k
rt0 t0 tint0 1k

