Supply crossings
================

This file is written by ``make crossings`` (doc/crossings.py) and is not edited by hand. The read and powerdown
testbenches run at slow_cold and fast_hot_low, with vdda and vddd at opposite ends of their range, on the extracted
core (ctia_ota and ctia_bank from their layout) and the schematics of the other blocks.
These runs are outside CI. Each line below is the row verdict that ``signoff sim`` printed, failures included. The
corner given on the command line replaces each row's own corners, so rows that the specification holds at one corner
(function_typ at tt, pd_current at fast_hot) are printed here too, against limits that do not apply at these corners.

slow_cold, vdda 1.98 V, vddd 1.62 V
-----------------------------------

- ``row function_typ, missed on the schematic: 0.506037 V (at least 0.55, at most 0.61) at slow_cold vdd=1.98 vddd=1.62``
- ``row function, met on the schematic: 0.506037 V (at least 0.47, at most 0.72) at slow_cold vdd=1.98 vddd=1.62``
- ``row pd_current, met on the schematic: 0.0007958944 uA (at most 5) at slow_cold vdd=1.98 vddd=1.62``
- ``row pd_vref_current, met on the schematic: 0.0003085917 uA (at most 0.1) at slow_cold vdd=1.98 vddd=1.62``
- ``row wake_vref_current, met on the schematic: 0.03176228 uA (at most 0.1) at slow_cold vdd=1.98 vddd=1.62``
- ``row hold_droop, met on the schematic: 34.4 uV (at most 60) at slow_cold vdd=1.98 vddd=1.62``
- ``row read_cds_off_8p, met on the schematic: 0.506562 V (at least 0.47, at most 0.72) at slow_cold vdd=1.98 vddd=1.62``
- ``row park_low_read, met on the schematic: 0.6027741 V (at least -0.1) at slow_cold vdd=1.98 vddd=1.62``
- ``row park_high_read, met on the schematic: -1.223429 V (at most 0.1) at slow_cold vdd=1.98 vddd=1.62``
- ``row sum_low_read, met on the schematic: -0.1434785 V (at least -0.2) at slow_cold vdd=1.98 vddd=1.62``

slow_cold, vdda 1.62 V, vddd 1.98 V
-----------------------------------

- ``row function_typ, missed on the schematic: 0.5057714 V (at least 0.55, at most 0.61) at slow_cold vdd=1.62 vddd=1.98``
- ``row function, met on the schematic: 0.5057714 V (at least 0.47, at most 0.72) at slow_cold vdd=1.62 vddd=1.98``
- ``row pd_current, met on the schematic: 0.000695059 uA (at most 5) at slow_cold vdd=1.62 vddd=1.98``
- ``row pd_vref_current, met on the schematic: 0.0002993117 uA (at most 0.1) at slow_cold vdd=1.62 vddd=1.98``
- ``row wake_vref_current, met on the schematic: 0.01546349 uA (at most 0.1) at slow_cold vdd=1.62 vddd=1.98``
- ``row hold_droop, met on the schematic: 37.3 uV (at most 60) at slow_cold vdd=1.62 vddd=1.98``
- ``row read_cds_off_8p, met on the schematic: 0.5071451 V (at least 0.47, at most 0.72) at slow_cold vdd=1.62 vddd=1.98``
- ``row park_low_read, met on the schematic: 0.6817941 V (at least -0.1) at slow_cold vdd=1.62 vddd=1.98``
- ``row park_high_read, met on the schematic: -0.8627708 V (at most 0.1) at slow_cold vdd=1.62 vddd=1.98``
- ``row sum_low_read, met on the schematic: -0.04287897 V (at least -0.2) at slow_cold vdd=1.62 vddd=1.98``

fast_hot_low, vdda 1.98 V, vddd 1.62 V
--------------------------------------

- ``row function_typ, missed on the schematic: 0.6399857 V (at least 0.55, at most 0.61) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row function, met on the schematic: 0.6399857 V (at least 0.47, at most 0.72) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row pd_current, met on the schematic: 0.07502113 uA (at most 5) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row pd_vref_current, met on the schematic: 0.005005893 uA (at most 0.1) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row wake_vref_current, met on the schematic: 0.03159216 uA (at most 0.1) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row hold_droop, met on the schematic: 2.9 uV (at most 60) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row read_cds_off_8p, met on the schematic: 0.6429125 V (at least 0.47, at most 0.72) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row park_low_read, met on the schematic: 0.7029465 V (at least -0.1) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row park_high_read, met on the schematic: -1.21912 V (at most 0.1) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row sum_low_read, met on the schematic: -0.03526567 V (at least -0.2) at fast_hot_low vdd=1.98 vddd=1.62``

fast_hot_low, vdda 1.62 V, vddd 1.98 V
--------------------------------------

- ``row function_typ, missed on the schematic: 0.6392414 V (at least 0.55, at most 0.61) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row function, met on the schematic: 0.6392414 V (at least 0.47, at most 0.72) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row pd_current, met on the schematic: 0.06782497 uA (at most 5) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row pd_vref_current, met on the schematic: 0.005016897 uA (at most 0.1) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row wake_vref_current, met on the schematic: 0.01974029 uA (at most 0.1) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row hold_droop, met on the schematic: 1 uV (at most 60) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row read_cds_off_8p, met on the schematic: 0.6427334 V (at least 0.47, at most 0.72) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row park_low_read, met on the schematic: 0.6886213 V (at least -0.1) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row park_high_read, met on the schematic: -0.8604023 V (at most 0.1) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row sum_low_read, met on the schematic: -0.0542196 V (at least -0.2) at fast_hot_low vdd=1.62 vddd=1.98``
