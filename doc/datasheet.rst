CTIA readout channel: datasheet
===============================

The channel is a photodiode readout macro for a low-power microcontroller, in SKY130 with 1.8 V devices. A two-stage
Miller amplifier integrates the photocurrent on a switched MIM bank of 2, 4, 6 or 8 pF. A CDS pair samples the
amplifier output after reset release and at the end of the integration, and two source followers bring both samples
out to the ADC of the microcontroller, which converts out_s - out_r. A sequencer on the digital supply turns a start
pulse into the reset, both sample strobes and an end-of-read flag, powers the channel down and times its wake-up.
CDS is chosen per read by a pin.

Every figure below names the run that made it and its source:

- **extracted leaves**: ``signoff run signoff/ctia.toml``, with every analog leaf simulated from its extracted layout
  (Magic, capacitance only) and estimated loads on the wires between the leaves;
- **extracted block**: ``signoff run signoff/ctia_core.toml``, one drawn leaf alone;
- **model**: the real-number model, with parameters that the model bench takes from block runs at each corner;
- **logic**: the sequencer in Icarus, or its routed netlist from the OpenROAD flow.

Noise is an estimate from .noise runs, because ngspice has no periodic noise analysis and its devices are silent in a
transient. The extracted bank reads about 4% high, because Magic counts the met4 strap over each MIM's bottom plate as
wiring, so the outputs are about 4% lower than on the schematic (read bench at tt: 0.567 V on the extracted leaves against
0.592 V with every block from its schematic). All figures are untrimmed.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
   * - vdda, vddd
     - 1.62 to 1.98 V each, independent of each other
   * - temperature
     - -40 to 125 C
   * - vref
     - 0.75 V from the system, reference and reset level
   * - clk
     - 1 MHz, 2 ns edges
   * - detector
     - up to 1 GOhm in parallel with 1 pF, anode at vref, cathode at iin
   * - photocurrent
     - 0 to 6 nA per pF of range for a 100 us integration (full scale 0.6 V at the amplifier output)
   * - ADC input
     - 5 pF on each of out_r and out_s, which may be a sampling capacitor. A follower pulls its output down with its
       sink current alone, so a sampler that starts above the output needs a longer acquisition. After a full-scale
       read, a sampler that closes through 1 kOhm, with 100 fF of route left on the output, settled within 0.01% of full
       scale across its plates in 0.14 to 0.16 us from ground at every corner and at ff, 1.98 V, -40 C with R and C
       high, where the bias gives 65% of its nominal current against 68% at slow_cold. From vdda it took 0.80 us at tt,
       0.98 us at slow_cold, 0.64 us at fast_hot, 0.56 us at fast_hot_low, 0.48 us at slow_hot_low and 1.25 us at that
       crossing (``make adc-sampler``, extracted leaves).

The corners of every run are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdda, vddd
     - Temperature
     - R and C
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 125 C
     - low
   * - fast_hot_low
     - ff
     - 1.62 V
     - 125 C
     - low
   * - slow_hot_low
     - ss
     - 1.62 V
     - 125 C
     - low

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - vdda, vss
     - supply
     -
     - analog supply and common ground
   * - vddd
     - supply
     -
     - sequencer and level-shifter input supply
   * - vref
     - in
     - analog, vdda
     - 0.75 V reference and reset level
   * - iin
     - in
     - analog, vdda
     - summing node, detector cathode
   * - out_r, out_s
     - out
     - analog, vdda
     - reset and signal outputs, one 5 pF ADC input each, held at ground in power-down
   * - clk
     - in
     - vddd
     - 1 MHz
   * - rst_n
     - in
     - vddd, asynchronous
     - sequencer reset. The channel is powered down while it is low.
   * - pd
     - in
     - vddd, asynchronous
     - power-down
   * - start
     - in
     - vddd, synchronous to clk
     - one-cycle pulse that starts a read
   * - cds_en
     - in
     - vddd, synchronous to clk
     - 1 takes a reset sample after reset release, 0 lets hold_r track vref
   * - range[1:0]
     - in
     - vddd, synchronous to clk
     - 0 to 3 select 2, 4, 6 or 8 pF
   * - tint[9:0]
     - in
     - vddd, synchronous to clk
     - integration time in clock cycles, 4 to 1023 (values under 4 read as 4)
   * - eor
     - out
     - vddd, synchronous to clk
     - end of read, both outputs valid. It falls again at the next accepted start, pd or rst_n.

Every control that the sequencer drives enters its analog block through a level shifter, so vdda and vddd may sit
anywhere in their range independently.

Operation
---------

A read
~~~~~~

A start is accepted on a rising clock edge, and range, cds_en and tint are latched on that edge. Later starts are
ignored until the read is over. The reset stays closed for two cycles (three with CDS off), hold_r tracks vo for one
more cycle after release, and its falling edge is the reset sample. The signal hold tracks for the last two cycles.
The window from the reset sample to the signal sample is tint cycles with CDS on, and with CDS off the window from
reset release to the signal sample is tint cycles. One idle cycle follows every sample edge before the reset closes
again, and eor rises with the reset. A read therefore takes tint + 4 cycles from the accepting edge to eor with CDS on.

.. image:: timing.png

The outputs must be converted after eor, within 20 us of it, and before the next start is accepted, since the next read
moves hold_r from its accepting edge on. The CDS output moved by at most 13 uV between 2 and 20 us after eor
(hold_droop, extracted leaves, fast_hot). Both hold nodes carry the same devices, so their leakage at 125 C drains them
alike and cancels in out_s - out_r after eor.

.. image:: read_tt.png

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

pd and rst_n act at once on assertion, with no clock: the bias stops, the reset closes, both strobes and eor fall and
the clamp holds out_r and out_s at ground. sum_park rises with them and holds the amplifier output at vref through a
strong switch, so the photocurrent flows into vref through the closed reset and no node leaves the supply range. On
release the bias starts at once, the release passes a two-flop synchroniser, and a wake count of 10 cycles lets the
amplifier settle with the reset closed. sum_park stays high for the first two cycles of the count, while both stages of
the amplifier start, and a weak switch keeps vo at vref for the rest of it. A start given during the synchroniser or
the wake count is kept with its settings and served when the count ends, and only pd or rst_n drops it.

The summing node, which is the detector's cathode, stays close to vref through every start and stop of the amplifier.
From the release to the reset sample it fell at most 67 mV below vref with 120 nA through power-down (sum_low_wake,
slow_hot_low) and 66 mV with 12 nA (sum_low_read, slow_hot_low), and from a pd half way through a 12 nA read to the next
reset sample at most 113 mV (sum_low_pd, fast_hot), all on the extracted leaves. The dip at a pd grows with the output
level at that instant. At 0.2 V of forward bias a 1 pF detector carries well under a nanoampere.

The reset sample of a start given at the release edge fell 15.5 us after the release at every corner (wake_sample,
extracted leaves), and that read differed from the next steady read by at most 0.0045% of full scale (wake_error,
fast_hot_low). A read started at the release after a pd that cut a read in its middle differed from a steady read by
at most 0.0046% (pd_read_error, fast_hot_low). In the sequencer bench (logic, ``make sequencer``) the latest reset sample
over every release phase and start position was 16.0 us after the release.

.. image:: wake_tt.png

Input timing
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Requirement
   * - start, cds_en, range, tint
     - synchronous to the rising edge of clk. They may change from 0 to 300 ns after an edge and must then be stable
       until the next edge. cds_en, range and tint matter only on the edge that accepts a start.
   * - pd, rst_n
     - asynchronous. Assertion acts at once. A release may come at any phase of clk: only the synchroniser and the
       flop that keeps a pending start see it, and every other flop leaves reset two edges later. A start on the
       first edge after the release is kept when the release meets that flop's recovery, and otherwise gives either
       one whole read with its settings or none.
   * - eor and the strobes
     - registered, 0.65 to 3.18 ns after the rising edge of clk (flow bench, fast and slow corners)

The flow times pd and rst_n like the synchronous inputs (0 to 300 ns after the edge), so the recovery and removal of the
synchroniser and of the pending flop are checked. Their worst slacks were 695.9 ns (recovery, slow corner) and
0.085 ns (removal, fast corner), from the flow bench on the routed netlist in the CI run.

Transfer
--------

The CDS output of a read is

    out_s - out_r = sf_gain * ((Iph + Idark) * T / Cint + droop_r * t_r - droop_s * t_s) + offset

where T is the window of tint cycles, Cint the selected range, sf_gain the follower gain, Idark the leakage out of the
summing node, droop_r and droop_s the fall rates of the holds, t_r and t_s the times from each sample to the
conversion, and offset the pedestal of the two samples. With CDS off, hold_r holds vref and the charge that reset
release leaves on the bank adds q_off / Cint inside the bracket. The model carries exactly these terms, and
doc/model_records.rst lists their values at every corner.

Full scale is 12 nA for 100 us on 2 pF. Its CDS output was 0.567 V at tt, 0.505 V at slow_cold (high MIM) and 0.641 V
at fast_hot (low MIM) (function and function_typ, extracted leaves). The INL over 0 to 12 nA in 2 nA steps was at most
0.023% of span (inl, extracted leaves, slow_hot_low) and 0.009% at tt. The follower's small-signal gain at the reset
level is within 0.32% of its gain at the top of the swing at every corner (follower_gain_spread, extracted leaves,
slow_cold). The model agreed with the transistor sweep within 0.052% of full scale at every corner
(model_agreement, model against extracted leaves, slow_cold).

.. image:: transfer_tt.png

Offset and dark signal
~~~~~~~~~~~~~~~~~~~~~~

With mismatch (10 samples at tt, tint 20) the dark CDS output had a mean of -0.2 mV and a sigma of 0.9 mV with CDS
on, and a mean of 2.2 mV and a sigma of 1.4 mV with CDS off (dark_spread_cds_on and dark_spread_cds_off, extracted
leaves, CI run). The run before the dual macro drew other samples from the same seeds, because the netlist then held
fewer devices, and gave sigmas of 2.4 and 2.8 mV. Ten samples fix a sigma only to within about a quarter, so a
sigma of 2.4 mV with CDS on and 2.8 mV with CDS off is the spread to expect. Most of the spread is the difference of
the two followers' Vgs.

The dark signal grows with tint at 125 C. At fast_hot the summing node takes in 48 pA on the 2 pF range (model_bank,
extracted bank), which lowers vo, while hold_r falls at 9.06 V/s from the reset sample on (model_hold, extracted holds), which
raises the CDS output. The first wins. The table gives the model's dark CDS output on 2 pF with CDS on, with the
parameters of each corner (model, ``make model-records``).

.. list-table::
   :header-rows: 1

   * - Corner
     - tint 4
     - tint 64
     - tint 256
     - tint 1023
   * - tt, 27 C
     - 0.03 mV
     - 0.01 mV
     - -0.06 mV
     - -0.34 mV
   * - slow_cold, -40 C
     - 0.03 mV
     - 0.03 mV
     - 0.05 mV
     - 0.13 mV
   * - fast_hot, 125 C
     - -0.03 mV
     - -1.04 mV
     - -4.27 mV
     - -17.2 mV
   * - fast_hot_low, 125 C
     - -0.03 mV
     - -0.97 mV
     - -3.98 mV
     - -16.0 mV
   * - slow_hot_low, 125 C
     - -0.04 mV
     - -1.04 mV
     - -4.22 mV
     - -16.9 mV

One transistor dark read at tint 1023 at fast_hot (dark_long bench in ``make model-records``, extracted leaves) gave
-15.7 mV, 0.25% of full scale from the model. A full-scale read with tint = 1023 at 125 C therefore needs the dark level
subtracted, which a dark read with the same tint and range gives.

.. image:: dark_signal.png

Noise and the CDS setting
-------------------------

The noise is estimated from .noise runs at 125 C, path by path, with the holds as they are when each path adds its noise
(noise bench of the CI run, extracted leaves). One
sampling run per range takes every device's share of out_s - out_r with the reset open, the signal hold tracking vo and
hold_r tracking vref. Noise that enters before the holds takes the weighting of the mode from it. With CDS on it is the
difference of two samples one window apart. With CDS off it is the charge that reset release freezes on the summing
node, the detector current over the window, and the amplifier noise at the signal sample from 1 Hz, 1/f included. The
kT/C of each sample comes from the sample switch and its band resistor in this run.

Two conversion runs take the same difference with both sample switches open. With CDS on both holds float at their
sampled levels, and with CDS off hold_s floats while hold_r tracks vref. Each follower path counts in full from 1 Hz
from these runs, so the share of its noise that the follower's gate capacitance returns onto a floating hold is
included, and so are the track switch with CDS off and the part of the common bias noise that no longer cancels between
a floating and a tracking hold. The noise current of the devices on a floating hold (clamps, open switches) moves it by
at most 1.5 uV over a read and is left out. Junction shot noise is not modelled by the kit in ngspice and is not
included.

.. list-table::
   :header-rows: 1

   * - Range
     - CDS on, tt
     - CDS off, tt
     - CDS on, worst corner
     - CDS off, worst corner
     - Recommended
   * - 2 pF
     - 125 uV
     - 196 uV
     - 133 uV
     - 214 uV
     - cds_en = 1
   * - 4 pF
     - 115 uV
     - 141 uV
     - 120 uV
     - 151 uV
     - cds_en = 1
   * - 6 pF
     - 111 uV
     - 128 uV
     - 115 uV
     - 137 uV
     - cds_en = 1
   * - 8 pF
     - 110 uV
     - 123 uV
     - 113 uV
     - 131 uV
     - cds_en = 1

CDS on is the quieter setting on every range and corner, so we recommend cds_en = 1 on all four ranges. The margin
shrinks from 71 uV on 2 pF to 13 uV on 8 pF at tt, because the frozen reset charge falls with the range while the
amplifier's 1/f noise, which only CDS removes, does not. The dynamic range on 2 pF with CDS on, full scale over the
model's noise at the corner's own temperature, is 74.5 dB at tt and at least 73.7 dB (dynamic_range, model bench of
the CI run, fast_hot_low).

.. image:: noise_modes_tt_125c.png

Stability
---------

The loop is measured at the wire from the amplifier output to the bank, with both holds tracking vo. The phase margin
was at least 78.9 degrees on every range at 0.75, 1.05 and 1.43 V, and 68.2 degrees with the reset closed
(pm_2p to pm_8p and pm_reset, extracted leaves, slow_hot_low).

.. image:: loop_tt.png

Power
-----

The analog supply draws 166 uW at tt during back-to-back reads (power, extracted leaves), and 0.033 uA in power-down at
1.98 V, ff, 125 C (pd_current, extracted leaves). The p-well junction leakage of each follower and its cascode is not in
the power-down figure, because the drawn follower's junctions are simulated as capacitances. The kit's junction model
gave about 0.24 nA for a follower's well of 300 um2 at fast_hot, and the drawn wells are 106 and 338 um2. The bias
starts within 1.81 us of the release (startup, slow_cold), and within 2.04 us in 30 mismatch samples at every corner
(startup_mismatch), both on the extracted leaves. The bias carries channel b's mirrors in the single channel too, and
their gates on vbp slow the start by about 0.4 us.

Load on vref
------------

The reference is the system's. The table gives the channel's own current at its vref pin, with the detector's return
left out, from the CI run (extracted leaves). A negative mean is current that the channel returns into vref. The wake-up
figures run from the pd release to the first signal sample.

.. list-table::
   :header-rows: 1

   * - Condition
     - tt
     - fast_hot
     - Bench
   * - wake-up peak, CDS on / off
     - 109.5 / 109.5 uA
     - 124.9 / 124.9 uA
     - wake, wake_cds_off
   * - wake-up charge, CDS on / off
     - 76.2 / 79.5 pC
     - 55.3 / 58.3 pC
     - wake, wake_cds_off
   * - peak from the end of the wake count, CDS on / off
     - 8.2 / 13.6 uA
     - 11.2 / 16.5 uA
     - wake, wake_cds_off
   * - dual macro, wake-up peak of each channel, CDS on or off
     - 104.8 uA
     - 116.9 uA
     - dual_wake, both CDS settings
   * - steady 12 nA read, mean / peak
     - -0.24 nA / 6.1 uA
     - 1.34 nA / 6.9 uA
     - wake, second read
   * - late in the wake count
     - 0.026 uA
     - 0.032 uA
     - powerdown (wake_vref_current)
   * - power-down
     - 0.0003 uA
     - 0.0050 uA
     - powerdown (pd_vref_current)

The wake-up peak lasts a few microseconds. It is the amplifier's second-stage sink, whose gate the park joins to vo,
drawing through the park before the driver is up, and at slow_hot_low it is 58 uA. The peak of a steady read is a spike
of a few nanoseconds at the signal sample's edge. A reference for this macro must hold its level through these loads
within its own settling before the reset sample, 15.5 us after the release.

Supply rejection
----------------

A ripple on vdda that reaches the amplifier output or a hold at the two sample instants enters out_s - out_r in full.
The rejection below is 20 log10(20 mV / dCDS) for a 10 mV sine on vdda in a dark read on 2 pF with CDS on and tint 100,
where dCDS is the root sum of squares of the changes in two reads, one with the samples on the sine's opposite peaks
and one a quarter period later (psrr bench, CI run, extracted leaves).

.. list-table::
   :header-rows: 1

   * - Ripple on vdda
     - tt
     - slow_cold
     - fast_hot
     - fast_hot_low
     - slow_hot_low
   * - 5 kHz
     - 41.3 dB
     - 30.0 dB
     - 39.8 dB
     - 28.9 dB
     - 28.6 dB
   * - 105 kHz
     - 26.0 dB
     - 22.4 dB
     - 27.9 dB
     - 25.3 dB
     - 25.7 dB
   * - 1.005 MHz
     - 9.1 dB
     - 8.3 dB
     - 10.4 dB
     - 10.1 dB
     - 11.3 dB

The curve comes from ``make psrr-sweep`` at tt (single reads, extracted leaves). A 10 mV ripple on vddd moved the output
by under 1 uV at every frequency, so its rejection is at least 86 dB. Above about 100 kHz the amplifier's output
follows vdda, divided by the loop gain, and a supply ripple at 0.1 to 3 MHz must be filtered before vdda.

.. image:: psrr_sweep.png

Sequencer
---------

The sequencer is synthesisable SystemVerilog (rtl/ctia_seq.sv). Its self-checking bench runs it with the model in Icarus
through every start position around the release, releases at every 50 ns of the clock period, power-down and reset
during a read and during the wake count, every range, both CDS modes and tint from 0 to 1023. It found no failure and no
unknown output after reset (sequencer_bench and sequencer_reset, logic, CI run). Through the stock OpenROAD flow on
sky130hd it routes with no violation in 263 cells, 44 of them flops, on a die of 90.4 by 90.4 um (flow bench). Its worst
setup and hold slacks are positive at the slow and the fast corner with a 5% derate on cell and net delays (flow rows
below). Each corner is timed at both temperature ends of its Liberty (ss at 1.60 V, ff at 1.95 V), on the flow's one
extraction of typical RC.

Dual macro
----------

ctia_dual reads two detectors together, for a measurement beside a reference or two colours. It holds one bias and two
slices, each a whole channel without its bias, and the bias gives each channel its own four mirror branches on the
shared vbp. One two-channel sequencer drives both slices with the same strobes, so both channels sample on the same
edges. Each channel has its own range, latched at the start, while cds_en and tint are shared. Every pin of the single
channel keeps its meaning, and the pins below replace iin, out_r, out_s and range.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - iin_a, iin_b
     - in
     - analog, vdda
     - the two summing nodes, each a detector cathode with its anode at vref
   * - out_r_a, out_s_a, out_r_b, out_s_b
     - out
     - analog, vdda
     - reset and signal outputs of each channel, one 5 pF ADC input each, held at ground in power-down
   * - range_a[1:0], range_b[1:0]
     - in
     - vddd, synchronous to clk
     - each channel's range, 0 to 3 select 2, 4, 6 or 8 pF, latched at the accepted start

vref reaches each slice on its own wire from the pin. The figures below come from the CI run that the README names,
with every leaf extracted (logic and flow rows from the sequencer in Icarus and its routed netlist).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Worst corner
   * - dual_function_a: channel a, 12 nA for 100 us on 2 pF
     - 0.47 to 0.72 V
     - 0.567 V
     - 0.505 V slow_cold, 0.641 V fast_hot
   * - dual_function_b: channel b, 48 nA for 100 us on 8 pF, same read
     - 0.47 to 0.72 V
     - 0.567 V
     - 0.504 V slow_cold, 0.643 V fast_hot
   * - dual_sum_low: lowest summing node against vref, pd release to reset sample
     - at least -0.2 V
     - -0.033 V
     - -0.065 V slow_hot_low
   * - dual_crosstalk_ab and dual_crosstalk_ba: the dark channel while the other takes 24 nA on 2 pF
     - at most 60 uV
     - 1.2 uV
     - 1.2 uV
   * - dual_gain_match: channel a against channel b on 2 pF, 10 mismatch samples
     - at most 0.5%
     - 0.036% worst sample
     - (tt only)
   * - dual_power: analog supply during reads of both channels
     - at most 350 uW
     - 324 uW
     - (tt only)
   * - dual_pd_current: analog supply in power-down
     - at most 5 uA
     - (fast_hot only)
     - 0.065 uA
   * - dual_sequencer_bench, dual_sequencer_reset
     - 0
     - 0, 0
     - (logic)
   * - dual_flow_violations, setup and hold slack at slow and fast (5% derate)
     - 0, at least 0 ns
     - 0; 394.7 and 0.272 ns slow, 397.5 and 0.111 ns fast
     - (flow)

The two-channel sequencer routes in 287 cells on a die of 93.8 by 93.8 um. Both channels wake together, and each
draws its wake-up peak from vref at the same time, 104.8 uA a channel at tt and 116.9 uA at fast_hot with CDS on or
off (dual_wake), so the system's reference must serve about twice the single channel's wake-up
load. During a read each channel's mean vref
current stays within a few nanoamperes, also while the other channel sits at its rail.

Table of rows
-------------

Each row of the specification and of the project, with its least, typical and greatest figure over the corners and
mismatch samples. The typical figure is the one at tt, or the mean over the samples where a row runs on mismatch
alone.

.. include:: datasheet_rows.rst

Layout
------

Every analog leaf is drawn by its own script in layout/ and signed off alone in ``signoff run signoff/ctia_core.toml``
(extracted block rows in the table above). The table gives each leaf's drawn area and the wiring capacitance that
Magic extracts in it, from the CI run named in the README. The slice, channel and dual levels are not drawn yet, so the
macro's area is not given.

.. include:: datasheet_leaves.rst

.. image:: layout_leaves.png
