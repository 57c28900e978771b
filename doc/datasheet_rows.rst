.. This file is written by make datasheet-rows (doc/datasheet_rows.py) from build/signoff/*/spec/values.csv of the
   last whole runs of both configurations, and is not edited by hand.


.. list-table::
   :header-rows: 1

   * - Row
     - What
     - Limit
     - Least
     - Typical
     - Greatest
     - Unit
     - Source
     - Run
   * - function_typ
     - CDS output of one read, 12 nA for 100 us on the 2 pF range, CDS on (transistors)
     - >= 0.55 <= 0.61
     - 0.5673
     - 0.5673
     - 0.5673
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - function
     - CDS output of one read, 12 nA for 100 us on the 2 pF range, CDS on, untrimmed MIM corner included (transistors)
     - >= 0.47 <= 0.72
     - 0.5052
     - 0.5673
     - 0.6396
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - inl
     - INL of the CDS output, endpoint fit, 0 to 12 nA in 2 nA steps, one read a step, 2 pF, 100 us, CDS on (extracted core)
     - <= 0.2
     - 0.01673
     - 0.01792
     - 0.1014
     - %
     - extracted core
     - signoff run signoff/ctia.toml
   * - noise
     - output noise after CDS, 2 pF range, dark, 125 C (transistors, estimated from .noise)
     - <= 300
     - 123.4
     - 130.9
     - 139
     - uV
     - extracted core
     - signoff run signoff/ctia.toml
   * - pm_2p
     - loop phase margin, 2 pF range (extracted core)
     - >= 50
     - 84.51
     - 85.02
     - 86.56
     - deg
     - extracted core
     - signoff run signoff/ctia.toml
   * - pm_4p
     - loop phase margin, 4 pF range (extracted core)
     - >= 50
     - 81.57
     - 83.36
     - 83.36
     - deg
     - extracted core
     - signoff run signoff/ctia.toml
   * - pm_6p
     - loop phase margin, 6 pF range (extracted core)
     - >= 50
     - 80.58
     - 82.84
     - 82.84
     - deg
     - extracted core
     - signoff run signoff/ctia.toml
   * - pm_8p
     - loop phase margin, 8 pF range (extracted core)
     - >= 50
     - 80.37
     - 82.69
     - 82.69
     - deg
     - extracted core
     - signoff run signoff/ctia.toml
   * - pm_reset
     - loop phase margin with the reset switch closed (extracted core)
     - >= 50
     - 68.2
     - 78.66
     - 78.66
     - deg
     - extracted core
     - signoff run signoff/ctia.toml
   * - wake_sample
     - reset sample taken after power-down release (transistors)
     - <= 20
     - 15.5
     - 15.5
     - 15.5
     - us
     - extracted core
     - signoff run signoff/ctia.toml
   * - wake_error
     - first read after power-down release against a steady-state read, of 0.6 V full scale (transistors)
     - <= 0.1
     - 0.0009667
     - 0.001083
     - 0.001417
     - % FS
     - extracted core
     - signoff run signoff/ctia.toml
   * - power
     - active power on the analog supply during reads (transistors)
     - <= 250
     - 169.5
     - 169.5
     - 169.5
     - uW
     - extracted core
     - signoff run signoff/ctia.toml
   * - pd_current
     - power-down current on the analog supply, from a transient (transistors)
     - <= 5
     - 0.04076
     - 
     - 0.04076
     - uA
     - extracted core
     - signoff run signoff/ctia.toml
   * - model_agreement
     - largest difference of model and transistors on the CDS output over the 0 to 12 nA sweep, of 0.6 V full scale
     - <= 0.5
     - 0.0179
     - 0.0179
     - 0.0742
     - % FS
     - model against extracted core
     - signoff run signoff/ctia.toml
   * - startup
     - bias current within 1% of its final value, after power-down release and after a supply ramp, the later of the two (transistors)
     - <= 10
     - 0.851
     - 0.9047
     - 1.413
     - us
     - extracted core
     - signoff run signoff/ctia.toml
   * - dynamic_range
     - dynamic range on the 2 pF range, CDS on (model) (stretch, gates nothing)
     - >= 72
     - 73.27
     - 74.02
     - 76.79
     - dB
     - model
     - signoff run signoff/ctia.toml
   * - gain_ratio
     - gain ratio of the 8 pF to the 2 pF range, distance from 4, untrimmed, under mismatch (transistors) (stretch, gates nothing); 10 mismatch samples
     - <= 0.3
     - 0.04069
     - 0.05061 (mean)
     - 0.06893
     - %
     - extracted core
     - signoff run signoff/ctia.toml
   * - sequencer_bench
     - failed checks of the self-checking sequencer bench around the model (Icarus)
     - <= 0
     - 0
     - 0
     - 0
     - 
     - logic, Icarus
     - signoff run signoff/ctia.toml
   * - sequencer_reset
     - outputs unknown after reset in Icarus
     - <= 0
     - 0
     - 0
     - 0
     - 
     - logic, Icarus
     - signoff run signoff/ctia.toml
   * - flow_violations
     - routing and DRC violations left by the stock OpenROAD flow
     - <= 0
     - 0
     - 0
     - 0
     - 
     - routed netlist, OpenROAD
     - signoff run signoff/ctia.toml
   * - setup_slack_slow
     - worst setup slack at the slow corner with a 5% derate
     - >= 0
     - 394.7
     - 394.7
     - 394.7
     - ns
     - routed netlist, OpenROAD
     - signoff run signoff/ctia.toml
   * - hold_slack_slow
     - worst hold slack at the slow corner with a 5% derate
     - >= 0
     - 0.5882
     - 0.5882
     - 0.5882
     - ns
     - routed netlist, OpenROAD
     - signoff run signoff/ctia.toml
   * - setup_slack_fast
     - worst setup slack at the fast corner with a 5% derate
     - >= 0
     - 397.5
     - 397.5
     - 397.5
     - ns
     - routed netlist, OpenROAD
     - signoff run signoff/ctia.toml
   * - hold_slack_fast
     - worst hold slack at the fast corner with a 5% derate
     - >= 0
     - 0.1119
     - 0.1119
     - 0.1119
     - ns
     - routed netlist, OpenROAD
     - signoff run signoff/ctia.toml
   * - pd_vref_current
     - current drawn from vref in power-down entered after a read with CDS off (transistors)
     - <= 0.1
     - 0.0003499
     - 0.0003499
     - 0.001983
     - uA
     - extracted core
     - signoff run signoff/ctia.toml
   * - wake_vref_current
     - current drawn from vref during the wake count after that power-down (transistors)
     - <= 0.1
     - 0.01385
     - 0.02522
     - 0.03289
     - uA
     - extracted core
     - signoff run signoff/ctia.toml
   * - hold_droop
     - change of the CDS output from 2 to 20 us after eor, the latest end of conversion (transistors)
     - <= 60
     - 1.1
     - 15
     - 38.9
     - uV
     - extracted core
     - signoff run signoff/ctia.toml
   * - noise_cds_off_2p
     - output noise without CDS, 2 pF range, dark, 125 C, reset noise frozen at release included (transistors, estimated from .noise) (stretch, gates nothing)
     - <= 300
     - 180.5
     - 197.8
     - 215.3
     - uV
     - extracted core
     - signoff run signoff/ctia.toml
   * - noise_cds_on_8p
     - output noise after CDS, 8 pF range, dark, 125 C (transistors, estimated from .noise) (stretch, gates nothing)
     - <= 300
     - 112.3
     - 116.4
     - 119.2
     - uV
     - extracted core
     - signoff run signoff/ctia.toml
   * - noise_cds_off_8p
     - output noise without CDS, 8 pF range, dark, 125 C (transistors, estimated from .noise) (stretch, gates nothing)
     - <= 300
     - 123.1
     - 125
     - 130.4
     - uV
     - extracted core
     - signoff run signoff/ctia.toml
   * - read_cds_off_8p
     - output of one read without CDS, 48 nA for 100 us on the 8 pF range (transistors)
     - >= 0.47 <= 0.72
     - 0.5066
     - 0.5683
     - 0.6425
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - hold_settle
     - signal hold settling error after two track cycles, 0.75 to 1.43 V in 50 mV steps from either end (transistors)
     - <= 0.01
     - 1.667e-05
     - 1.667e-05
     - 0.0003333
     - % FS
     - extracted core
     - signoff run signoff/ctia.toml
   * - hold_injection
     - nonlinearity of the held level against vo from 0.75 to 1.43 V, pedestal included, endpoint fit (transistors)
     - <= 0.03
     - 0.00065
     - 0.00093
     - 0.00131
     - %
     - extracted core
     - signoff run signoff/ctia.toml
   * - overload_read
     - CDS output of an overloaded read, 24 nA for 1023 us on 2 pF, above any full-scale read (transistors)
     - >= 0.72
     - 1.203
     - 
     - 1.203
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - park_low_read
     - lowest of vo and the summing node from power-down to the reset sample, 12 nA (transistors)
     - >= -0.1
     - 0.09251
     - 0.2634
     - 0.3589
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - park_high_read
     - highest of vo and the summing node above vdda from power-down to the reset sample, 12 nA (transistors)
     - <= 0.1
     - -0.8207
     - -0.5363
     - -0.2218
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - park_low_wake
     - lowest of vo and the summing node from power-down to the reset sample, 120 nA through power-down (transistors)
     - >= -0.1
     - 0.09587
     - 0.2656
     - 0.3505
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - park_high_wake
     - highest of vo and the summing node above vdda from power-down to the reset sample, 120 nA through power-down (transistors)
     - <= 0.1
     - -0.8212
     - -0.5384
     - -0.2284
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - startup_mismatch
     - bias start-up as the startup row, under mismatch at every corner (transistors); 30 mismatch samples
     - <= 10
     - 0.7777
     - 1.094 (mean)
     - 1.82
     - us
     - extracted core
     - signoff run signoff/ctia.toml
   * - dark_spread_cds_on
     - CDS output of a dark read with CDS on, mean and three sigma under mismatch, within 5% of full scale (transistors); 10 mismatch samples
     - >= -0.03 <= 0.03 (3sigma)
     - -0.006611
     - -0.0001296 (mean)
     - 0.006352
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - dark_spread_cds_off
     - CDS output of a dark read with CDS off, mean and three sigma under mismatch, within 5% of full scale (transistors); 10 mismatch samples
     - >= -0.03 <= 0.03 (3sigma)
     - -0.004608
     - 0.001719 (mean)
     - 0.008046
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - bank_ratio
     - capacitance of the 8 pF range against the 2 pF range from sum to fb, strays included, distance from 4 (extracted bank)
     - <= 0.3
     - 0.05509
     - 0.06226
     - 0.07044
     - %
     - extracted block alone
     - signoff run signoff/ctia_core.toml
   * - ota_pm
     - phase margin in unity-gain feedback with 10.5 pF on out, the reset-closed load, inp at 0.75 V (extracted ota)
     - >= 50
     - 63.58
     - 70.23
     - 77.26
     - deg
     - extracted block alone
     - signoff run signoff/ctia_core.toml
   * - ota_gain
     - DC open-loop gain with out held at 1.43 V and inn at 0.75 V (extracted ota)
     - >= 66
     - 70.01
     - 77.65
     - 78.64
     - dB
     - extracted block alone
     - signoff run signoff/ctia_core.toml
