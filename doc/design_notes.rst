Design notes
============

Each entry is a failure met while building the channel, with its cause and the fix that the sources now carry.
Every figure is from the schematic. The amplifier, bias and follower-width figures come from development decks that
simulated one block at a time with ``signoff sim`` (the amplifier on ideal bias currents, the bias into NMOS diode
loads) and are not kept in the tree. The other figures name the project's bench that showed them.

Amplifier
---------

- **gm1 was 94 uS at tt.** Eight tail units gave only 7.7 uA, because the tail drain sits at 0.28 V while its diode
  sits at its own Vgs. The tail now has nine units (8.6 uA), and the pair is W 50 by L 2.
- **Gain at 1.43 V at slow_cold was 65 dB open loop.** The W 50 by L 0.5 driver was close to triode at 0.19 V across it,
  so its output conductance rose to 23 uS. The driver is now W 160 (Vdsat 0.07 V) and the sink is L 4, which gives
  72.6 dB open loop.

Bias
----

- **The start-up never let go at slow_cold.** Its pull-up beat the current sense, so the core sat at 0.64 uA with
  0.12 uA still injected. The pull-up gates now sit on vbn, so the pull-up starves as the core starts.
- **The core did not start within 20 us at tt.** An LVT sense device let go at a few nA, and the core could not charge
  2.7 pF of mirror gates from there. The sense device is now SVT at a tenth of Mn1, and the injector pulls vbp down.
- **After a 1 us supply ramp at slow_cold the outputs stayed at zero for 2.5 us.** The pull-up's gate area coupled vbn
  up, the pull-up cut off and the start-up let go with no current flowing. The pull-up is now three LVT devices.
- **An L 40 PMOS has no model.** The longest bin is 20 um, so long devices are built as series stacks.

Switches and followers
----------------------

- **LVT PMOS below L 0.35 has no model** ("could not find a valid modelname"). Every LVT PMOS switch is now L 0.35, and
  wider to keep its on-resistance.
- **The follower Vgs is 0.53 V at slow_cold, above the 0.5 V of the plan.** The LVT threshold at ss and -40 C dominates,
  and doubling the width saves only 27 mV. out_r then sits at 0.22 V with the sink at the edge of saturation. This moves
  out_r only as an offset, and the inl bench gives 0.035% at slow_cold, so the follower stayed at W 40 by L 0.5
  until the first INL step was traced to its sink (see Follower range below).
- **The noise after CDS was 233 uV at tt, 125 C (noise bench), against a plan of 130 uV.** A per-device breakdown of the weighted
  .noise spectrum showed that the current noise of the follower sinks dominated: the sink's own mirror diode (97 uV)
  and the bias core (92 uV from Mn1), each copied ten times into the follower and seen through its 1/gm. The ota's
  second-stage sink did the same at 25 times. Each sink gate now has a res_high_po and MIM low-pass filter, 320 kHz in
  the followers and 160 kHz in the ota, and the noise bench gives 151 uV. The input pair (65 and 59 uV) now leads.
- **A sample step kicked the filtered follower sink.** The 0.88 V step at the signal sample coupled 2.3 mV onto the
  sink gate through its overlap capacitance, and with a 1 us filter the output still moved by 124 uV between 2 and
  20 us after eor (read bench, tt). The follower filter was halved to 100 kOhm, which leaves 21 uV.
- **The first read after wake-up was 0.45% off at slow_cold (wake bench).** The sink gate was pulled to ground by the clamp and had to
  charge its 5 pF filter from the 0.7 uA bias after the clamp released. out_r was still falling during the reset sample
  and pulled hold_r down through the follower's gate capacitance. The pull-down is gone, so the gate follows the bias
  from the pd release and has settled before the wake count ends. The sink draws nothing in power-down, because the
  bias is off and the clamp holds its drain at ground.
- **With the kit's p-well to deep n-well junction on out, the hold droop was 18,525 uV at tt (read bench).** The
  kit's pw2dn diode has a series resistance of 900e-12 divided by its area in um2, which is 9 pOhm for the 100 um2 well.
  One rounding step of the node voltage across it is worth about 10 uA, so every solution leaves a current error of
  that order on out. Gear integration is no cure. The ``follower-junction`` target runs the follower beside a copy with
  the kit's junction (a 10 by 10 um piece of the well) added on out, and in hold windows after a step the two outputs
  part by up to 62 mV with trapezoidal steps and 57 mV with Gear (see the table, W 140 follower). The whole 300 um2
  well in the kit's model parted them by up to 885 mV at tt and did not finish at fast_hot in 15 minutes. With the junction in the cell, the wake bench's first read
  was 0.85% of full scale off at tt, and the droop was 1,574 to 7,454 uV at the other four corners. A development copy
  of the kit's model without the series resistance matched the estimate within 0.5 uV in the same windows. The
  junction therefore stayed a capacitance estimate in the schematic. The drawn follower now carries the kit's junction
  capacitance computed from its drawn wells (see Drawn leaves). Its leakage (0.24 nA at fast_hot for the W 140
  follower's well) is left out, so the power-down current reads low by about that much for the two followers.

  .. list-table:: Largest difference between the outputs in the hold windows, mV
     :header-rows: 1

     * - Corner
       - Trapezoidal, reset level
       - Trapezoidal, 1.35 and 1.43 V
       - Gear, reset level
       - Gear, 1.35 and 1.43 V
     * - tt
       - 9.6
       - 34.3
       - 9.6
       - 24.6
     * - slow_cold
       - 8.1
       - 23.2
       - 2.5
       - 28.7
     * - fast_hot
       - 20.4
       - 61.8
       - 11.5
       - 57.4

Sequencer and benches
---------------------

- **rst and clamp read low at the operating point.** d_cosim holds every output at 0 until Icarus answers, while both
  must be high in power-down. The co-simulation wrapper sends them inverted and the bench include turns them back.
- **The .noise runs aborted.** The noise input source had no AC value. vref's source now carries ``ac 1``, and hold_r
  tracks vref in the noise bench so that no hold node floats at the operating point.
- **Supply and ammeter currents were up to 9% off in transients.** Trapezoidal steps left a slow error in the currents
  of voltage sources. The power, powerdown and startup benches use Gear integration.
- **With the release synchronised, track_ref stayed high for one cycle ahead of a pending CDS read (wake bench,
  tt).** The idle mode came from the last read's register, which the reset had cleared, so hold_r still tracked vref
  on the edge that served the kept start, and wake_error rose from 0.00108% to 0.00155% of full scale. The mode now
  follows the pending start's latched cds_en, and the wake and read figures at tt are the same as before the change.
- **A release at any phase passed the sequencer bench with the old release as well.** Icarus has no recovery window,
  so the bench can only show that each release phase gives one whole read or none. The recovery of the flops that see
  pd and rst_n is shown by the flow, which times both pins against clk.
- **At 1.60 V the ss cells were slower at -40 C than at 100 C (flow bench).** Setup slack was 393.68 ns against
  394.19 ns and clock-to-output 3.14 ns against 2.72 ns on the first layout, so a slow corner at 100 C alone was not
  the worst. The flow repairs and times each process corner at both temperature ends of its Liberty.

Five corners
------------

The figures in this section come from ``signoff sim signoff/ctia.toml BENCH --corner C`` on the schematic, with the
bench named in each entry, unless the entry names a development deck.

- **The signal hold drooped by 29,450 uV at fast_hot_low (read bench).** The samp_s pmos was LVT, and with its gate at
  vdda and hold_s 0.19 V below vdda it leaked hold_s into vo once vo was back at the reset level. An SVT pmos stopped the
  leak, but hold_settle then failed at slow_cold (33% of full scale, holdsettle bench). Between 0.9 and 1.2 V the LVT
  nmos is held off by body effect and an SVT pmos is not yet on: a development deck at slow_cold gave 24 MOhm and
  3.4 MOhm at 1.0 V. A longer LVT pmos did not close the gap, since W 2 by L 4 still leaked 21 pA at fast_hot_low
  against 13 pA for the 60 uV of the row. The sample gate is now a bootstrapped LVT nmos whose gate sits near vo plus
  vdda while it samples. hold_settle is 0.0003% and hold_injection 0.0013%. In an overload at fast_hot the boosted
  gate reaches 3.48 V with vo at 1.98 V (a development copy of the overload deck). Every gate-to-channel and
  drain-to-source voltage stays within vdda then (the cascode's drain-source is 1.61 V), while the n-wells on the boot
  capacitor's top, the cascode's drain junction and the sample gates see up to 3.48 V against the grounded substrate.
- **With the leak gone, the CDS output still drooped by 146 uV at fast_hot_low (read bench).** Junction and clamp
  leakage at 125 C drained hold_r by 59 pA and hold_s by 28 pA. Both hold nodes now carry the same devices (an nmos
  sample gate, a small track switch or its never-on copy, and an L 4 clamp), so the two leakages cancel in
  out_s - out_r. The droop is 8 uV there.
- **The reset pmos leaked fb into sum near the top of the swing, so INL was 11.3% at fast_hot_low.** The pmos is SVT
  now. Its conduction at 0.75 V never mattered, because the lvt nmos carries the reset there.
- **hold_settle read 0.0208% at tt after the bootstrap was added.** The tracked level sat 125 uV from the input
  although the hold RC is 107 ns. With the bootstrap replaced by an ideal gate source, or with a 0.2 ns time step, the
  error was gone. Trapezoidal steps of 10 to 50 ns leave a charge error on the capacitively driven gate, so every
  transient bench that samples through it now uses Gear integration.

Noise paths
-----------

- **The per-path estimate put CDS on at 153.8 uV and CDS off at 291 uV on 2 pF (noise bench, tt, 125 C).** The old
  figure of 151 uV had weighted the followers as if CDS cancelled them. A 25 kOhm res_high_po in series with each sample
  gate narrows the band at the sample to 1.6 MHz, which brought CDS on to 130.8 uV. CDS off was dominated by the 1/f
  noise of the W 8 by L 1 ota loads (156 uV each from 1 Hz). W 16 by L 4 loads brought CDS off to 199 uV.
- **A larger follower sink kicked the output after the first sample (read bench, slow_cold).** Sink and diode at four
  times the area cut the follower noise by 5 uV, but the first sample after wake-up, from a hold clamped at ground,
  threw the sink gate by 11 mV. out_s moved by 226 uV between 2 and 20 us after eor. The sink and its diode are back
  at W 14 by L 4 and W 1.4 by L 4.

Testbenches
-----------

- **The startup bench read a bias that never settled** once the level shifters had moved out of the ota. The bench
  still drove the old enable port. It now wires a level shifter in front of the ota, as ctia_channel does.
- **The dark bench read the same offset in both CDS modes.** The second read started 7.5 us after the first eor, so the
  first read was measured while hold_r tracked vref again. The second start now waits until 20 us after the first eor.
- **A second transient in one ngspice process left the sequencer dead** (a development psrr deck). After a reset and a
  second tran, ngspice warned of mismatched XSPICE and co-simulator input counts (17 against 0), and d_cosim drove no
  output. The psrr bench therefore runs its clean, peak and zero-crossing reads as three copies of the channel on one
  sequencer in one transient.
- **At the default reltol of 1e-3 the rejection at 1.005 MHz read up to 2 dB low** (psrr bench, 9.3 against 11.4 dB at
  slow_hot_low, where reltol 1e-5 and a 10 ns step both gave 11.4 dB), and the dark output moved by up to 20 uV from
  one time grid to another. The psrr decks run at reltol 1e-4. At the default the adc_sampler bench also ended the
  60 uV tail of a step from ground a third early (0.10 against 0.15 us at tt, ``make adc-sampler``, extracted
  leaves), so it runs at reltol 1e-5.
- **The adc_sampler bench's outputs followed the precharge source.** An ngspice switch is on while its control is
  above vt, so the precharge switch closed together with the sampling switch instead of opening before it. Its
  control is now minus acquire, which opens it first.

Drawn core
----------

These figures come from ``signoff run signoff/ctia_core.toml`` and ``signoff run signoff/ctia.toml`` on the layout
that layout/ctia_ota.py and layout/ctia_bank.py draw.

- **The extracted bank reads about 4% high.** Magic's sky130 extraction counts the met4 strap over the met3 bottom
  plate inside each MIM as wiring (84 aF/um2, about 21 fF for each 0.5 pF sub-unit), although the capm plate between
  them screens it. The full-scale read at tt fell from 0.592 V on the schematic to 0.567 V. The ratio between ranges
  is untouched, since every unit carries the same error.
- **The Miller fault was no longer caught once the amplifier was drawn.** Its patch changed the amplifier's schematic,
  while ctia.toml now simulates the amplifier from its layout, so pm_2p did not move. The patch now makes the same
  slip in the schematic and in the drawn amplifier (the Miller plate strapped to the vss spine), and pm_2p falls to
  18 degrees at tt.
- **A single sum wire beside the fb bus was not enough for the layout fault.** It added about 5 fF from sum to fb,
  which moves the 8:2 ratio by about 0.2%, inside the 0.3% of bank_ratio. The planted slip follows the whole fb route
  on met3 and met4, adds 14.4 fF and takes bank_ratio to 0.36% at tt.

Model
-----

The figures in this section come from ``signoff sim signoff/ctia.toml model --corner C`` on the extracted core.

- **The model ran on its typical defaults, 15.6% of full scale from the transistors at tt.** Icarus does not read
  ``%s`` into a string variable. The parameter names came in empty, every compare failed with a VVP error at run time,
  and the model kept its built-in values. The names are now read into a vector, and the model stops with ``$fatal``
  unless the file gives every one of its 25 parameters exactly once.
- **A photocurrent step in mid-integration would have been counted from the last update.** The charge was brought up
  to date at the new rate. The rate that held since the last update is now kept and used, and the new one is taken
  after it. The model bench changes the current only between reads, so its figures did not move.
- **Both holds fall by 0.5 V/s at tt and 0.48 V/s at slow_cold, and by 9.5 V/s at fast_hot (model_hold bench).** The
  fall is the same on both holds, so it cancels after eor, but hold_r falls alone from the reset sample to the signal
  sample. At fast_hot that is 0.95 mV over a 100 us read (0.16% of full scale), so the model carries both fall rates.
  The fall of hold_r did not change with vo ramping to 1.35 V beside it.
- **The summing node's leakage flows into it and is largest on the 2 pF range.** The bank gives -1.8 pA on 2 pF at tt
  and -48 pA at fast_hot, and +10 pA on 8 pF at fast_hot (model_bank bench, sum and fb held at 0.75 V). Which device
  carries it was not broken down. The model takes it by range, so its dark read at fast_hot falls with tint while the
  fall of hold_r lifts it.
- **The model records could run a model built from older sources.** The model bench compiled the model only when its
  folder held no build, and ``make model-records`` keeps its folder between runs, so a second run after a sequencer
  change reused the first build. The model is now compiled once in every process that runs it, and a test leaves a
  stale build in the folder to check that it is replaced. The records were made again after the fix.
- **make read failed on a clean clone.** The read bench simulates the drawn core from build/layout, which the target
  did not build. It now depends on the layout target, as make test does.
- **The model bench failed at every corner in a clone under /tmp/tmp.VCXEceFkLe, and hung at two.** ngspice lowers
  the case of a path in d_cosim's sim_args, so Icarus found no image. At three corners the read never ended and the
  bench stopped on ngspice's errors, and at slow_cold and slow_hot_low a d_cosim run waited forever on its first step.
  The model bench now links the image into each run folder under a lower-case name, as the sign-off does for its own
  decks, and fails if the image is missing.

Wake-up
-------

The figures in this section come from ``signoff sim signoff/ctia.toml BENCH --corner C`` on the extracted core
unless an entry says schematic.

- **The wake-up forward-biased the detector.** With the reset closed the summing node followed vo through the
  amplifier's start. At the pd release the driver's gate fell about 1 V and pulled vo through the 4 pF Miller
  capacitor, and the 2 uA bias then took 2 to 5 us to charge the sink's 5 pF gate, so the driver ran almost
  unopposed. The summing node fell 0.39 to 0.66 V below vref in the read, wake and pd_read benches at the five
  corners. The sequencer's new sum_park strobe now holds the amplifier output at vref through a W 4 LVT switch in
  power-down and for the first two wake cycles, and the closed reset holds the summing node with it. While sum_park
  is high the sink's gate is joined to the output, so the driver charges the sink's filter in about 0.2 us and the
  second stage starts as a diode-loaded stage. The summing node now stays within 31 to 66 mV of vref after a release.
- **The park alone was not enough.** Without the start switches on the sink's gate, the loop had not settled when
  the park opened at slow_cold, because the sink's gate was still low, and the summing node fell to -0.26 V (schematic,
  read and wake benches).
- **The start switches alone were not enough.** Without a strong park, the empty sink gate took its charge from vo,
  which only the 90 kOhm CDS park held, and vo and the summing node fell to 0.28 V at the release (schematic, read
  bench at slow_cold).
- **A park on the summing node leaked into it at 125 C.** The first version parked inn at inp. Its LVT leakage moved
  the dark read at fast_hot from -1.47 to +2.15 mV, and model_agreement rose from 0.025% to 0.60%, because the model
  takes its dark current from the bank alone. The park now sits on the amplifier output, where its leakage meets a
  low impedance, and model_agreement is back to 0.025%.
- **A pd assertion in the middle of a read still dips the summing node.** The park closes on vo at mid-swing within a
  nanosecond, before the reset has evened the feedback capacitor, so the summing node dips for about 2 ns while vref
  rises by about 19 mV with the park's current (-0.115 V at fast_hot, pd_read bench). A W 2 park gave -0.092 V there
  but -0.100 V on the wake at slow_hot_low, against -0.067 V with W 4 (schematic), so W 4 stays. A pull-down on the
  sink's gate did not change the dip.
- **The timing diagram's testbench stopped compiling.** doc/timing_tb.sv connects the sequencer with ``.*``, which
  found no signal for the new sum_park output. It now declares sum_park and shows it in the diagram.
- **hold_r drew a step from vref when the wake count ended.** Unless a CDS read is pending, track_ref rises as the
  clamp falls, and the bare track switch charged hold_r's 4 pF from ground to vref. A first read with CDS off drew
  180 uA from vref at tt and 222 uA at fast_hot (wake_cds_off bench). The 177 uA a channel of the dual_read bench at tt
  came from the same step, because its start follows the wake count, and not from the amplifier's start, which draws
  100 uA a channel (dual_wake bench). The track path now has a 150 kOhm res_high_po on the vref side of the switch, so
  hold_r keeps the same devices as hold_s. From the end of the wake count to the first signal sample, vref now gives at
  most 15.5 uA at tt and 19.2 uA at fast_hot with CDS off, against 10.9 and 14.3 uA with CDS on, which come from the
  park switch opening on the same clock edge. The 40 kOhm of the first estimate falls to about 36 kOhm at low R and
  125 C and would draw 21 uA on its own. At the shortest tint eor comes 9 us after track_ref rises, and out_r was then
  26 uV from its steady level at slow_cold (a development copy of the wake_cds_off bench at tint 4).
- **The track resistor lets the hold's kT/C through to out_r with CDS off.** It puts hold_r's band below the
  follower's, so the noise bench's track path rose from 25.3 to 35.6 uV at tt, 125 C, and noise_cds_off_8p from 123.4
  to 126.4 uV. The bench drives hold_r through the track path in both modes, so the follower's noise that now returns
  onto the hold also raised the CDS-on figure from 128.0 to 128.6 uV. The CDS-off outputs did not move
  (read_cds_off_8p 0.56872 V at tt and 0.50713 V at slow_cold, read bench).

Parked bank units
-----------------

- **Parked units returned the overloaded output's leakage into vref.** In a read at 24 nA for 100 us on 2 pF the
  fb-side LVT PMOS of each deselected unit leaked into its park at vref with vo at the rail, and the overload_vref
  bench gave 4.58 uA at fast_hot and 3.98 uA at fast_hot_low on the extracted bank. The fb switch is now a T-switch
  whose middle node is held at vss while the unit is deselected, and both plates stay parked at vref. The bench gives
  under 0.007 uA at every corner.
- **Parking the deselected bottom plates at vss took the summing node 0.15 V below vref at a range change** (read
  bench, second read on 8 pF, schematic, slow_cold). The bottom NMOS, with its source at vss, closes early in the sel
  edge, so the 1.5 pC of each parked unit reached fb before the top plate joined the summing node. The T-switch
  stores no charge, because both plates stay at vref.
- **A strong T-switch shunt pulled the unit down at selection.** A W 0.42 by L 1 shunt conducts with the switches
  during each sel edge and took the summing node 61 mV below vref at slow_cold (schematic). At L 4 the dip is 24 mV,
  and the middle node still stays under 0.12 V against the PMOS leakage with vo at the rail at fast_hot.

Follower range
--------------

The figures in this section come from ``signoff sim signoff/ctia.toml BENCH --corner C`` with the amplifier and the
bank extracted and the follower from its schematic.

- **The first INL step was 0.101% at slow_hot_low (inl bench).** At ss, 125 C and low R the bias gives each follower
  sink 20 uA, not the planned 10 uA, so the sink's Vdsat rises to 0.25 V while out sat at 0.30 V at the reset level.
  The sink's output conductance was 7.4 uS there against 0.57 uS at the top of the swing, and the follower's gain was
  0.968 at the reset level against 0.984 (follower bench). The follower is now W 140 by L 0.6. Its lower Vgs puts out
  at 0.36 V at the reset level there, and inl is 0.030% or less at every corner.
- **A wider sink also mended the INL step, but raised hold_droop at slow_cold from 38.9 to 49.3 uV** (read bench, a
  W 20 by L 4 sink beside a W 120 by L 0.7 follower). The first sample after wake-up takes out from ground, the sink
  leaves triode and kicks its gate by 4.1 mV, and the kick decays with about 1.2 us at slow_cold. The sink stays at
  W 14.
- **A W 200 by L 0.7 follower coupled 12.6% of any move of out back onto a held sample** through its gate-source
  capacitance, against 2.3% before (follower bench, sf_hold_coupling), and wake_error rose sixfold to 0.0077% at
  fast_hot. W 140 by L 0.6 keeps the coupling at 8.2%.
- **The noise bench did not see that coupling.** It took each follower path with both holds driven, so the share of
  the follower's noise that returns onto a floating hold was left out. The W 140 follower lowered the bench's follower
  path from 62.2 to 59.4 uV at tt, 125 C, while a development .noise of out_s - out_r with both holds floating gave
  76.2 against 74.9 uV. The bench now takes the follower paths from two conversion runs with the sample switches open,
  both holds floating with CDS on and hold_s floating with CDS off. Below about 300 kHz the follower path is then 8.5%
  higher at tt, but above the 1.6 MHz band of the sample the driven hold had been floating anyway. The path rose only
  to 61.1 uV and noise from 128.0 to 129.9 uV (noise bench, tt). The development figure also held the noise current of
  the clamps into each floating hold, 38.6 uV a hold at tt when counted from 1 Hz. Over the 120 us from the reset
  sample to the conversion that current moves the hold by 0.8 uV at tt and 1.4 uV at fast_hot_low, so the conversion
  runs leave the devices on the holds out.
- **A floating hold pinned through 1e15 Ohm sat at 0.128 V at fast_hot_low (a development copy of the noise bench).**
  The pin that the follower bench uses for its lone hold had to carry the 34 pA that each hold of the channel leaks at
  125 C, so the conversion run's operating point was far from the held level. Each hold is now pinned by a 1e15 H
  inductor, a short at the operating point and open from well below 1 Hz, in series with a resistor of 1 Ohm while the
  hold floats and 1e15 Ohm while it is driven. With the pins opened that way, the sampling runs give the same figures
  as before.
- **The datasheet's table of rows gave every row of ctia.toml as the extracted core.** The holdsettle, follower and
  startup benches run a few blocks alone, with the holds, the followers and the bias from their schematics.
  doc/datasheet_rows.py now names the source of those rows.

Dual macro
----------

The figures in this section come from ``signoff sim signoff/ctia.toml BENCH --corner C`` with the amplifier and the bank
extracted, unless an entry names the CI run.

- **The bias started later in the single channel too.** ctia_channel carries the same bias as the dual macro, and
  channel b's ten mirror units put about 1.4 pF more gate on vbp, which the start-up has to charge. The startup row went
  from 0.90 to 1.29 us at tt, and startup_mismatch from 1.83 to 1.98 us at worst (slow_cold), in the CI run. Both stay
  far inside 10 us and the 10-cycle wake count, so the mirrors stay full size, matched to channel a's.
- **The dark spread moved although no device on the signal path changed.** The CI run gave a CDS-on band of -2.9 to
  3.6 mV (3 sigma, 10 samples at tt) against -7.0 to 7.7 mV before. The mismatch draws follow the netlist, and adding
  channel b's mirrors alone to the older tree gave -5.2 to 4.7 mV at the same seeds (dark bench at tt, on a copy of the
  tree). Ten samples fix a sigma only to within about a quarter, so the datasheet keeps the widest spread.

Supply rejection
----------------

The figures in this section come from ``signoff sim signoff/ctia.toml BENCH --corner C`` with the amplifier and the bank
extracted and the other blocks from their schematics. The follower bench prints the move of a floating hold for a
ripple on vdda at 5 kHz (sf_supply_low_pct at the reset level, sf_supply_high_pct at 1.43 V).

- **The follower put 0.88 to 1.01% of any vdda ripple onto its floating hold** (follower bench, every corner), through
  the gate-drain capacitance of the W 140 device with its drain on vdda. A dark read then moved by about 0.4 mV for
  20 mV of ripple at 5 kHz, most of the in-phase part of the 31.8 dB that the psrr bench gave at tt. The follower now
  has a drain cascode whose gate is set to vdda while its hold is driven and then holds that level on 2 pF.
- **A drain cascode left the W 140 follower no headroom at vdda 1.62 V.** A W 20 by L 0.5 cascode sat 0.52 V under its
  gate at slow_hot_low, which left the follower 0.08 V of Vds at the top of the swing, and its gain there fell to 0.870
  (follower_gain_spread 12.6% against 0.5%). W 300 by L 0.15, with its body on its source, gave 0.40% at slow_hot_low
  and 0.89% at slow_cold, where the LVT threshold is highest. No gate can sit above vdda without a pump, so the
  follower is now narrower (W 60 by L 0.9), and its larger Vgs puts out lower and gives the follower the room. The
  cascode is W 600 by L 0.15, and the spread is at most 0.30% (slow_cold).
- **The narrower follower took the sink out of saturation at the reset level.** At slow_hot_low the spread was 1.55%
  with the W 14 sink, because out fell to 0.29 V. The sink is now W 28 by L 4 and its diode W 2.8 by L 4, a tenth of
  it as before.
- **The narrower follower and wider sink raised the noise from 128.0 to 134.2 uV** (noise row, tt, 125 C). Most of the
  follower path was the 1/f noise of the sink's mirror diode. Lengthening the diode to L 8 beside the L 4 sink lowered
  it, but the unequal lengths broke the mirror ratio, and the power read 156 uW against 167 uW with a diode of the
  sink's length (power bench, tt).
- **A W 56 by L 8 sink raised hold_droop to 361 uV at tt** against 60. The step of out_s at the signal sample kicked the
  sink's gate through the sink's gate-drain capacitance by about 9 mV, and the kick decayed through the filter while the
  ADC reads. The slice now joins the sink gates of its reset and signal followers, so the kick and the mirror's noise
  reach both outputs alike and cancel in out_s - out_r. hold_droop is 7.7 uV at tt and 6.3 uV at slow_cold, and the
  noise row 125.0 uV at tt.
- **The cascode's gate lost 66 mV at the first signal sample after a wake-up** (a probe of the read bench at tt). The
  signal follower is off until its hold leaves ground, and when it turns on its drain falls from 1.80 to 1.35 V, which
  pulls the held gate down through the cascode's gate-source capacitance. The gate is now set to vdda again while the
  hold is driven: by the clamp, by its own sample strobe, and for the reset follower by track_ref with CDS off.
- **What the follower bought.** The supply's move of a floating hold fell to 0.014 to 0.064% (follower bench, every
  corner). At tt the psrr bench gave 31.8, 25.3 and 9.2 dB at 5 kHz, 105 kHz and 1.005 MHz before the change and 41.5,
  26.0 and 9.0 dB after it, and at the worst corner for 5 kHz (slow_hot_low) 25.2 dB before and 28.7 dB after. The in-phase change at 5 kHz fell from 511 to 160 uV (make psrr-sweep, tt). The rest at
  5 kHz is the charge that vdda puts onto the summing node, and above 100 kHz the amplifier's own supply gain, which
  the follower cannot reach.

Drawn leaves
------------

The figures in this section come from ``signoff sim`` on single benches and corners, with every leaf extracted unless
an entry says otherwise, and from ``signoff run signoff/ctia_core.toml`` for the leaves alone.

- **The wall taps of the hold cell broke the contact rules.** The vertical substrate walls between the matched switch
  columns of ctia_cds had contacts over the ends of the tap rows that they meet (licon and mcon spacing). The walls'
  contacts now stop 0.7 um short of their ends, and the rows' met1 rails run on into the walls, which also closed a met1
  notch.
- **Two met3 lines ran 0.8 um from the hold capacitors' bottom plate**, against the 1.2 um that the kit asks between a
  MIM and other met3 (capm.2b). The hold array was raised to make room. Magic asks 1.34 um between capm and any met3
  that is not its own plate (capm.11), even for the bootstrap's track that joins that plate, so the bootstrap's
  capacitor was raised 1.6 um above it.
- **The holds couple by 4 aF.** Each hold is a column of its own two units, with a met4 shield on vss between the
  columns and each hold's strap rising in its own column. The hold bench reads 0.004 fF at every corner (hold_coupling,
  at most 0.3 fF). A hold_s wire laid beside hold_r's strap in a development copy of the cell read 0.71 fF, so the
  row sees a real coupling. With the extracted holds, wake_error at tt went from 0.0034 to 0.0033% of full scale.
- **The extracted follower put more of vdda onto its floating hold.** sf_supply_low_pct rose from 0.033 to 0.058% at tt
  (follower bench). Half comes from 0.5 fF between the follower's gate line and the n-well ring around the deep n-well,
  which the line must cross, and half from 3.5 fF of fringe between the follower's gate and its drain strips. psrr_5k
  at tt fell from 41.6 to 41.3 dB with it. Both stay in the layout.
- **Magic gives the follower's p-well junctions as about a quarter of the kit's.** It extracts no diode for a p-well in
  a deep n-well, only 0.12 fF/um2 from the p-well to the deep n-well over the area that it reads as p-well (taps and
  diffusions, grown). That is 10 fF on out and 35 fF on the cascode's drain, where the kit's pw2dn junction gives
  40 fF on out (106 um2 and 42 um of edge at 1.17 V reverse, tt) and 135 fF on the drain. The kit's diode cannot be
  simulated for the series resistance noted above, and Magic does not extract the deep n-well diode to the substrate
  either, so the schematic lost its Cpw estimates and that diode. layout/ctia_sf_wells.py computes each p-well's
  junction at tt from the drawn area and edge, and layout/netlists.py puts the difference from Magic's term into the
  follower's netlist as a capacitance to vdda (30 fF on out, 100 fF on the drain). Over the corners and the swing the
  kit's value moves by about 8 fF, against 5 pF on out. The junction's leakage stays out.
- **The follower's junctions were first counted twice.** With the follower's own netlist set in ctia_core.toml,
  ``signoff extract`` handed back that netlist instead of Magic's, so the junctions went in again on every build.
  make layout now asks for Magic's netlists with the setting emptied (``-D netlist=``).
- **An Mp2 unit of the bias floated in the first LVS.** The last drain strip of the upper mirror row lay outside the
  gate strap, which ran from the first gate to the last, so that unit's drain was open and LVS found one pfet more. The
  strap now spans every strip of the row.
- **The extracted bias started 0.5 us later at slow_cold** (1.99 against 1.50 us, core_bias). About 8.5 fF of wire on
  sx, the start-up's sense node, routed 48 um, was the largest part. The start-up NMOS now sit under the east end of the
  start-up chain, sx carries 3 fF, and the bias starts in 1.74 us. The channel's startup row at slow_cold reads 1.73 us.
- **The noise estimate lost the track path on the extracted holds.** measure/noise.py sorted the devices by their
  schematic names (xmtn, xrtr), and Magic numbers them, so at tt and 125 C track_off_2p read 0 and the track devices
  counted as upstream with CDS on (cds_uvrms 133 against 124 uV). The track path and each follower's bias mirror are
  now found by their nets in the run's netlist, and the noise row reads 124.7 uV at tt (noise bench).
- **Every read took twice as long on the extracted leaves.** Magic writes each finger and mirror unit as a device of
  its own: 60 for the follower's cascode alone, 75 transistors in the follower and 92 in the amplifier. One read at tt
  took 73 to 84 s of CPU against 43.5 s with the four new leaves from their schematics, which would have taken CI past
  30 minutes. layout/netlists.py merges the fingers that share nets, model, length and width into one device with m
  copies and keeps every capacitance, and the read takes 35 s with function_typ at 0.567413 V both ways.
- **Merging fingers into one wide device moved the bias currents by 4%.** The first merge wrote W 600 nf 60 for the
  cascode and W 4 nf 4 for the bias's Mn2, which ran 3.7% below Magic's netlist at fast_hot (bias_low 143.95 against
  149.53%, core_bias), since the kit's bins and width terms see the whole width. Four W 1 units drew 18.56 uA in a
  development deck, W 4 nf 4 drew 18.21 uA and four copies by m drew 18.56 uA. The kit's mismatch divides by
  sqrt(mult), and with m alone 60 draws gave a spread of 1.83% against 0.86% for four separate units, so the merged
  devices carry mult equal to m (0.98%). Each finger's drain and source junctions go to the side of the merged device
  that they face, since Magic draws some fingers the other way round and gives them unequal junctions. core_bias on
  the merged netlists now gives the same rows as on Magic's to the fourth digit.
- **The level shifter's two phases part by up to 2.8 ns** (core_ls, slow_hot_low), because out follows the strong
  pull-down of x while outb waits for the weak keeper to pull xb up. Every control passes the same shifter, and no row
  of the channel moved with the extracted shifter, so the skew is printed beside the delay row and not judged.
