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
     - 0.5677
     - 0.5677
     - 0.5677
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - function
     - CDS output of one read, 12 nA for 100 us on the 2 pF range, CDS on, untrimmed MIM corner included (transistors)
     - >= 0.47 <= 0.72
     - 0.5058
     - 0.5677
     - 0.64
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - inl
     - INL of the CDS output, endpoint fit, 0 to 12 nA in 2 nA steps, one read a step, 2 pF, 100 us, CDS on (extracted core)
     - <= 0.2
     - 0.00766
     - 0.00766
     - 0.02994
     - %
     - extracted core
     - signoff run signoff/ctia.toml
   * - noise
     - output noise after CDS, 2 pF range, dark, 125 C (transistors, estimated from .noise)
     - <= 300
     - 120.6
     - 128
     - 136
     - uV
     - extracted core
     - signoff run signoff/ctia.toml
   * - pm_2p
     - loop phase margin, 2 pF range (extracted core)
     - >= 50
     - 84.48
     - 84.99
     - 86.55
     - deg
     - extracted core
     - signoff run signoff/ctia.toml
   * - pm_4p
     - loop phase margin, 4 pF range (extracted core)
     - >= 50
     - 80.3
     - 82.84
     - 82.84
     - deg
     - extracted core
     - signoff run signoff/ctia.toml
   * - pm_6p
     - loop phase margin, 6 pF range (extracted core)
     - >= 50
     - 79.05
     - 82.25
     - 82.25
     - deg
     - extracted core
     - signoff run signoff/ctia.toml
   * - pm_8p
     - loop phase margin, 8 pF range (extracted core)
     - >= 50
     - 78.86
     - 82.12
     - 82.12
     - deg
     - extracted core
     - signoff run signoff/ctia.toml
   * - pm_reset
     - loop phase margin with the reset switch closed (extracted core)
     - >= 50
     - 68.19
     - 78.65
     - 78.65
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
     - 0.003583
     - 0.004233
     - 0.004917
     - % FS
     - extracted core
     - signoff run signoff/ctia.toml
   * - power
     - active power on the analog supply during reads (transistors)
     - <= 250
     - 169.7
     - 169.7
     - 169.7
     - uW
     - extracted core
     - signoff run signoff/ctia.toml
   * - pd_current
     - power-down current on the analog supply, from a transient (transistors)
     - <= 5
     - 0.07502
     - 
     - 0.07502
     - uA
     - extracted core
     - signoff run signoff/ctia.toml
   * - model_agreement
     - largest difference of model and transistors on the CDS output over the 0 to 12 nA sweep, of 0.6 V full scale
     - <= 0.5
     - 0.0184
     - 0.0184
     - 0.0493
     - % FS
     - model against extracted core
     - signoff run signoff/ctia.toml
   * - startup
     - bias current within 1% of its final value, after power-down release and after a supply ramp, the later of the two (transistors)
     - <= 10
     - 1.21
     - 1.288
     - 1.577
     - us
     - schematic bias into the extracted ota
     - signoff run signoff/ctia.toml
   * - dynamic_range
     - dynamic range on the 2 pF range, CDS on (model) (stretch, gates nothing)
     - >= 72
     - 73.46
     - 74.23
     - 77.14
     - dB
     - model
     - signoff run signoff/ctia.toml
   * - gain_ratio
     - gain ratio of the 8 pF to the 2 pF range, distance from 4, untrimmed, under mismatch (transistors) (stretch, gates nothing); 10 mismatch samples
     - <= 0.3
     - 0.039
     - 0.05382 (mean)
     - 0.0832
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
     - 0.4414
     - 0.4414
     - 0.4414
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
     - 0.0851
     - 0.0851
     - 0.0851
     - ns
     - routed netlist, OpenROAD
     - signoff run signoff/ctia.toml
   * - pd_vref_current
     - current drawn from vref in power-down entered after a read with CDS off (transistors)
     - <= 0.1
     - 0.0002993
     - 0.0003434
     - 0.005017
     - uA
     - extracted core
     - signoff run signoff/ctia.toml
   * - wake_vref_current
     - current drawn from vref during the wake count after that power-down (transistors)
     - <= 0.1
     - 0.01369
     - 0.02559
     - 0.03159
     - uA
     - extracted core
     - signoff run signoff/ctia.toml
   * - hold_droop
     - change of the CDS output from 2 to 20 us after eor, the latest end of conversion (transistors)
     - <= 60
     - 1
     - 14.7
     - 37.2
     - uV
     - extracted core
     - signoff run signoff/ctia.toml
   * - noise_cds_off_2p
     - output noise without CDS, 2 pF range, dark, 125 C, reset noise frozen at release included (transistors, estimated from .noise) (stretch, gates nothing)
     - <= 300
     - 178.9
     - 196
     - 213.7
     - uV
     - extracted core
     - signoff run signoff/ctia.toml
   * - noise_cds_on_8p
     - output noise after CDS, 8 pF range, dark, 125 C (transistors, estimated from .noise) (stretch, gates nothing)
     - <= 300
     - 109.5
     - 113.4
     - 116.2
     - uV
     - extracted core
     - signoff run signoff/ctia.toml
   * - noise_cds_off_8p
     - output noise without CDS, 8 pF range, dark, 125 C (transistors, estimated from .noise) (stretch, gates nothing)
     - <= 300
     - 121.5
     - 123.4
     - 130.9
     - uV
     - extracted core
     - signoff run signoff/ctia.toml
   * - read_cds_off_8p
     - output of one read without CDS, 48 nA for 100 us on the 8 pF range (transistors)
     - >= 0.47 <= 0.72
     - 0.5071
     - 0.5687
     - 0.6431
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - follower_gain_spread
     - small-signal gain of the follower at the reset level against the top of the swing, hold 0.75 and 1.43 V, into 5 pF (transistors)
     - <= 0.5
     - 0.03716
     - 0.03716
     - 0.3465
     - %
     - schematic bias and followers
     - signoff run signoff/ctia.toml
   * - hold_settle
     - signal hold settling error after two track cycles, 0.75 to 1.43 V in 50 mV steps from either end (transistors)
     - <= 0.01
     - 6.667e-05
     - 0.0001667
     - 0.0003333
     - % FS
     - schematic holds and followers
     - signoff run signoff/ctia.toml
   * - hold_injection
     - nonlinearity of the held level against vo from 0.75 to 1.43 V, pedestal included, endpoint fit (transistors)
     - <= 0.03
     - 0.00066
     - 0.0009
     - 0.0013
     - %
     - schematic holds and followers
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
   * - overload_vref_current
     - current drawn from vref over the last 10 us before the signal sample of a read at 24 nA for 100 us on 2 pF, detector return taken out (transistors)
     - <= 0.1
     - 0.004205
     - 0.006531
     - 0.006641
     - uA
     - extracted core
     - signoff run signoff/ctia.toml
   * - park_low_read
     - lowest of vo and the summing node from power-down to the reset sample, 12 nA (transistors)
     - >= -0.1
     - 0.6809
     - 0.7015
     - 0.703
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - park_high_read
     - highest of vo and the summing node above vdda from power-down to the reset sample, 12 nA (transistors)
     - <= 0.1
     - -1.219
     - -1.042
     - -0.8604
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - park_low_wake
     - lowest of vo and the summing node from power-down to the reset sample, 120 nA through power-down (transistors)
     - >= -0.1
     - 0.6802
     - 0.7015
     - 0.7029
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - park_high_wake
     - highest of vo and the summing node above vdda from power-down to the reset sample, 120 nA through power-down (transistors)
     - <= 0.1
     - -1.218
     - -1.041
     - -0.8604
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - sum_low_read
     - lowest of the summing node against vref from the power-down release to the reset sample, 12 nA (transistors)
     - >= -0.2
     - -0.06387
     - -0.03102
     - -0.03102
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - sum_low_wake
     - lowest of the summing node against vref from the power-down release to the reset sample, 120 nA through power-down (transistors)
     - >= -0.2
     - -0.06461
     - -0.03129
     - -0.03129
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - sum_low_pd
     - lowest of the summing node against vref from power-down asserted in the middle of a read to the next reset sample, 12 nA (transistors)
     - >= -0.2
     - -0.1141
     - -0.1028
     - -0.04273
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - pd_read_error
     - first read after a power-down that cut a read, against a steady-state read, of 0.6 V full scale (transistors)
     - <= 0.1
     - 0.003567
     - 0.004217
     - 0.00485
     - % FS
     - extracted core
     - signoff run signoff/ctia.toml
   * - startup_mismatch
     - bias start-up as the startup row, under mismatch at every corner (transistors); 30 mismatch samples
     - <= 10
     - 1.051
     - 1.326 (mean)
     - 1.98
     - us
     - schematic bias into the extracted ota
     - signoff run signoff/ctia.toml
   * - dark_spread_cds_on
     - CDS output of a dark read with CDS on, mean and three sigma under mismatch, within 5% of full scale (transistors); 10 mismatch samples
     - >= -0.03 <= 0.03 (3sigma)
     - -0.002895
     - 0.0003678 (mean)
     - 0.00363
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - dark_spread_cds_off
     - CDS output of a dark read with CDS off, mean and three sigma under mismatch, within 5% of full scale (transistors); 10 mismatch samples
     - >= -0.03 <= 0.03 (3sigma)
     - -0.0001166
     - 0.003552 (mean)
     - 0.00722
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_sequencer_bench
     - failed checks of the self-checking sequencer bench around one model a channel, two-channel build with unequal ranges that change between reads (Icarus)
     - <= 0
     - 0
     - 0
     - 0
     - 
     - logic, Icarus
     - signoff run signoff/ctia.toml
   * - dual_sequencer_reset
     - outputs unknown after reset in Icarus, two-channel build
     - <= 0
     - 0
     - 0
     - 0
     - 
     - logic, Icarus
     - signoff run signoff/ctia.toml
   * - dual_flow_violations
     - routing, antenna, electrical and constraint violations left by the stock OpenROAD flow on the two-channel build
     - <= 0
     - 0
     - 0
     - 0
     - 
     - routed netlist, OpenROAD
     - signoff run signoff/ctia.toml
   * - dual_setup_slack_slow
     - worst setup slack of the two-channel build at the slow corner with a 5% derate
     - >= 0
     - 394.7
     - 394.7
     - 394.7
     - ns
     - routed netlist, OpenROAD
     - signoff run signoff/ctia.toml
   * - dual_hold_slack_slow
     - worst hold slack of the two-channel build at the slow corner with a 5% derate
     - >= 0
     - 0.2722
     - 0.2722
     - 0.2722
     - ns
     - routed netlist, OpenROAD
     - signoff run signoff/ctia.toml
   * - dual_setup_slack_fast
     - worst setup slack of the two-channel build at the fast corner with a 5% derate
     - >= 0
     - 397.5
     - 397.5
     - 397.5
     - ns
     - routed netlist, OpenROAD
     - signoff run signoff/ctia.toml
   * - dual_hold_slack_fast
     - worst hold slack of the two-channel build at the fast corner with a 5% derate
     - >= 0
     - 0.1114
     - 0.1114
     - 0.1114
     - ns
     - routed netlist, OpenROAD
     - signoff run signoff/ctia.toml
   * - dual_function_a
     - channel a of the dual macro, 12 nA for 100 us on 2 pF, CDS on, read together with channel b (transistors)
     - >= 0.47 <= 0.72
     - 0.5058
     - 0.5677
     - 0.64
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_function_b
     - channel b of the dual macro, 48 nA for 100 us on 8 pF, CDS on, read together with channel a (transistors)
     - >= 0.47 <= 0.72
     - 0.5054
     - 0.5674
     - 0.6422
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_sum_low
     - lowest summing node of either channel against vref from the power-down release to the reset sample (transistors)
     - >= -0.2
     - -0.06253
     - -0.03037
     - -0.03037
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_crosstalk_ab
     - move of channel b's dark CDS output when channel a goes from dark to 24 nA for 100 us on 2 pF (transistors)
     - <= 60
     - 1.2
     - 1.4
     - 1.4
     - uV
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_crosstalk_ba
     - move of channel a's dark CDS output when channel b goes from dark to 24 nA for 100 us on 2 pF (transistors)
     - <= 60
     - 1.2
     - 1.4
     - 1.4
     - uV
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_gain_match
     - gain of channel a against channel b on 2 pF, each a slope from a dark and a full-swing read, under mismatch (transistors); 10 mismatch samples
     - <= 0.5
     - 0.0003699
     - 0.01618 (mean)
     - 0.03201
     - %
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_power
     - active power of the dual macro on the analog supply during reads of both channels at full scale (transistors)
     - <= 350
     - 330.2
     - 330.2
     - 330.2
     - uW
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_pd_current
     - power-down current of the dual macro on the analog supply, from a transient (transistors)
     - <= 5
     - 0.1495
     - 
     - 0.1495
     - uA
     - extracted core
     - signoff run signoff/ctia.toml
   * - bank_ratio
     - capacitance of the 8 pF range against the 2 pF range from sum to fb, strays included, distance from 4 (extracted bank)
     - <= 0.3
     - 0.05337
     - 0.06019
     - 0.06823
     - %
     - extracted block alone
     - signoff run signoff/ctia_core.toml
   * - ota_pm
     - phase margin in unity-gain feedback with 10.5 pF on out, the reset-closed load, inp at 0.75 V (extracted ota)
     - >= 50
     - 63.57
     - 70.22
     - 77.25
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
