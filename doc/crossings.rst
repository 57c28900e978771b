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

- ``row function_typ, missed on the schematic: 0.5054483 V (at least 0.55, at most 0.61) at slow_cold vdd=1.98 vddd=1.62``
- ``row function, met on the schematic: 0.5054483 V (at least 0.47, at most 0.72) at slow_cold vdd=1.98 vddd=1.62``
- ``row pd_current, met on the schematic: 0.000625389 uA (at most 5) at slow_cold vdd=1.98 vddd=1.62``
- ``row pd_vref_current, met on the schematic: 0.0002066721 uA (at most 0.1) at slow_cold vdd=1.98 vddd=1.62``
- ``row wake_vref_current, met on the schematic: 0.03070917 uA (at most 0.1) at slow_cold vdd=1.98 vddd=1.62``
- ``row hold_droop, met on the schematic: 36.4 uV (at most 60) at slow_cold vdd=1.98 vddd=1.62``
- ``row read_cds_off_8p, met on the schematic: 0.5059596 V (at least 0.47, at most 0.72) at slow_cold vdd=1.98 vddd=1.62``
- ``row park_low_read, met on the schematic: 0.3372414 V (at least -0.1) at slow_cold vdd=1.98 vddd=1.62``
- ``row park_high_read, met on the schematic: -0.754099 V (at most 0.1) at slow_cold vdd=1.98 vddd=1.62``

slow_cold, vdda 1.62 V, vddd 1.98 V
-----------------------------------

- ``row function_typ, missed on the schematic: 0.5052142 V (at least 0.55, at most 0.61) at slow_cold vdd=1.62 vddd=1.98``
- ``row function, met on the schematic: 0.5052142 V (at least 0.47, at most 0.72) at slow_cold vdd=1.62 vddd=1.98``
- ``row pd_current, met on the schematic: 0.000680462 uA (at most 5) at slow_cold vdd=1.62 vddd=1.98``
- ``row pd_vref_current, met on the schematic: 0.000394661 uA (at most 0.1) at slow_cold vdd=1.62 vddd=1.98``
- ``row wake_vref_current, met on the schematic: 0.01493135 uA (at most 0.1) at slow_cold vdd=1.62 vddd=1.98``
- ``row hold_droop, met on the schematic: 39.1 uV (at most 60) at slow_cold vdd=1.62 vddd=1.98``
- ``row read_cds_off_8p, met on the schematic: 0.5065761 V (at least 0.47, at most 0.72) at slow_cold vdd=1.62 vddd=1.98``
- ``row park_low_read, met on the schematic: 0.09245603 V (at least -0.1) at slow_cold vdd=1.62 vddd=1.98``
- ``row park_high_read, met on the schematic: -0.221667 V (at most 0.1) at slow_cold vdd=1.62 vddd=1.98``

fast_hot_low, vdda 1.98 V, vddd 1.62 V
--------------------------------------

- ``row function_typ, missed on the schematic: 0.6396386 V (at least 0.55, at most 0.61) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row function, met on the schematic: 0.6396386 V (at least 0.47, at most 0.72) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row pd_current, met on the schematic: 0.04075775 uA (at most 5) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row pd_vref_current, met on the schematic: 0.001972627 uA (at most 0.1) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row wake_vref_current, met on the schematic: 0.03288938 uA (at most 0.1) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row hold_droop, met on the schematic: 2 uV (at most 60) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row read_cds_off_8p, met on the schematic: 0.6425347 V (at least 0.47, at most 0.72) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row park_low_read, met on the schematic: 0.358463 V (at least -0.1) at fast_hot_low vdd=1.98 vddd=1.62``
- ``row park_high_read, met on the schematic: -0.820059 V (at most 0.1) at fast_hot_low vdd=1.98 vddd=1.62``

fast_hot_low, vdda 1.62 V, vddd 1.98 V
--------------------------------------

- ``row function_typ, missed on the schematic: 0.6389195 V (at least 0.55, at most 0.61) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row function, met on the schematic: 0.6389195 V (at least 0.47, at most 0.72) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row pd_current, met on the schematic: 0.03570949 uA (at most 5) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row pd_vref_current, met on the schematic: 0.001982514 uA (at most 0.1) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row wake_vref_current, met on the schematic: 0.02109567 uA (at most 0.1) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row hold_droop, met on the schematic: 2 uV (at most 60) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row read_cds_off_8p, met on the schematic: 0.6423752 V (at least 0.47, at most 0.72) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row park_low_read, met on the schematic: 0.3586143 V (at least -0.1) at fast_hot_low vdd=1.62 vddd=1.98``
- ``row park_high_read, met on the schematic: -0.453414 V (at most 0.1) at fast_hot_low vdd=1.62 vddd=1.98``
