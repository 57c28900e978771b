Model records
=============

This file is written by ``make model-records`` (doc/model_records.py) and is not edited by hand. The model bench ran
at every corner (``signoff sim doc/records.toml model``), on the extracted core (ctia_ota and ctia_bank from their
layout) and the schematics of the other blocks, and each corner's parameters drive the real-number model in Icarus
for the records below. The transistor dark read is ``signoff sim doc/records.toml dark_long --corner fast_hot``.
These runs are outside CI.

Parameters
----------

The model's parameters as the model bench took them from its block runs at each corner: integration capacitance and
summing-node leakage by range (model_bank), follower gain (model_follower), fall rates of the holds (model_hold), noise
by range and mode at tint 100 (noise, per-path .noise estimate), and the offsets that reproduce two short dark reads
(model_offset).

============  ==========  ==========  ==========  ============  ============
parameter     tt          slow_cold   fast_hot    fast_hot_low  slow_hot_low
============  ==========  ==========  ==========  ============  ============
vref          0.75        0.75        0.75        0.75          0.75
c_int_2p      2.085e-12   2.342e-12   1.844e-12   1.844e-12     1.844e-12
i_dark_2p     -1.801e-12  -7.2e-13    -4.815e-11  -4.599e-11    -4.599e-11
c_int_4p      4.172e-12   4.685e-12   3.689e-12   3.689e-12     3.689e-12
i_dark_4p     -1.349e-12  -9.003e-14  -2.873e-11  -2.621e-11    -2.621e-11
c_int_6p      6.258e-12   7.029e-12   5.535e-12   5.535e-12     5.535e-12
i_dark_6p     -8.973e-13  5.4e-13     -9.31e-12   -6.43e-12     -6.43e-12
c_int_8p      8.347e-12   9.374e-12   7.382e-12   7.382e-12     7.382e-12
i_dark_8p     -4.455e-13  1.17e-12    1.011e-11   1.335e-11     1.335e-11
sf_gain       0.9859      0.9855      0.9855      0.9843        0.9836
sf_level      0.4622      0.5273      0.3838      0.3857        0.4481
vo_high       1.795       1.615       1.974       1.611         1.609
vo_low        1.135e-07   1.035e-07   8.104e-07   8.035e-07     5.324e-07
droop_r       0.5525      0.4783      9.546       9.544         8.542
droop_s       0.5583      0.4875      9.548       9.548         8.544
sigma_on_2p   0.000113    7.304e-05   0.0001375   0.000139      0.0001308
sigma_off_2p  0.0001731   0.0001369   0.0002153   0.0002143     0.0002075
sigma_on_4p   0.0001045   7.269e-05   0.0001251   0.0001257     0.0001184
sigma_off_4p  0.0001244   0.0001012   0.0001505   0.0001522     0.0001496
sigma_on_6p   0.0001018   7.262e-05   0.0001211   0.0001214     0.0001144
sigma_off_6p  0.0001126   9.379e-05   0.0001341   0.0001369     0.000136
sigma_on_8p   0.0001003   7.259e-05   0.000119    0.0001192     0.0001123
sigma_off_8p  0.0001077   9.113e-05   0.0001271   0.0001304     0.0001304
v_off_on      1.265e-05   -9.585e-06  1.164e-05   2.758e-05     -5.48e-07
q_off         4.757e-15   5.576e-15   5.058e-15   6.127e-15     5.944e-15
============  ==========  ==========  ==========  ============  ============

Fine linearity
--------------

Each range is swept in 121 reads from dark to full scale (6 nA per pF for 100 us), CDS on, with the model's seeded
noise. INL is the endpoint fit in % of the span, and is the model's noise alone, because the model integrates linearly
up to its swing limits.

============  =====  ========  =======
corner        range  span (V)  INL (%)
============  =====  ========  =======
tt            2 pF   0.5675    0.0649
tt            4 pF   0.5673    0.0600
tt            6 pF   0.5673    0.0585
tt            8 pF   0.5671    0.0577
slow_cold     2 pF   0.5050    0.0472
slow_cold     4 pF   0.5049    0.0469
slow_cold     6 pF   0.5048    0.0469
slow_cold     8 pF   0.5047    0.0469
fast_hot      2 pF   0.6414    0.0699
fast_hot      4 pF   0.6413    0.0636
fast_hot      6 pF   0.6412    0.0616
fast_hot      8 pF   0.6410    0.0605
fast_hot_low  2 pF   0.6406    0.0707
fast_hot_low  4 pF   0.6405    0.0640
fast_hot_low  6 pF   0.6404    0.0618
fast_hot_low  8 pF   0.6401    0.0607
slow_hot_low  2 pF   0.6402    0.0666
slow_hot_low  4 pF   0.6400    0.0603
slow_hot_low  6 pF   0.6399    0.0583
slow_hot_low  8 pF   0.6397    0.0572
============  =====  ========  =======

Noise histogram
---------------

2000 dark reads in each mode on the 2 pF range at tint 100, tt, from the model's seeded draws (doc/model_noise.png). The
target is the per-path .noise estimate at that corner.

=======  ===============  ==============  =========
mode     target (uV rms)  drawn (uV rms)  mean (mV)
=======  ===============  ==============  =========
CDS on   113.0            110.6           -0.021
CDS off  173.1            175.9           2.162
=======  ===============  ==============  =========

Dark signal
-----------

Dark CDS output of the model on the 2 pF range, CDS on, against tint (doc/dark_signal.png), with the model's leakage out
of the summing node by range and the fall rate of hold_r. A negative leakage flows into the summing node. The
temperature of each corner is the specification's corner table.

============  ===========  ============  ============  =============  ==============  =========  =========  =========  =========  ============
corner        tint 4 (mV)  tint 16 (mV)  tint 64 (mV)  tint 256 (mV)  tint 1023 (mV)  2 pF (pA)  4 pF (pA)  6 pF (pA)  8 pF (pA)  hold_r (V/s)
============  ===========  ============  ============  =============  ==============  =========  =========  =========  =========  ============
tt            0.011        0.008         -0.007        -0.066         -0.301          -1.80      -1.35      -0.90      -0.45      0.55
slow_cold     -0.009       -0.007        0.001         0.033          0.163           -0.72      -0.09      0.54       1.17       0.48
fast_hot      -0.054       -0.250        -1.033        -4.167         -16.685         -48.15     -28.73     -9.31      10.11      9.55
fast_hot_low  -0.033       -0.215        -0.942        -3.851         -15.470         -45.99     -26.21     -6.43      13.35      9.54
slow_hot_low  -0.065       -0.259        -1.033        -4.129         -16.497         -45.99     -26.21     -6.43      13.35      8.54
============  ===========  ============  ============  =============  ==============  =========  =========  =========  =========  ============

The transistor dark read at tint 1023 at fast_hot (2 pF, CDS on, dark_long bench) gives -15.094 mV, against -16.685 mV
from the model at that corner, a difference of 0.265% of full scale.
