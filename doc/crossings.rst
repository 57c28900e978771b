Supply crossings
================

This file is written by ``make crossings`` (doc/crossings.py) and is not edited by hand. The read and powerdown
testbenches run on the schematic at slow_cold and fast_hot_low, with vdda and vddd at opposite ends of their range.
These runs are outside CI. Each line below is the row verdict that ``signoff sim`` printed, failures included. The
corner given on the command line replaces each row's own corners, so rows that the specification holds at one corner
(function_typ at tt, pd_current at fast_hot) are printed here too, against limits that do not apply at these corners.

slow_cold, vdda 1.98 V, vddd 1.62 V
-----------------------------------

- ``row function_typ, missed on the schematic: 0.505448 V (at least 0.55, at most 0.61) at slow_cold vdd=1.98 vddd=1.62``
- ``row function, met on the schematic: 0.505448 V (at least 0.47, at most 0.72) at slow_cold vdd=1.98 vddd=1.62``
- ``row pd_current, met on the schematic: 0.0005394234 uA (at most 5) at slow_cold vdd=1.98 vddd=1.62``
- ``row pd_vref_current, met on the schematic: 0.0001450032 uA (at most 0.1) at slow_cold vdd=1.98 vddd=1.62``
- ``row wake_vref_current, met on the schematic: 0.0310783 uA (at most 0.1) at slow_cold vdd=1.98 vddd=1.62``
- ``row hold_droop, met on the schematic: 36.3 uV (at most 60) at slow_cold vdd=1.98 vddd=1.62``
- ``row read_cds_off_8p, met on the schematic: 0.5059793 V (at least 0.47, at most 0.72) at slow_cold vdd=1.98 vddd=1.62``
- ``row park_low_read, met on the schematic: 0.3251317 V (at least -0.1) at slow_cold vdd=1.98 vddd=1.62``
- ``row park_high_read, met on the schematic: -0.75982 V (at most 0.1) at slow_cold vdd=1.98 vddd=1.62``

slow_cold, vdda 1.62 V, vddd 1.98 V
-----------------------------------

- ``row function_typ, missed on the schematic: 0.5052144 V (at least 0.55, at most 0.61) at slow_cold vdd=1.62 vddd=1.98``
- ``row function, met on the schematic: 0.5052144 V (at least 0.47, at most 0.72) at slow_cold vdd=1.62 vddd=1.98``
- ``row pd_current, met on the schematic: 0.0005166095 uA (at most 5) at slow_cold vdd=1.62 vddd=1.98``
- ``row pd_vref_current, met on the schematic: 0.0002581532 uA (at most 0.1) at slow_cold vdd=1.62 vddd=1.98``
- ``row wake_vref_current, met on the schematic: 0.01509134 uA (at most 0.1) at slow_cold vdd=1.62 vddd=1.98``
- ``row hold_droop, met on the schematic: 39 uV (at most 60) at slow_cold vdd=1.62 vddd=1.98``
- ``row read_cds_off_8p, met on the schematic: 0.5065982 V (at least 0.47, at most 0.72) at slow_cold vdd=1.62 vddd=1.98``
- ``row park_low_read, met on the schematic: 0.08942971 V (at least -0.1) at slow_cold vdd=1.62 vddd=1.98``
- ``row park_high_read, met on the schematic: -0.231696 V (at most 0.1) at slow_cold vdd=1.62 vddd=1.98``

fast_hot_low, vdda 1.98 V, vddd 1.62 V
--------------------------------------

- ``row function_typ, missed on the schematic: 0.6396374 V (at least 0.55, at most 0.61) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row function, met on the schematic: 0.6396374 V (at least 0.47, at most 0.72) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row pd_current, met on the schematic: 0.04080866 uA (at most 5) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row pd_vref_current, met on the schematic: 0.00246248 uA (at most 0.1) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row wake_vref_current, met on the schematic: 0.03284247 uA (at most 0.1) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row hold_droop, met on the schematic: 3 uV (at most 60) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row read_cds_off_8p, met on the schematic: 0.6425417 V (at least 0.47, at most 0.72) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row park_low_read, met on the schematic: 0.3651099 V (at least -0.1) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row park_high_read, met on the schematic: -0.825602 V (at most 0.1) at fast_hot_low vdd=1.98 vddd=1.62``

fast_hot_low, vdda 1.62 V, vddd 1.98 V
--------------------------------------

- ``row function_typ, missed on the schematic: 0.6389192 V (at least 0.55, at most 0.61) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row function, met on the schematic: 0.6389192 V (at least 0.47, at most 0.72) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row pd_current, met on the schematic: 0.03576943 uA (at most 5) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row pd_vref_current, met on the schematic: 0.002465007 uA (at most 0.1) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row wake_vref_current, met on the schematic: 0.02106785 uA (at most 0.1) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row hold_droop, met on the schematic: 2.1 uV (at most 60) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row read_cds_off_8p, met on the schematic: 0.6423812 V (at least 0.47, at most 0.72) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row park_low_read, met on the schematic: 0.3647427 V (at least -0.1) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row park_high_read, met on the schematic: -0.459041 V (at most 0.1) at fast_hot_low vdd=1.62 vddd=1.98``
