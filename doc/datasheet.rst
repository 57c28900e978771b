CTIA readout channel: datasheet
===============================

The channel integrates a photodiode current on a switched MIM capacitor around a two-stage Miller amplifier, samples
the output at the start and at the end of the integration, and brings both samples out through source followers to the
ADC of the microcontroller. The ADC takes out_s - out_r in both CDS modes. The figures below are made by
``signoff run signoff/ctia.toml`` at its five corners unless a line names another run. In that run the amplifier and
the bank are simulated from their extracted layout and the other blocks from their schematics, with estimated wire
loads. The extracted bank reads about 4% high, because Magic counts the met4 strap over each MIM's bottom plate as
wiring, so the outputs are about 4% lower than on the schematic.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdda, vss
     - supply
     - analog supply, 1.62 to 1.98 V, and common ground
   * - vddd
     - supply
     - sequencer and level-shifter input supply, 1.62 to 1.98 V, independent of vdda
   * - vref
     - in
     - 0.75 V reference and reset level, from the system
   * - iin
     - in
     - summing node, detector cathode (anode at vref)
   * - out_r, out_s
     - out
     - reset and signal outputs for a 5 pF ADC input each, held at ground in power-down
   * - clk
     - in
     - 1 MHz
   * - rst_n
     - in
     - sequencer reset, asserted asynchronously, and the channel is powered down while it is low
   * - pd
     - in
     - power-down, asynchronous
   * - start
     - in
     - one-cycle pulse that starts a read
   * - cds_en
     - in
     - 1 takes a reset sample after reset release, 0 lets hold_r track vref
   * - range[1:0]
     - in
     - 2, 4, 6 or 8 pF
   * - tint[9:0]
     - in
     - integration time in clock cycles, 4 to 1023
   * - eor
     - out
     - end of read, outputs valid, low again at the next start, pd or rst_n

Operation
---------

A start pulse is accepted on a rising clock edge. range, cds_en and tint are latched on that edge, also for a start
that arrives during wake-up and is kept until the channel is ready. Later start pulses are ignored until the read is
served. The integration window from the reset sample (or the reset release, with CDS off) to the signal sample is tint
cycles, and eor rises one cycle after the signal sample.

The outputs must be converted within 20 us of eor. The held samples float on 4 pF, and the CDS output moved by at most
39 uV between 2 and 20 us after eor (15 uV at tt, 1.1 uV at fast_hot_low). Most of it is the tail of the step that the
first signal sample after wake-up couples onto the follower's filtered sink gate. Both hold nodes carry the same
devices, so their leakage at 125 C drains them alike and cancels in out_s - out_r. A conversion later than 20 us after
eor is not covered by these figures. In an overload at fast_hot, with vo at its rail for about 1 ms, the reset hold
drifted by 9.9 mV (overload bench), and the CDS output stayed at 1.203 V, above every full-scale read.

After pd or rst_n is released the bias starts at once, the release passes a two-flop synchroniser and a wake count of
10 cycles, and then a kept start is served. The reset sample of a start given at the release edge fell 15.5 us after
the release at every corner, and that read differed from the next one by at most 0.0014% of full scale. While the
clamp is high, in power-down and during the wake count, a weak switch parks vo at vref, so the photocurrent flows into
vref through the closed reset. From power-down to the reset sample, vo and the summing node stayed between 0.093 V and
vdda - 0.22 V at every corner with 12 nA, and with 120 nA through power-down. The wake count adds at most 0.033 uA to
the vref current, the ota's offset across the park switch.

.. image:: read_tt.png

Transfer
--------

Full scale is 0.6 V at the integrator output, 12 nA for 100 us on 2 pF. The followers have a gain of 0.986 at tt, so
the CDS output of that read is 0.567 V at tt, 0.505 V at slow_cold (high MIM corner) and 0.640 V at fast_hot (low MIM
corner). These figures are untrimmed. The INL over 0 to 12 nA in 2 nA steps is at most 0.101% of span (slow_hot_low),
where the followers' gain drops near the bottom of their range. The signal sample gate is a bootstrapped LVT nmos
followed by a 25 kOhm res_high_po. The hold settles to 0.0003% of span in its two track cycles, and its pedestal adds
a nonlinearity of at most 0.0013%.

With mismatch (10 samples at tt) the dark CDS output has a mean of -0.1 mV and a sigma of 2.2 mV with CDS on, and a
mean of 1.7 mV and a sigma of 2.1 mV with CDS off.

Noise and the CDS setting
-------------------------

The noise below is estimated from .noise runs at 125 C, path by path, from every device's share of out_s - out_r with
the reset open. Noise that enters before the holds takes the weighting of the mode. With CDS on it is the difference
of two samples one window apart. With CDS off it is the charge that reset release freezes on the summing node, the
detector current over the window, and the amplifier noise at the signal sample from 1 Hz, 1/f included. Each follower
path counts in full from 1 Hz in both modes, and the bias noise that both followers share cancels. Junction shot noise
is not modelled by the kit in ngspice and is not included.

.. list-table::
   :header-rows: 1

   * - Range
     - CDS on, tt (uV rms)
     - CDS off, tt (uV rms)
     - CDS on, worst corner
     - CDS off, worst corner
   * - 2 pF
     - 131
     - 198
     - 139
     - 215
   * - 4 pF
     - 121
     - 143
     - 126
     - 152
   * - 6 pF
     - 118
     - 130
     - 121
     - 137
   * - 8 pF
     - 116
     - 125
     - 119
     - 130

CDS on is the quieter setting on every range and corner, so we recommend cds_en = 1 on all four ranges. The margin
shrinks from 67 uV on 2 pF to 9 uV on 8 pF at tt, because the frozen reset charge falls with the range while the
amplifier's 1/f noise, which only CDS removes, does not.

.. image:: noise_tt_125c.png

Stability
---------

The loop is measured at the wire from the ota output to the bank, with both holds tracking vo, on the extracted core.
The phase margin is at least 80.4 degrees on every range at 0.75, 1.05 and 1.43 V, and 68.2 degrees with the reset
closed (slow_hot_low).

.. image:: loop_tt.png

Power
-----

The analog supply draws 170 uW at tt during back-to-back reads, and 0.041 uA in power-down at 1.98 V, ff, 125 C. In
power-down entered after a CDS-off read, the channel draws at most 0.0020 uA from vref. The read and powerdown
testbenches also pass with vdda and vddd at opposite ends of their range at slow_cold and fast_hot_low
(doc/crossings.rst, ``make crossings``).

Layout
------

The amplifier and the bank are drawn by layout/ctia_core.py and signed off in ``signoff run signoff/ctia_core.toml``.

.. image:: layout_core.png
