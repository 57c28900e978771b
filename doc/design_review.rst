Design review
=============

The channel plan was reviewed before any design work, by reading and hand calculation against the specification and its
locked limits. A second review of the plan and the specification followed, also by reading only. Each finding below
held for the plan as it then stood, and the fix was taken into the first cut of the circuits, the sequencer or the
benches. No limit of the specification was eased.

The last column names the run that covers each case. Where that run is not part of the design yet, it says so. The
figures come from ``signoff run signoff/ctia.toml`` at the five locked corners. Those of R23 and R25 were taken with
every analog leaf extracted from its layout, and the others with the amplifier and the bank extracted and the other
blocks simulated from their schematics, as the design then stood.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - Deselected units with their bottom plates left on vo put 6 pF more on the ota output. With the reset closed the
       load reached about 15.6 pF and pm_reset fell to 40 to 48 degrees. The same units coupled vo into vref.
     - binding (pm_reset)
     - U2 to U4 are switched on both plates and parked at vref on both plates when deselected. The second stage is sized
       for about 10.5 pF with its own gate counted.
     - stability bench, pm_reset on the 2 pF range at every corner on the extracted core (68.2 degrees at
       slow_hot_low)
   * - R2
     - With the reset open the integrator has no DC feedback, so .op puts vo at a rail and .ac or .noise linearise a
       dead amplifier.
     - binding (pm_2p to pm_8p, noise)
     - A bench-side servo into iin crosses over below 0.1 Hz and holds vo at its target. Each figure is printed with its
       output level, and the measurement refuses a level more than 10 mV off target. Margins are taken at 0.75, 1.05
       and 1.43 V.
     - stability and noise benches
   * - R3
     - At slow_cold SVT switches are below threshold near 0.93 V, so an SVT hold gate settles in 0.5 to 4 us and the low
       INL steps lose about 10 mV.
     - binding (inl, function, wake_error at slow_cold)
     - Every signal switch is LVT, sized at its worst level at slow_cold. samp_s tracks for two cycles.
     - inl at every corner; the holdsettle bench sweeps 0.75 to 1.43 V in 50 mV steps at every corner (own rows
       hold_settle, 0.0003% at fast_hot_low, and hold_injection, 0.0013% at slow_cold)
   * - R4
     - With cds_en = 0 both holds sampled vo on one edge, so out_s - out_r was zero for any input. CDS also samples the
       ota's white noise twice, so it does not win on every range.
     - risk (the specification's distinguishing technique)
     - hold_r tracks vref through its own switch while cds_en = 0. The recommendation per range comes from measured
       figures.
     - noise bench prints both modes on all four ranges; the read bench adds a CDS-off read on the 8 pF range
   * - R5
     - samp_s fell and rst rose on the same edge. At 1.43 V the switches overlap and 0.3 ns costs about 1 mV.
     - risk (inl, model_agreement)
     - One cycle between every sample edge and the rising rst.
     - read bench prints the gap (1 us); the sequencer bench that asserts the order is not built yet
   * - R6
     - A start in the cycle after pd release was dropped while the synchroniser still showed pd, so no reset sample was
       taken.
     - risk (wake_sample, wake_error)
     - A start is dropped only while the pd pin or rst_n is asserted, and a pending start is cleared only by them.
     - wake bench pulses start at the release edge; the sequencer bench with starts at -1 to +3 cycles is not built yet
   * - R7
     - Overload at fast_hot holds vo near 1.94 V for 850 us, a PMOS in the hold_r switch leaks and a bright read can
       come out dark.
     - risk (no row)
     - hold_r samples through an NMOS-only LVT switch that is reverse-biased in every state.
     - overload bench, 24 nA for 1023 us at fast_hot (own row overload_read, 1.203 V against at least 0.72 V)
   * - R8
     - A single read per range gives 5 times any offset in the ratio, 0.4 to 0.8% from follower mismatch and leakage.
     - stretch (gain_ratio), risk (model_agreement)
     - Each range's gain is a slope from a dark and a full-swing read, 48 nA on 8 pF.
     - ratio bench, 10 mismatch samples at tt; the model's dark current per range comes with the model
   * - R9
     - With vddd at 1.62 V and vdda at 1.98 V a vdda driver's input PMOS sits near threshold in power-down.
     - risk (pd_current at a supply pair that CI does not run)
     - Every control enters its block through a level shifter.
     - ``make crossings``, outside CI and recorded in doc/crossings.rst: the powerdown bench at ff, 125 C with vdda at
       1.98 V and vddd at 1.62 V gives 0.041 uA
   * - R10
     - Budget slips in gm6, the sampled ota noise, the leakage shot noise, the area and the start-up reference point.
     - risk
     - Budgets recomputed, and bias_en follows pd asynchronously in both directions.
     - power, noise and startup benches
   * - R11
     - A fixed coupling from sum to vo adds to every range and moves the 8/2 ratio by -3 Cf / 8 pF.
     - stretch (gain_ratio)
     - Keep it under 2 fF in the layout.
     - bank_ratio on the extracted bank alone (0.070% at fast_hot_low, 0.6 fF from sum to fb outside the
       capacitors); gain_ratio on the extracted core (0.069%, worst of 10 samples)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - S1
     - Power-down entered after a CDS-off read left track_ref high while the clamp grounded hold_r, so vref fed about
       150 uA through the two switches for as long as power-down and the wake count lasted. pd_current measures vdda
       only, so no row saw it.
     - risk (system current)
     - The sequencer forces track_ref low whenever clamp is high, asynchronously on pd and rst_n.
     - powerdown bench enters power-down from a CDS-off read and prints the vref current in power-down and in the wake
       count (own rows pd_vref_current and wake_vref_current, 0.1 uA)
   * - S2
     - The noise bench could not compare the modes. The reset noise frozen at release does not appear in an open-reset
       .noise run, and the detector noise integrated down to 1 Hz has no integration window.
     - risk (the per-range recommendation)
     - Both modes take the open-reset spectrum weighted by the sampling window. CDS off adds the noise of the charge that
       release freezes on the summing node, from a reset-closed run.
     - noise bench, both modes on every range
   * - S3
     - eor promised valid outputs until the next start, while both holds droop. At 125 C a conversion 1 ms after eor
       could be 0.8% of full scale off.
     - risk (inl, function)
     - The conversion must end within 20 us of eor. The read and inl figures are taken at that time, and the droop over
       the window is a row of its own.
     - read and inl benches; own row hold_droop (60 uV)
   * - S4
     - It was not defined when a start kept during wake-up latches range, cds_en and tint. Pins changed during wake-up
       could make the first read run on another range with a normal eor.
     - risk (wake_error)
     - The settings are latched on the clock edge that accepts the start pulse, a kept one included, and later pulses
       are ignored until it is served.
     - wake bench moves the pins to 8 pF without CDS during wake-up; the sequencer bench is not built yet

Review of the first channel
---------------------------

The first-cut channel was reviewed on its schematic, with every cell and testbench read and the benches rerun with
extra probes and at two more corners. The fixes below are in the cells, the benches and the locked corners. The
figures in the last column come from ``signoff run signoff/ctia.toml`` and ``signoff run signoff/ctia_core.toml`` at
the five locked corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R12
     - The noise figure weighted the whole out_s spectrum by the CDS difference, so the followers, which are converted
       after the holds, were treated as if CDS cancelled them. The CDS-off figure used the same weighting.
     - binding (noise, method), stretch (dynamic_range)
     - measure.noise estimates each mode path by path from per-device .noise spectra: upstream of the holds with the
       mode's weighting, each follower path unweighted from 1 Hz with its hold as it is at conversion (floating after
       its sample, or tracking vref for hold_r with CDS off).
       A 25 kOhm resistor at each sample sets a 1.6 MHz noise band, and the ota loads are W 16 by L 4 against the
       1/f noise that CDS off keeps.
     - noise bench, both modes on every range (CDS on 131 uV at tt and 139 uV at fast_hot_low on 2 pF); tests/
       test_noise.py gives a known spectrum for each weighting
   * - R13
     - The loop probe (two sources) sat in ctia_channel, between two of the IP's analog blocks.
     - risk
     - The stability bench wires the blocks itself, with the probe in its own copy of the ota-to-bank wire.
     - stability bench; tests/test_cells.py fails on any source or ideal element in cells/
   * - R14
     - The follower's p-well junction is an ideal 80 fF capacitor, and its leakage is left out.
     - risk
     - The drawn follower carries the kit's junction capacitance for its drawn p-wells, computed at tt and put into
       its netlist in place of Magic's smaller term (40 fF on out, 135 fF on the cascode's drain). The kit's pw2dn
       diode itself carries a few pOhm of series resistance in ngspice, and the rounding across it moves out by up to
       62 mV under trapezoidal and 57 mV under Gear integration. Its leakage, 0.24 nA at fast_hot for the W 140
       follower's well, is left out, so the power-down current reads low by about that much for both followers.
     - ``make follower-junction`` (the follower beside a copy with the kit's diode, tt, slow_cold and fast_hot);
       read, wake, powerdown and noise benches rerun with the diode in a copy of ctia_sf (wake_error 0.85% and
       hold_droop up to 18,525 uV with it); layout/ctia_sf_wells.py; design notes, Switches and followers and Drawn
       leaves
   * - R15
     - pd and rst_n released the sequencer's state straight from the pins, so a release near a clock edge could break
       recovery, and a start held across it could be taken with its settings half loaded.
     - risk
     - Only the two-flop synchroniser and the pending-start flop see the release. Every other flop leaves reset on
       the synchroniser's output, two edges later. The read settings have no reset and load with every accepted
       start, so they are whole whatever the pending flop resolves to. The flow also times pd and rst_n as inputs
       at 0 to 300 ns after the clock edge, so the recovery and removal of the two flops that see them are checked.
     - sequencer bench (starts at -1 to +3 cycles from each release, releases every 50 ns of the clock period, a
       start held across the release); flow bench (recovery and removal inside the setup and hold slacks at slow
       and fast corners); the datasheet's input timing
   * - R16
     - In power-down the photocurrent pulled vo and the summing node below ground, down to -0.49 V at slow_cold.
     - risk
     - A weak LVT switch parks vo at vref while the clamp is high, so the photocurrent flows into vref through the
       closed reset.
     - read (12 nA) and wake (120 nA) benches, own rows park_low and park_high on each (lowest 0.093 V at slow_cold,
       highest vdda - 0.22 V)
   * - R17
     - Only gain_ratio ran under mismatch.
     - risk, datasheet
     - Own rows with fixed-seed samples for the bias start-up at every corner and for the dark CDS output in both
       modes.
     - startup_mismatch (30 samples a corner, 1.82 us at worst), dark_spread_cds_on and dark_spread_cds_off (10
       samples at tt, sigma 2.2 and 2.1 mV)
   * - R18
     - At 1.62 V and 125 C with the low MIM the LVT pmos switches were not off near the top of the swing. The reset
       pmos leaked fb into sum (INL 11.3%) and the samp_s pmos leaked hold_s into vo after eor (hold_droop 29,450 uV).
     - binding (inl, function), own row (hold_droop)
     - The corners fast_hot_low and slow_hot_low are locked. The reset pmos is SVT. The signal sample gate is a
       bootstrapped LVT nmos, because an SVT pmos left a dead band between 0.9 and 1.2 V at slow_cold. Both hold
       nodes carry the same devices, so their leakage cancels.
     - every bench at the five corners (inl 0.101% at slow_hot_low, hold_droop 39 uV at slow_cold and 1.1 uV at
       fast_hot_low)
   * - R19
     - The dark signal grows with tint at 125 C, mostly from hold_r leakage over the window.
     - datasheet, risk (overload_read margin)
     - The hold leakage was cut with R18's fix (long clamps, smaller track switch, equal devices on both holds). The
       model carries the summing-node leakage by range and the fall rate of each hold at each corner, from block
       runs. At fast_hot the 48 pA that flows into the summing node on 2 pF outweighs hold_r's fall, and the dark
       CDS output at tint 1023 is -17.2 mV in the model against -15.7 mV in one transistor read. The datasheet gives
       the dark signal against tint and temperature.
     - model bench at every corner in CI; ``make model-records`` (dark signal against tint at the five corners, and
       the dark_long bench at tint 1023 at fast_hot, recorded in doc/model_records.rst); overload bench at fast_hot

Review of the signed-off channel and of the second-release plan
---------------------------------------------------------------

The signed-off channel was reviewed by reading its netlists and benches and by rerunning the wake and inl benches
with extra probes in a copy of the project. The plan of the second release (a quiet wake-up, two channels on one
bias, every block drawn) was then reviewed by reading and hand calculation. The covering figures come from the
clean-clone run of ``.ci/run`` that the README names, with the amplifier and the bank extracted and the other blocks
from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R20
     - With the reset closed the summing node followed vo through every start and stop of the amplifier. At the pd
       release the driver's gate fell about 1 V and pulled vo through the Miller capacitor, then the slow sink gate
       let the driver slew vo up, and at pd in the middle of a read the driver was cut while the sink still pulled.
       The summing node went 0.39 to 0.66 V below vref, which forward-biases the detector.
     - risk (a defined wake-up, detector forward bias)
     - The sequencer's sum_park strobe, high in power-down and for the first two wake cycles, holds the amplifier
       output at vref through a W 4 LVT switch, and the closed reset holds the summing node with it. While sum_park
       is high the sink's gate is joined to the output, so the second stage starts diode-loaded and its filter is
       charged by the driver in about 0.2 us.
     - own rows sum_low_read (-0.065 V at slow_hot_low), sum_low_wake (-0.066 V at slow_hot_low), sum_low_pd
       (-0.114 V at fast_hot) and pd_read_error (0.0049% FS at worst), every corner, each summing-node row at least
       -0.2 V
   * - R21
     - The INL error was the first step at every corner, 0.101% at slow_hot_low. The held levels were linear, and
       the follower's gain was 0.968 at the reset level against 0.984 at the top, because the bias gives its sink
       20 uA there and out sat at 0.30 V against a Vdsat of 0.25 V.
     - margin (inl at half its limit)
     - The follower is W 140 by L 0.6, so its lower Vgs puts out 0.11 V above the sink's Vdsat at the reset level.
       The sink stays W 14 by L 4, because a wider one raised hold_droop at slow_cold.
     - inl at every corner (0.030% at slow_hot_low, 0.008% at tt); own row follower_gain_spread (0.35% at
       slow_hot_low, at most 0.5%), with the gain at both ends printed by the follower bench
   * - R22
     - Each deselected unit's fb-side LVT PMOS leaked into its park at vref with vo at the rail, 3.98 to 4.58 uA from
       vref at the fast corners in a read at 24 nA for 100 us on 2 pF. In the planned dual macro that current moves
       the other channel's signal sample.
     - breaks a planned row (crosstalk)
     - The fb switch of each switched unit is a T-switch whose middle node a long NMOS holds at vss while the unit is
       deselected. Both plates stay parked at vref, so a selected unit brings no charge into the loop.
     - own row overload_vref_current (0.0066 uA at fast_hot, at most 0.1 uA, every corner); bank_ratio on the
       extracted bank (0.068% at worst); dual_crosstalk_ab and dual_crosstalk_ba, with the lit channel at its rail at
       every corner (1.4 uV at worst both ways, at most 60 uV), each channel's vref current printed by the
       dual_crosstalk bench
   * - R23
     - Holds drawn as interleaved units would couple hold_s to hold_r by 3 to 6 fF, against about 1.9 fF that breaks
       wake_error in the first read after wake-up.
     - breaks a locked row once ctia_cds is drawn
     - Each hold becomes its own group with a grounded shield between them, and the extracted coupling is printed
       with the holds' row.
     - own row hold_coupling in ctia_core.toml on the extracted holds (0.004 fF at every corner, at most 0.3 fF);
       wake_error on the extracted leaves (at most 0.0045% of full scale, fast_hot_low)
   * - R24
     - A strong switch from the summing node to vref, left on while the loop is closed, carries the amplifier's
       offset as a current from vref and breaks wake_vref_current.
     - breaks an own row (wake_vref_current)
     - The strong park sits on the amplifier output, not on the summing node, and is on only in power-down, where the
       amplifier is off, and for the first two wake cycles. It opens about 3.5 us after the release, before the wake
       count's vref current is read and well before the reset sample. A park on the summing node itself was tried
       first, and its leakage at 125 C moved the dark read and model_agreement (design notes, Wake-up).
     - own row wake_vref_current (0.032 uA at fast_hot, as before the change); model_agreement (0.049% at worst)
   * - R25
     - Once ctia_sf is drawn, a planted fault that edits only its schematic is no longer simulated.
     - breaks the fault check
     - Every circuit fault on a drawn cell plants the same slip in the schematic and in the layout script, as the
       Miller fault already does.
     - the follower_body_to_ground fault of ctia.toml, which ties the body to vss in cells/ctia_sf.spice and straps
       the p-well's tap rail to the substrate rail in layout/ctia_sf.py, rebuilds the layout and is caught by
       function_typ (0.496 V at tt in the CI run)
   * - R26
     - The two-channel sequencer and its d_cosim wrapper are never checked, and no planned row reads the two channels
       on different ranges, so swapped range selects would pass.
     - risk (logic checks of the dual macro)
     - The sequencer's bench and reset test run at one and two channels, with unequal ranges and a range change
       between reads, the flow takes the two-channel build, and one dual read puts the channels on 2 and 8 pF.
     - sequencer_dual, the bench and reset test at two channels (0 failures, 0 unknown outputs), flow_dual (no violation, hold
       slack 0.272 ns slow and 0.111 ns fast), dual_function_a and dual_function_b (0.505 to 0.642 V over the
       corners); the planted fault dual_range_swap is caught by dual_function_a

Review of the quiet wake-up and of the supply-rejection plan
------------------------------------------------------------

The channel after the quiet wake-up was reviewed by reading the changed amplifier, bank, follower and sequencer, by
probing the wake bench for the current that vref sources, and by dark reads with a sine on vdda or vddd, with the
extracted core and the other blocks from their schematics. The plan for supply rejection, the reference's load and
overload was then reviewed by reading and hand calculation, and its findings were checked against probes where a probe
could show them. R29, R32 and R33 come with the change to the amplifier and have no covering run yet. The figures in
the last column come from the CI run named in the README, with every leaf extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R27
     - While sum_park holds vo at vref after the release, the second stage's sink has its gate joined to vo and the
       driver is still off, so the sink's current comes from vref through the park, about 116 uA at its peak and 83 pC
       in the first 6 us at tt. The dual macro doubles it, and the datasheet gave no load on vref.
     - datasheet, risk (a shared reference)
     - The wake benches print the peak and the charge that vref gives from the release to the first signal sample,
       with CDS on and off, for the single channel and for each channel of the dual macro, and the datasheet has a
       table of the load on vref. The driver's share of the sink's current comes with the change to the amplifier.
     - wake, wake_cds_off and dual_wake (both CDS settings) at every corner, as stretch rows of at most 20 uA
       (wake-up peak 109.5 uA at tt and 124.9 uA at fast_hot, both modes; dual 104.8 and 116.9 uA a
       channel; not met yet)
   * - R28
     - No row or bench measured supply rejection. About 33 fF from vdda to the summing node, the followers'
       gate-drain capacitance onto the floating holds and the amplifier's own supply gain carry a ripple on vdda into
       out_s - out_r.
     - datasheet, risk (an MCU's supply, switching regulators at 1 to 3 MHz)
     - The psrr bench and its datasheet curve. The follower has a drain cascode whose gate holds the level that vdda
       had at the last sample, so its drain no longer carries vdda onto the hold. The summing-node and amplifier paths
       come with the change to the amplifier.
     - psrr at every corner, as stretch rows of at least 40, 34 and 20 dB (41.3, 26.0 and 9.1 dB at tt; worst 28.6 dB
       at 5 kHz slow_hot_low, 22.4 dB at 105 kHz and 8.3 dB at 1.005 MHz slow_cold; only 5 kHz at tt met); follower
       bench, supply's move of a floating hold 0.037 to 0.093% on the drawn follower against 0.88 to 1.01% before the
       cascode; make psrr-sweep
   * - R29
     - Once vo stops at its rail the loop no longer holds the summing node, and a read of 24 nA for 100 us on 2 pF takes
       it 0.26 V below vref at the hot low-supply corners. The plan said that the summing node never leaves vref by
       more than tens of millivolts.
     - datasheet, risk (detector forward-biased in overload)
     - The datasheet states the forward bias in overload, and an own row holds the recovery of the next read.
     - comes with the change to the amplifier
   * - R30
     - Rejection reads with the two samples on opposite peaks see only the part of the response in phase with vdda,
       while the amplifier's path is nearly in quadrature (0.39 mV in phase and 1.01 mV in quadrature at 105 kHz, tt).
     - a planned row passes a bad design
     - Each frequency is read twice, the second a quarter period later, and the rejection is taken from the root sum
       of squares.
     - psrr, three copies of the channel on one sequencer (clean, peaks, zero crossings) in one transient
   * - R31
     - In the first CDS-off read after a wake-up, track_ref connected hold_r, clamped to ground until then, to vref
       through a bare switch: 180 uA from vref at tt and 222 uA at fast_hot. A vref row whose window ends at the reset
       sample never sees it.
     - a planned row passes a bad design (vref load)
     - The wake benches run with CDS on and off, their window ending at the first signal sample. hold_r tracks vref
       through 150 kOhm of poly on the vref side of its switch.
     - wake_cds_off and dual_wake with CDS off (from the end of the wake count, 13.6 uA at tt and 16.5 uA at fast_hot
       with CDS off, against 180 and 222 uA before; read_cds_off_8p 0.506 to 0.644 V)
   * - R32
     - A common-gate return for the Miller current needs about three times the pair's transconductance to keep
       pm_reset, about 10 uA or 18 uW at tt, which breaks the own power rows as a branch of its own.
     - breaks a locked row (pm_reset) or own power rows
     - pm_reset at every corner with the current inside the power rows before the return is chosen.
     - comes with the change to the amplifier
   * - R33
     - Removing every PMOS diffusion from the summing node would leave the reset an NMOS switch, while the
       specification names a CMOS reset switch with a half-size dummy.
     - breaks the specification's block description
     - The reset stays CMOS with its dummy, and only the range switches lose their PMOS on the summing node.
     - comes with the change to the amplifier
