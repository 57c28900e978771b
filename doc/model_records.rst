Model records
=============

This file is written by ``make model-records`` (doc/model_records.py) and is not edited by hand. The model bench ran
at every corner (``signoff sim doc/records.toml model``), on the extracted leaves (every analog leaf from its layout),
and each corner's parameters drive the real-number model in Icarus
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
i_dark_4p     -1.349e-12  -8.999e-14  -2.873e-11  -2.621e-11    -2.621e-11
c_int_6p      6.258e-12   7.029e-12   5.535e-12   5.535e-12     5.535e-12
i_dark_6p     -8.973e-13  5.4e-13     -9.31e-12   -6.43e-12     -6.43e-12
c_int_8p      8.347e-12   9.374e-12   7.382e-12   7.382e-12     7.382e-12
i_dark_8p     -4.455e-13  1.17e-12    1.011e-11   1.335e-11     1.335e-11
sf_gain       0.9862      0.9842      0.9871      0.9862        0.9859
sf_level      0.4475      0.5083      0.3759      0.3774        0.4342
vo_high       1.795       1.615       1.974       1.611         1.609
vo_low        1.256e-07   1.035e-07   5.644e-06   5.729e-06     1.062e-06
droop_r       0.495       0.405       9.059       9.057         8.107
droop_s       0.495       0.405       9.06        9.057         8.108
sigma_on_2p   0.0001065   6.327e-05   0.0001319   0.0001332     0.0001283
sigma_off_2p  0.0001707   0.0001325   0.0002143   0.0002126     0.0002081
sigma_on_4p   9.773e-05   6.288e-05   0.0001193   0.0001198     0.0001161
sigma_off_4p  0.0001216   9.548e-05   0.0001498   0.0001506     0.0001501
sigma_on_6p   9.489e-05   6.28e-05    0.0001152   0.0001155     0.000112
sigma_off_6p  0.0001098   8.79e-05    0.0001336   0.0001354     0.0001367
sigma_on_8p   9.337e-05   6.277e-05   0.0001131   0.0001132     0.0001098
sigma_off_8p  0.0001049   8.521e-05   0.0001268   0.000129      0.0001312
v_off_on      3.225e-05   2.792e-05   4.093e-05   3.424e-05     2.568e-05
q_off         4.767e-15   5.55e-15    5.055e-15   6.173e-15     6.015e-15
============  ==========  ==========  ==========  ============  ============

Fine linearity
--------------

Each range is swept in 121 reads from dark to full scale (6 nA per pF for 100 us), CDS on, with the model's seeded
noise. INL is the endpoint fit in % of the span, and is the model's noise alone, because the model integrates linearly
up to its swing limits.

============  =====  ========  =======
corner        range  span (V)  INL (%)
============  =====  ========  =======
tt            2 pF   0.5676    0.0611
tt            4 pF   0.5675    0.0561
tt            6 pF   0.5674    0.0545
tt            8 pF   0.5672    0.0537
slow_cold     2 pF   0.5043    0.0409
slow_cold     4 pF   0.5042    0.0407
slow_cold     6 pF   0.5042    0.0406
slow_cold     8 pF   0.5040    0.0406
fast_hot      2 pF   0.6425    0.0669
fast_hot      4 pF   0.6423    0.0605
fast_hot      6 pF   0.6422    0.0585
fast_hot      8 pF   0.6420    0.0574
fast_hot_low  2 pF   0.6418    0.0677
fast_hot_low  4 pF   0.6417    0.0609
fast_hot_low  6 pF   0.6416    0.0587
fast_hot_low  8 pF   0.6414    0.0575
slow_hot_low  2 pF   0.6417    0.0652
slow_hot_low  4 pF   0.6415    0.0590
slow_hot_low  6 pF   0.6414    0.0569
slow_hot_low  8 pF   0.6412    0.0558
============  =====  ========  =======

Noise histogram
---------------

2000 dark reads in each mode on the 2 pF range at tint 100, tt, from the model's seeded draws (doc/model_noise.png). The
target is the per-path .noise estimate at that corner.

=======  ===============  ==============  =========
mode     target (uV rms)  drawn (uV rms)  mean (mV)
=======  ===============  ==============  =========
CDS on   106.5            104.3           -0.007
CDS off  170.7            173.6           2.188
=======  ===============  ==============  =========

Dark signal
-----------

Dark CDS output of the model on the 2 pF range, CDS on, against tint (doc/dark_signal.png), with the model's leakage out
of the summing node by range and the fall rate of hold_r. A negative leakage flows into the summing node. The
temperature of each corner is the specification's corner table.

============  ===========  ============  ============  =============  ==============  =========  =========  =========  =========  ============
corner        tint 4 (mV)  tint 16 (mV)  tint 64 (mV)  tint 256 (mV)  tint 1023 (mV)  2 pF (pA)  4 pF (pA)  6 pF (pA)  8 pF (pA)  hold_r (V/s)
============  ===========  ============  ============  =============  ==============  =========  =========  =========  =========  ============
tt            0.031        0.026         0.009         -0.061         -0.340          -1.80      -1.35      -0.90      -0.45      0.49
slow_cold     0.028        0.029         0.034         0.053          0.126           -0.72      -0.09      0.54       1.17       0.41
fast_hot      -0.026       -0.228        -1.036        -4.267         -17.174         -48.15     -28.73     -9.31      10.11      9.06
fast_hot_low  -0.028       -0.216        -0.968        -3.975         -15.985         -45.99     -26.21     -6.43      13.35      9.06
slow_hot_low  -0.041       -0.240        -1.036        -4.222         -16.947         -45.99     -26.21     -6.43      13.35      8.11
============  ===========  ============  ============  =============  ==============  =========  =========  =========  =========  ============

The transistor dark read at tint 1023 at fast_hot (2 pF, CDS on, dark_long bench) gives -15.667 mV, against -17.174 mV
from the model at that corner, a difference of 0.251% of full scale.
