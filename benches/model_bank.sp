model_bank: integration capacitance and summing-node leakage of the bank, by range
* The summing node and the output sit at the reset level, as in a dark read, with the reset open. Controls are at
* vdda levels, as the channel's level shifters give them.

vdda vdda 0 {vdd}
vsum sum 0 dc 0.75
vfb fb 0 dc 0.75 ac 1
vref vref 0 0.75

* RANGE CONTROLS
* Each select is vdda times its 0 or 1 setting, with its complement.
vrst rst 0 0
vrstb rstb 0 {vdd}
vsel1_on sel1_on 0 0
vsel2_on sel2_on 0 0
vsel3_on sel3_on 0 0
bsel1 sel1 0 v = v(vdda) * v(sel1_on)
bsel1b sel1b 0 v = v(vdda) * (1 - v(sel1_on))
bsel2 sel2 0 v = v(vdda) * v(sel2_on)
bsel2b sel2b 0 v = v(vdda) * (1 - v(sel2_on))
bsel3 sel3 0 v = v(vdda) * v(sel3_on)
bsel3b sel3b 0 v = v(vdda) * (1 - v(sel3_on))

xbank vdda 0 sum fb vref rst rstb sel1 sel1b sel2 sel2b sel3 sel3b ctia_bank

.control
set num_threads=1
foreach range 2 4 6 8
  if $range > 2
    alter vsel1_on dc = 1
  end
  if $range > 4
    alter vsel2_on dc = 1
  end
  if $range > 6
    alter vsel3_on dc = 1
  end

* LEAKAGE OUT OF THE SUMMING NODE
  op
  let i_dark = -i(vsum)
  set i_now = "$&i_dark"
  destroy all

* CAPACITANCE FROM FB TO SUM
  ac lin 1 1k 1k
  let c_int = imag(i(vsum)) / (2 * pi * 1e3)
  set c_now = "$&c_int"
  destroy all
  echo "c_int_{$range}p = $c_now"
  echo "i_dark_{$range}p = $i_now"
end
.endc
.end
