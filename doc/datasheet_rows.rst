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
     - 0.5674
     - 0.5674
     - 0.5674
     - V
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - function
     - CDS output of one read, 12 nA for 100 us on the 2 pF range, CDS on, untrimmed MIM corner included (transistors)
     - >= 0.47 <= 0.72
     - 0.5046
     - 0.5674
     - 0.6406
     - V
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - inl
     - INL of the CDS output, endpoint fit, 0 to 12 nA in 2 nA steps, one read a step, 2 pF, 100 us, CDS on (extracted core)
     - <= 0.2
     - 0.00878
     - 0.00878
     - 0.02264
     - %
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - noise
     - output noise after CDS, 2 pF range, dark, 125 C (transistors, estimated from .noise)
     - <= 300
     - 116.8
     - 124.7
     - 133.2
     - uV
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - pm_2p
     - loop phase margin, 2 pF range (extracted core)
     - >= 50
     - 84.51
     - 85.02
     - 86.56
     - deg
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - pm_4p
     - loop phase margin, 4 pF range (extracted core)
     - >= 50
     - 80.32
     - 82.87
     - 82.87
     - deg
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - pm_6p
     - loop phase margin, 6 pF range (extracted core)
     - >= 50
     - 79.06
     - 82.28
     - 82.28
     - deg
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - pm_8p
     - loop phase margin, 8 pF range (extracted core)
     - >= 50
     - 78.87
     - 82.15
     - 82.15
     - deg
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - pm_reset
     - loop phase margin with the reset switch closed (extracted core)
     - >= 50
     - 68.2
     - 78.67
     - 78.67
     - deg
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - wake_sample
     - reset sample taken after power-down release (transistors)
     - <= 20
     - 15.5
     - 15.5
     - 15.5
     - us
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - wake_error
     - first read after power-down release against a steady-state read, of 0.6 V full scale (transistors)
     - <= 0.1
     - 0.003433
     - 0.003633
     - 0.004467
     - % FS
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - power
     - active power on the analog supply during reads (transistors)
     - <= 250
     - 166.4
     - 166.4
     - 166.4
     - uW
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - pd_current
     - power-down current on the analog supply, from a transient (transistors)
     - <= 5
     - 0.03287
     - 
     - 0.03287
     - uA
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - model_agreement
     - largest difference of model and transistors on the CDS output over the 0 to 12 nA sweep, of 0.6 V full scale
     - <= 0.5
     - 0.0184
     - 0.0184
     - 0.0515
     - % FS
     - model against extracted leaves
     - signoff run signoff/ctia.toml
   * - startup
     - bias current within 1% of its final value, after power-down release and after a supply ramp, the later of the two (transistors)
     - <= 10
     - 1.242
     - 1.327
     - 1.809
     - us
     - extracted bias, ota and followers
     - signoff run signoff/ctia.toml
   * - dynamic_range
     - dynamic range on the 2 pF range, CDS on (model) (stretch, gates nothing)
     - >= 72
     - 73.65
     - 74.53
     - 78.03
     - dB
     - model
     - signoff run signoff/ctia.toml
   * - gain_ratio
     - gain ratio of the 8 pF to the 2 pF range, distance from 4, untrimmed, under mismatch (transistors) (stretch, gates nothing); 10 mismatch samples
     - <= 0.3
     - 0.02346
     - 0.05112 (mean)
     - 0.07391
     - %
     - extracted leaves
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
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - wake_vref_current
     - current drawn from vref during the wake count after that power-down (transistors)
     - <= 0.1
     - 0.01369
     - 0.02559
     - 0.03159
     - uA
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - hold_droop
     - change of the CDS output from 2 to 20 us after eor, the latest end of conversion (transistors)
     - <= 60
     - 6.3
     - 7.5
     - 12.6
     - uV
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - noise_cds_off_2p
     - output noise without CDS, 2 pF range, dark, 125 C, reset noise frozen at release included (transistors, estimated from .noise) (stretch, gates nothing)
     - <= 300
     - 177.3
     - 195.7
     - 214.4
     - uV
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - noise_cds_on_8p
     - output noise after CDS, 8 pF range, dark, 125 C (transistors, estimated from .noise) (stretch, gates nothing)
     - <= 300
     - 105.4
     - 109.8
     - 113.2
     - uV
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - noise_cds_off_8p
     - output noise without CDS, 8 pF range, dark, 125 C (transistors, estimated from .noise) (stretch, gates nothing)
     - <= 300
     - 119.1
     - 122.9
     - 131.2
     - uV
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - read_cds_off_8p
     - output of one read without CDS, 48 nA for 100 us on the 8 pF range (transistors)
     - >= 0.47 <= 0.72
     - 0.506
     - 0.5684
     - 0.6436
     - V
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - follower_gain_spread
     - small-signal gain of the follower at the reset level against the top of the swing, hold 0.75 and 1.43 V, into 5 pF (transistors)
     - <= 0.5
     - 0.007105
     - 0.007105
     - 0.3115
     - %
     - extracted bias and followers
     - signoff run signoff/ctia.toml
   * - hold_settle
     - signal hold settling error after two track cycles, 0.75 to 1.43 V in 50 mV steps from either end (transistors)
     - <= 0.01
     - 5e-05
     - 0.0001667
     - 0.0003333
     - % FS
     - extracted holds and followers
     - signoff run signoff/ctia.toml
   * - hold_injection
     - nonlinearity of the held level against vo from 0.75 to 1.43 V, pedestal included, endpoint fit (transistors)
     - <= 0.03
     - 0.00096
     - 0.00313
     - 0.00527
     - %
     - extracted holds and followers
     - signoff run signoff/ctia.toml
   * - overload_read
     - CDS output of an overloaded read, 24 nA for 1023 us on 2 pF, above any full-scale read (transistors)
     - >= 0.72
     - 1.203
     - 
     - 1.203
     - V
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - overload_vref_current
     - current drawn from vref over the last 10 us before the signal sample of a read at 24 nA for 100 us on 2 pF, detector return taken out (transistors)
     - <= 0.1
     - 0.0042
     - 0.006525
     - 0.006631
     - uA
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - park_low_read
     - lowest of vo and the summing node from power-down to the reset sample, 12 nA (transistors)
     - >= -0.1
     - 0.678
     - 0.7008
     - 0.702
     - V
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - park_high_read
     - highest of vo and the summing node above vdda from power-down to the reset sample, 12 nA (transistors)
     - <= 0.1
     - -1.219
     - -1.042
     - -0.8604
     - V
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - park_low_wake
     - lowest of vo and the summing node from power-down to the reset sample, 120 nA through power-down (transistors)
     - >= -0.1
     - 0.6773
     - 0.7007
     - 0.702
     - V
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - park_high_wake
     - highest of vo and the summing node above vdda from power-down to the reset sample, 120 nA through power-down (transistors)
     - <= 0.1
     - -1.218
     - -1.041
     - -0.8604
     - V
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - sum_low_read
     - lowest of the summing node against vref from the power-down release to the reset sample, 12 nA (transistors)
     - >= -0.2
     - -0.06646
     - -0.03329
     - -0.03329
     - V
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - sum_low_wake
     - lowest of the summing node against vref from the power-down release to the reset sample, 120 nA through power-down (transistors)
     - >= -0.2
     - -0.06718
     - -0.03356
     - -0.03356
     - V
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - wake_vref_peak_cds_on
     - peak current sourced by vref from the power-down release to the first signal sample, first read with CDS on (transistors) (stretch, gates nothing)
     - <= 20
     - 58.27
     - 109.5
     - 124.9
     - uA
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - wake_vref_peak_cds_off
     - peak current sourced by vref from the power-down release to the first signal sample, first read with CDS off (transistors) (stretch, gates nothing)
     - <= 20
     - 58.27
     - 109.5
     - 124.9
     - uA
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - sum_low_pd
     - lowest of the summing node against vref from power-down asserted in the middle of a read to the next reset sample, 12 nA (transistors)
     - >= -0.2
     - -0.1131
     - -0.1018
     - -0.04567
     - V
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - pd_read_error
     - first read after a power-down that cut a read, against a steady-state read, of 0.6 V full scale (transistors)
     - <= 0.1
     - 0.003383
     - 0.003633
     - 0.004567
     - % FS
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - startup_mismatch
     - bias start-up as the startup row, under mismatch at every corner (transistors); 30 mismatch samples
     - <= 10
     - 1.201
     - 1.398 (mean)
     - 2.045
     - us
     - extracted bias, ota and followers
     - signoff run signoff/ctia.toml
   * - dark_spread_cds_on
     - CDS output of a dark read with CDS on, mean and three sigma under mismatch, within 5% of full scale (transistors); 10 mismatch samples
     - >= -0.03 <= 0.03 (3sigma)
     - -0.002793
     - -0.0001651 (mean)
     - 0.002463
     - V
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - dark_spread_cds_off
     - CDS output of a dark read with CDS off, mean and three sigma under mismatch, within 5% of full scale (transistors); 10 mismatch samples
     - >= -0.03 <= 0.03 (3sigma)
     - -0.001971
     - 0.002194 (mean)
     - 0.006359
     - V
     - extracted leaves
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
     - 0.5674
     - 0.6406
     - V
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - dual_function_b
     - channel b of the dual macro, 48 nA for 100 us on 8 pF, CDS on, read together with channel a (transistors)
     - >= 0.47 <= 0.72
     - 0.5042
     - 0.5671
     - 0.6428
     - V
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - dual_sum_low
     - lowest summing node of either channel against vref from the power-down release to the reset sample (transistors)
     - >= -0.2
     - -0.06499
     - -0.03252
     - -0.03252
     - V
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - dual_wake_vref_peak_a_cds_on
     - peak current sourced by vref into channel a of the dual macro from the power-down release to the first signal sample, CDS on (transistors) (stretch, gates nothing)
     - <= 20
     - 57.39
     - 104.8
     - 117
     - uA
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - dual_wake_vref_peak_b_cds_on
     - peak current sourced by vref into channel b of the dual macro from the power-down release to the first signal sample, CDS on (transistors) (stretch, gates nothing)
     - <= 20
     - 57.08
     - 104.7
     - 116.8
     - uA
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - dual_wake_vref_peak_a_cds_off
     - peak current sourced by vref into channel a of the dual macro from the power-down release to the first signal sample, CDS off (transistors) (stretch, gates nothing)
     - <= 20
     - 57.39
     - 104.8
     - 117
     - uA
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - dual_wake_vref_peak_b_cds_off
     - peak current sourced by vref into channel b of the dual macro from the power-down release to the first signal sample, CDS off (transistors) (stretch, gates nothing)
     - <= 20
     - 57.08
     - 104.7
     - 116.8
     - uA
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - dual_crosstalk_ab
     - move of channel b's dark CDS output when channel a goes from dark to 24 nA for 100 us on 2 pF (transistors)
     - <= 60
     - 1.1
     - 1.2
     - 1.2
     - uV
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - dual_crosstalk_ba
     - move of channel a's dark CDS output when channel b goes from dark to 24 nA for 100 us on 2 pF (transistors)
     - <= 60
     - 1.1
     - 1.2
     - 1.2
     - uV
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - dual_gain_match
     - gain of channel a against channel b on 2 pF, each a slope from a dark and a full-swing read, under mismatch (transistors); 10 mismatch samples
     - <= 0.5
     - 0.000476
     - 0.01898 (mean)
     - 0.036
     - %
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - dual_power
     - active power of the dual macro on the analog supply during reads of both channels at full scale (transistors)
     - <= 350
     - 323.6
     - 323.6
     - 323.6
     - uW
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - dual_pd_current
     - power-down current of the dual macro on the analog supply, from a transient (transistors)
     - <= 5
     - 0.06529
     - 
     - 0.06529
     - uA
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - psrr_5k
     - rejection of a 10 mV sine at 5 kHz on vdda in a dark read, 2 pF, CDS on, RSS of the reads with the samples on its peaks and on its zero crossings (transistors) (stretch, gates nothing)
     - >= 40
     - 28.6
     - 41.34
     - 41.34
     - dB
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - psrr_105k
     - rejection of a 10 mV sine at 105 kHz on vdda in a dark read, 2 pF, CDS on, RSS of the reads with the samples on its peaks and on its zero crossings (transistors) (stretch, gates nothing)
     - >= 34
     - 22.4
     - 25.98
     - 27.94
     - dB
     - extracted leaves
     - signoff run signoff/ctia.toml
   * - psrr_1m
     - rejection of a 10 mV sine at 1.005 MHz on vdda in a dark read, 2 pF, CDS on, RSS of the reads with the samples on its peaks and on its zero crossings (transistors) (stretch, gates nothing)
     - >= 20
     - 8.293
     - 9.114
     - 11.33
     - dB
     - extracted leaves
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
   * - ls_delay
     - longest delay from a control on vddd to either phase on vdda, both edges, 100 fF on each output, with vdda 1.98 V and vddd 1.62 V and the reverse (extracted level shifter)
     - <= 10
     - 3.234
     - 3.789
     - 4.601
     - ns
     - extracted block alone
     - signoff run signoff/ctia_core.toml
   * - hold_pedestal_diff
     - hold_s - hold_r after both switches open, both sampled from vo at 0.75 V, 0.1% of full scale (extracted holds)
     - >= -0.6 <= 0.6
     - -0.0614
     - -0.0614
     - 0.0171
     - mV
     - extracted block alone
     - signoff run signoff/ctia_core.toml
   * - hold_droop_diff
     - change of hold_s - hold_r from 2 to 20 us after eor with both holds floating, hold_s at 0.75 and at 1.43 V, the larger; half of hold_droop (extracted holds)
     - <= 30
     - 7.8
     - 8.8
     - 13
     - uV
     - extracted block alone
     - signoff run signoff/ctia_core.toml
   * - hold_coupling
     - capacitance from hold_s to hold_r, from the move of a floating hold_r under an ac drive on hold_s at 1 MHz (extracted holds)
     - <= 0.3
     - 0.00401
     - 0.00401
     - 0.00401
     - fF
     - extracted block alone
     - signoff run signoff/ctia_core.toml
   * - sf_gain
     - change of out over the change of the hold from the reset level (0.75 V) to full scale (1.35 V), 1 uA into ib_sf, 5 pF on out (extracted follower)
     - >= 0.97
     - 0.9846
     - 0.9862
     - 0.9867
     - V/V
     - extracted block alone
     - signoff run signoff/ctia_core.toml
   * - sf_lowest
     - lowest hold level at which the small-signal gain is within 0.5% of its value at the top of the swing (1.43 V), 1 uA into ib_sf (extracted follower)
     - <= 0.72
     - 0.6043
     - 0.6601
     - 0.6919
     - V
     - extracted block alone
     - signoff run signoff/ctia_core.toml
   * - bias_nominal
     - largest distance of any output of either channel from its nominal of 1, 2, 1 and 1 uA (ota, out, sf_r, sf_s), each held at its load's level, for which the string was trimmed at tt (extracted bias)
     - <= 2
     - 0.07205
     - 0.07205
     - 0.07205
     - %
     - extracted block alone
     - signoff run signoff/ctia_core.toml
   * - bias_low
     - lowest output of either channel against its nominal, where the channel's rows hold with the 68% that slow_cold gives (extracted bias)
     - >= 60
     - 67.89
     - 99.93
     - 168.7
     - %
     - extracted block alone
     - signoff run signoff/ctia_core.toml
   * - bias_high
     - highest output of either channel against its nominal, where the channel's rows hold with the 169% that slow_hot_low gives (extracted bias)
     - <= 180
     - 67.94
     - 99.99
     - 168.8
     - %
     - extracted block alone
     - signoff run signoff/ctia_core.toml
   * - bias_match
     - largest difference between a channel a output and its channel b copy under mismatch, in % of the nominal, a tenth of the corner spread that each channel holds (extracted bias); 30 mismatch samples
     - <= 10
     - 0.7749
     - 2.881 (mean)
     - 7.577
     - %
     - extracted block alone
     - signoff run signoff/ctia_core.toml
   * - bias_startup
     - every output within 1% of its final value after bias_en rises and after a vdda ramp with bias_en high, the later of the two, within half the channel's 10 us so that its loads keep the other half (extracted bias)
     - <= 5
     - 1.206
     - 1.25
     - 1.741
     - us
     - extracted block alone
     - signoff run signoff/ctia_core.toml
   * - bias_pd_current
     - vdda current with bias_en low, the outputs' leakage into their loads included, 1% of the channel's power-down limit (extracted bias)
     - <= 50
     - 0.04246
     - 0.05071
     - 0.2612
     - nA
     - extracted block alone
     - signoff run signoff/ctia_core.toml
