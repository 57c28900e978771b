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
     - 0.5675
     - 0.5675
     - 0.5675
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - function
     - CDS output of one read, 12 nA for 100 us on the 2 pF range, CDS on, untrimmed MIM corner included (transistors)
     - >= 0.47 <= 0.72
     - 0.5046
     - 0.5675
     - 0.6407
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - inl
     - INL of the CDS output, endpoint fit, 0 to 12 nA in 2 nA steps, one read a step, 2 pF, 100 us, CDS on (extracted core)
     - <= 0.2
     - 0.00957
     - 0.00957
     - 0.02366
     - %
     - extracted core
     - signoff run signoff/ctia.toml
   * - noise
     - output noise after CDS, 2 pF range, dark, 125 C (transistors, estimated from .noise)
     - <= 300
     - 116.8
     - 125
     - 133.9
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
     - 82.83
     - 82.83
     - deg
     - extracted core
     - signoff run signoff/ctia.toml
   * - pm_6p
     - loop phase margin, 6 pF range (extracted core)
     - >= 50
     - 79.04
     - 82.25
     - 82.25
     - deg
     - extracted core
     - signoff run signoff/ctia.toml
   * - pm_8p
     - loop phase margin, 8 pF range (extracted core)
     - >= 50
     - 78.85
     - 82.12
     - 82.12
     - deg
     - extracted core
     - signoff run signoff/ctia.toml
   * - pm_reset
     - loop phase margin with the reset switch closed (extracted core)
     - >= 50
     - 68.19
     - 78.64
     - 78.64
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
     - 0.002983
     - 0.003417
     - 0.0038
     - % FS
     - extracted core
     - signoff run signoff/ctia.toml
   * - power
     - active power on the analog supply during reads (transistors)
     - <= 250
     - 167
     - 167
     - 167
     - uW
     - extracted core
     - signoff run signoff/ctia.toml
   * - pd_current
     - power-down current on the analog supply, from a transient (transistors)
     - <= 5
     - 0.04342
     - 
     - 0.04342
     - uA
     - extracted core
     - signoff run signoff/ctia.toml
   * - model_agreement
     - largest difference of model and transistors on the CDS output over the 0 to 12 nA sweep, of 0.6 V full scale
     - <= 0.5
     - 0.0184
     - 0.0184
     - 0.0538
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
     - 73.61
     - 74.51
     - 78.09
     - dB
     - model
     - signoff run signoff/ctia.toml
   * - gain_ratio
     - gain ratio of the 8 pF to the 2 pF range, distance from 4, untrimmed, under mismatch (transistors) (stretch, gates nothing); 10 mismatch samples
     - <= 0.3
     - 0.04414
     - 0.05595 (mean)
     - 0.07059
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
     - 6.3
     - 7.8
     - 13.5
     - uV
     - extracted core
     - signoff run signoff/ctia.toml
   * - noise_cds_off_2p
     - output noise without CDS, 2 pF range, dark, 125 C, reset noise frozen at release included (transistors, estimated from .noise) (stretch, gates nothing)
     - <= 300
     - 177.2
     - 195.8
     - 214.6
     - uV
     - extracted core
     - signoff run signoff/ctia.toml
   * - noise_cds_on_8p
     - output noise after CDS, 8 pF range, dark, 125 C (transistors, estimated from .noise) (stretch, gates nothing)
     - <= 300
     - 105.2
     - 109.8
     - 113.4
     - uV
     - extracted core
     - signoff run signoff/ctia.toml
   * - noise_cds_off_8p
     - output noise without CDS, 8 pF range, dark, 125 C (transistors, estimated from .noise) (stretch, gates nothing)
     - <= 300
     - 118.9
     - 122.8
     - 131.5
     - uV
     - extracted core
     - signoff run signoff/ctia.toml
   * - read_cds_off_8p
     - output of one read without CDS, 48 nA for 100 us on the 8 pF range (transistors)
     - >= 0.47 <= 0.72
     - 0.506
     - 0.5685
     - 0.6438
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - follower_gain_spread
     - small-signal gain of the follower at the reset level against the top of the swing, hold 0.75 and 1.43 V, into 5 pF (transistors)
     - <= 0.5
     - 0.005067
     - 0.005067
     - 0.3026
     - %
     - schematic bias and followers
     - signoff run signoff/ctia.toml
   * - hold_settle
     - signal hold settling error after two track cycles, 0.75 to 1.43 V in 50 mV steps from either end (transistors)
     - <= 0.01
     - 5e-05
     - 0.0001667
     - 0.0003333
     - % FS
     - schematic holds and followers
     - signoff run signoff/ctia.toml
   * - hold_injection
     - nonlinearity of the held level against vo from 0.75 to 1.43 V, pedestal included, endpoint fit (transistors)
     - <= 0.03
     - 0.0007
     - 0.0007
     - 0.01126
     - %
     - schematic holds and followers
     - signoff run signoff/ctia.toml
   * - overload_read
     - CDS output of an overloaded read, 24 nA for 1023 us on 2 pF, above any full-scale read (transistors)
     - >= 0.72
     - 1.204
     - 
     - 1.204
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - overload_vref_current
     - current drawn from vref over the last 10 us before the signal sample of a read at 24 nA for 100 us on 2 pF, detector return taken out (transistors)
     - <= 0.1
     - 0.00421
     - 0.006531
     - 0.006645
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
     - -0.03103
     - -0.03103
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - sum_low_wake
     - lowest of the summing node against vref from the power-down release to the reset sample, 120 nA through power-down (transistors)
     - >= -0.2
     - -0.06459
     - -0.03129
     - -0.03129
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - wake_vref_peak_cds_on
     - peak current sourced by vref from the power-down release to the first signal sample, first read with CDS on (transistors) (stretch, gates nothing)
     - <= 20
     - 55.4
     - 108.5
     - 122.4
     - uA
     - extracted core
     - signoff run signoff/ctia.toml
   * - wake_vref_peak_cds_off
     - peak current sourced by vref from the power-down release to the first signal sample, first read with CDS off (transistors) (stretch, gates nothing)
     - <= 20
     - 55.4
     - 108.5
     - 122.4
     - uA
     - extracted core
     - signoff run signoff/ctia.toml
   * - sum_low_pd
     - lowest of the summing node against vref from power-down asserted in the middle of a read to the next reset sample, 12 nA (transistors)
     - >= -0.2
     - -0.114
     - -0.1028
     - -0.04273
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - pd_read_error
     - first read after a power-down that cut a read, against a steady-state read, of 0.6 V full scale (transistors)
     - <= 0.1
     - 0.002983
     - 0.003533
     - 0.0038
     - % FS
     - extracted core
     - signoff run signoff/ctia.toml
   * - startup_mismatch
     - bias start-up as the startup row, under mismatch at every corner (transistors); 30 mismatch samples
     - <= 10
     - 1.051
     - 1.321 (mean)
     - 1.978
     - us
     - schematic bias into the extracted ota
     - signoff run signoff/ctia.toml
   * - dark_spread_cds_on
     - CDS output of a dark read with CDS on, mean and three sigma under mismatch, within 5% of full scale (transistors); 10 mismatch samples
     - >= -0.03 <= 0.03 (3sigma)
     - -0.003328
     - 9.709e-05 (mean)
     - 0.003522
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - dark_spread_cds_off
     - CDS output of a dark read with CDS off, mean and three sigma under mismatch, within 5% of full scale (transistors); 10 mismatch samples
     - >= -0.03 <= 0.03 (3sigma)
     - -0.001417
     - 0.002624 (mean)
     - 0.006665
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
     - 0.5046
     - 0.5675
     - 0.6407
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_function_b
     - channel b of the dual macro, 48 nA for 100 us on 8 pF, CDS on, read together with channel a (transistors)
     - >= 0.47 <= 0.72
     - 0.5043
     - 0.5672
     - 0.6429
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_sum_low
     - lowest summing node of either channel against vref from the power-down release to the reset sample (transistors)
     - >= -0.2
     - -0.06253
     - -0.03036
     - -0.03036
     - V
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_wake_vref_peak_a_cds_on
     - peak current sourced by vref into channel a of the dual macro from the power-down release to the first signal sample, CDS on (transistors) (stretch, gates nothing)
     - <= 20
     - 54.65
     - 100.4
     - 110.4
     - uA
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_wake_vref_peak_b_cds_on
     - peak current sourced by vref into channel b of the dual macro from the power-down release to the first signal sample, CDS on (transistors) (stretch, gates nothing)
     - <= 20
     - 54.52
     - 100.4
     - 110.3
     - uA
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_wake_vref_peak_a_cds_off
     - peak current sourced by vref into channel a of the dual macro from the power-down release to the first signal sample, CDS off (transistors) (stretch, gates nothing)
     - <= 20
     - 54.65
     - 100.4
     - 110.4
     - uA
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_wake_vref_peak_b_cds_off
     - peak current sourced by vref into channel b of the dual macro from the power-down release to the first signal sample, CDS off (transistors) (stretch, gates nothing)
     - <= 20
     - 54.52
     - 100.4
     - 110.3
     - uA
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_crosstalk_ab
     - move of channel b's dark CDS output when channel a goes from dark to 24 nA for 100 us on 2 pF (transistors)
     - <= 60
     - 1.2
     - 1.3
     - 1.4
     - uV
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_crosstalk_ba
     - move of channel a's dark CDS output when channel b goes from dark to 24 nA for 100 us on 2 pF (transistors)
     - <= 60
     - 1.3
     - 1.3
     - 1.4
     - uV
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_gain_match
     - gain of channel a against channel b on 2 pF, each a slope from a dark and a full-swing read, under mismatch (transistors); 10 mismatch samples
     - <= 0.5
     - 0.0001057
     - 0.01187 (mean)
     - 0.032
     - %
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_power
     - active power of the dual macro on the analog supply during reads of both channels at full scale (transistors)
     - <= 350
     - 324.9
     - 324.9
     - 324.9
     - uW
     - extracted core
     - signoff run signoff/ctia.toml
   * - dual_pd_current
     - power-down current of the dual macro on the analog supply, from a transient (transistors)
     - <= 5
     - 0.08629
     - 
     - 0.08629
     - uA
     - extracted core
     - signoff run signoff/ctia.toml
   * - psrr_5k
     - rejection of a 10 mV sine at 5 kHz on vdda in a dark read, 2 pF, CDS on, RSS of the reads with the samples on its peaks and on its zero crossings (transistors) (stretch, gates nothing)
     - >= 40
     - 28.69
     - 41.54
     - 41.54
     - dB
     - extracted core
     - signoff run signoff/ctia.toml
   * - psrr_105k
     - rejection of a 10 mV sine at 105 kHz on vdda in a dark read, 2 pF, CDS on, RSS of the reads with the samples on its peaks and on its zero crossings (transistors) (stretch, gates nothing)
     - >= 34
     - 22.44
     - 26.03
     - 28.02
     - dB
     - extracted core
     - signoff run signoff/ctia.toml
   * - psrr_1m
     - rejection of a 10 mV sine at 1.005 MHz on vdda in a dark read, 2 pF, CDS on, RSS of the reads with the samples on its peaks and on its zero crossings (transistors) (stretch, gates nothing)
     - >= 20
     - 8.128
     - 9.003
     - 11.19
     - dB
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
