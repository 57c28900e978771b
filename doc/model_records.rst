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
i_dark_4p     -1.349e-12  -8.999e-14  -2.873e-11  -2.621e-11    -2.621e-11
c_int_6p      6.258e-12   7.029e-12   5.535e-12   5.535e-12     5.535e-12
i_dark_6p     -8.973e-13  5.4e-13     -9.31e-12   -6.43e-12     -6.43e-12
c_int_8p      8.347e-12   9.374e-12   7.382e-12   7.382e-12     7.382e-12
i_dark_8p     -4.455e-13  1.17e-12    1.011e-11   1.335e-11     1.335e-11
sf_gain       0.9866      0.9865      0.9861      0.9848        0.9849
sf_level      0.4083      0.4803      0.3183      0.3202        0.3804
vo_high       1.795       1.615       1.974       1.611         1.609
vo_low        1.256e-07   1.035e-07   5.572e-06   5.655e-06     9.926e-07
droop_r       0.52        0.4308      9.45        9.447         8.463
droop_s       0.54        0.4625      9.463       9.46          8.472
sigma_on_2p   0.0001105   7.028e-05   0.0001349   0.0001365     0.0001299
sigma_off_2p  0.0001717   0.0001357   0.0002139   0.0002129     0.000208
sigma_on_4p   0.0001019   7.672e-05   0.0001223   0.0001231     0.0001176
sigma_off_4p  0.0001227   8.742e-05   0.0001489   0.0001509     0.00015
sigma_on_6p   9.913e-05   6.984e-05   0.0001182   0.0001187     0.0001134
sigma_off_6p  0.000111    9.24e-05    0.0001326   0.0001357     0.0001365
sigma_on_8p   9.763e-05   6.982e-05   0.0001161   0.0001164     0.0001111
sigma_off_8p  0.0001061   8.983e-05   0.0001257   0.0001293     0.000131
v_off_on      4.167e-05   1.997e-05   4.056e-05   5.729e-05     2.369e-05
q_off         4.701e-15   5.515e-15   5.012e-15   6.082e-15     5.959e-15
============  ==========  ==========  ==========  ============  ============

Fine linearity
--------------

Each range is swept in 121 reads from dark to full scale (6 nA per pF for 100 us), CDS on, with the model's seeded
noise. INL is the endpoint fit in % of the span, and is the model's noise alone, because the model integrates linearly
up to its swing limits.

============  =====  ========  =======
corner        range  span (V)  INL (%)
============  =====  ========  =======
tt            2 pF   0.5678    0.0634
tt            4 pF   0.5677    0.0585
tt            6 pF   0.5676    0.0569
tt            8 pF   0.5675    0.0561
slow_cold     2 pF   0.5055    0.0453
slow_cold     4 pF   0.5054    0.0495
slow_cold     6 pF   0.5053    0.0451
slow_cold     8 pF   0.5052    0.0450
fast_hot      2 pF   0.6418    0.0685
fast_hot      4 pF   0.6417    0.0621
fast_hot      6 pF   0.6415    0.0601
fast_hot      8 pF   0.6413    0.0590
fast_hot_low  2 pF   0.6410    0.0694
fast_hot_low  4 pF   0.6408    0.0626
fast_hot_low  6 pF   0.6407    0.0604
fast_hot_low  8 pF   0.6405    0.0593
slow_hot_low  2 pF   0.6410    0.0661
slow_hot_low  4 pF   0.6409    0.0598
slow_hot_low  6 pF   0.6407    0.0577
slow_hot_low  8 pF   0.6405    0.0566
============  =====  ========  =======

Noise histogram
---------------

2000 dark reads in each mode on the 2 pF range at tint 100, tt, from the model's seeded draws (doc/model_noise.png). The
target is the per-path .noise estimate at that corner.

=======  ===============  ==============  =========
mode     target (uV rms)  drawn (uV rms)  mean (mV)
=======  ===============  ==============  =========
CDS on   110.5            108.2           0.005
CDS off  171.7            174.5           2.166
=======  ===============  ==============  =========

Dark signal
-----------

Dark CDS output of the model on the 2 pF range, CDS on, against tint (doc/dark_signal.png), with the model's leakage out
of the summing node by range and the fall rate of hold_r. A negative leakage flows into the summing node. The
temperature of each corner is the specification's corner table.

============  ===========  ============  ============  =============  ==============  =========  =========  =========  =========  ============
corner        tint 4 (mV)  tint 16 (mV)  tint 64 (mV)  tint 256 (mV)  tint 1023 (mV)  2 pF (pA)  4 pF (pA)  6 pF (pA)  8 pF (pA)  hold_r (V/s)
============  ===========  ============  ============  =============  ==============  =========  =========  =========  =========  ============
tt            0.040        0.036         0.020         -0.046         -0.305          -1.80      -1.35      -0.90      -0.45      0.52
slow_cold     0.020        0.021         0.027         0.050          0.144           -0.72      -0.09      0.54       1.17       0.43
fast_hot      -0.025       -0.223        -1.011        -4.165         -16.763         -48.15     -28.73     -9.31      10.11      9.45
fast_hot_low  -0.004       -0.187        -0.919        -3.848         -15.548         -45.99     -26.21     -6.43      13.35      9.45
slow_hot_low  -0.041       -0.236        -1.015        -4.130         -16.574         -45.99     -26.21     -6.43      13.35      8.46
============  ===========  ============  ============  =============  ==============  =========  =========  =========  =========  ============

The transistor dark read at tint 1023 at fast_hot (2 pF, CDS on, dark_long bench) gives -15.200 mV, against -16.763 mV
from the model at that corner, a difference of 0.260% of full scale.
