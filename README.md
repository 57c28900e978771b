# addax-ctia

addax-ctia is a photodiode readout macro for low-power microcontrollers, in SKY130 with 1.8 V devices. One
capacitive transimpedance amplifier (CTIA) integrates the photocurrent on a switched MIM bank of 2, 4, 6 or 8 pF, a
correlated double sampling (CDS) pair takes a reset and a signal sample, and two source followers drive the MCU's ADC.
CDS is chosen per range by a pin, because CDS cancels the reset noise of the integration capacitor but counts the
sampling noise twice. A SystemVerilog sequencer turns a start pulse into the reset, both sample strobes and an
end-of-read flag, powers the channel down and times its wake-up. The channel runs from 1.62 to 1.98 V over -40 to
125 C, and full scale is 0.6 V (12 nA for 100 us on 2 pF).

```
 vref ─────────────┬────────────────────────(+)
                   │ detector            ┌──────┐
 iin ──────────────┴───── sum ──────(−)──┤ ota  ├── vo ─┬─ samp_s (boot) ─ 25k ─ hold_s ── sf ── out_s ─┤ 5 pF ADC
                      │                  └──────┘       └─ samp_r ──────── 25k ─ hold_r ── sf ── out_r ─┤ 5 pF ADC
                      └── bank U1..U4, reset ── fb ─────┘    park to vref     track_ref ┘
 bias: beta multiplier with start-up and enable ─> ota, follower sinks
 sequencer (vddd): bias_en rst samp_r samp_s track_ref sel1..3 clamp sum_park eor ─> level shifters at every block
```

The six analog cells (ctia_ls, ctia_bias, ctia_ota, ctia_bank, ctia_cds and ctia_sf) are drawn leaves that take
their controls on vdda. ctia_slice, ctia_channel and ctia_dual are hand-written SPICE levels that only wire them, with a
level shifter from vddd for every control and estimated loads for the wires between the leaves (tests/test_cells.py
holds this).

The wake-up keeps the detector out of forward bias. In power-down and for the first two cycles of the wake count the
sequencer's sum_park strobe holds the amplifier output at vref through a strong switch, and the closed reset holds the
summing node with it, while the second stage's sink runs as a diode from the output so that both stages start
together. A deselected bank unit has both plates parked at vref and its fb switch split in two, with the middle held
at vss, so that no leakage that follows vo reaches vref.

## Results

The figures below come from `.ci/run` on a clean clone of 2ebf3c3 ("the CI run"), in which `signoff run signoff/ctia.toml` and
`signoff run signoff/ctia_core.toml` both ended in SIGNOFF PASS. In ctia.toml every leaf is simulated from its
extracted layout (Magic, capacitance only, see Drawn leaves), so "extracted leaves" below means exactly that, with the
wires between the leaves estimated. "Model" means the real-number model with the parameters
that the model bench took from block runs at that corner, "logic" the sequencer in Icarus and "flow" its routed
netlist. The corners are:

| corner | process | vdda, vddd | temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow_cold | ss | 1.62 V | -40 C | high |
| fast_hot | ff | 1.98 V | 125 C | low |
| fast_hot_low | ff | 1.62 V | 125 C | low |
| slow_hot_low | ss | 1.62 V | 125 C | low |

| row | limit | tt | worst corner | source |
|---|---|---|---|---|
| function_typ: CDS output, 12 nA, 100 us, 2 pF | 0.55 to 0.61 V | 0.567 V | (tt only) | extracted leaves |
| function: the same read at every corner | 0.47 to 0.72 V | 0.567 V | 0.505 V slow_cold, 0.641 V fast_hot | extracted leaves |
| inl: 0 to 12 nA in 2 nA steps | at most 0.2% | 0.009% | 0.023% slow_hot_low | extracted leaves |
| noise: after CDS, 2 pF, dark, 125 C | at most 300 uV | 125 uV | 133 uV fast_hot_low | extracted leaves, estimated from .noise (noise bench, see below) |
| pm_2p | at least 50 deg | 85.0 | 84.5 fast_hot_low | extracted leaves |
| pm_4p | at least 50 deg | 82.8 | 80.3 slow_hot_low | extracted leaves |
| pm_6p | at least 50 deg | 82.2 | 79.0 slow_hot_low | extracted leaves |
| pm_8p | at least 50 deg | 82.1 | 78.9 slow_hot_low | extracted leaves |
| pm_reset: reset closed, 2 pF | at least 50 deg | 78.7 | 68.2 slow_hot_low | extracted leaves |
| wake_sample: reset sample after pd release | at most 20 us | 15.5 us | 15.5 us | extracted leaves |
| wake_error: first read against a steady read | at most 0.1% FS | 0.0036% | 0.0045% fast_hot_low | extracted leaves |
| power: analog supply during reads | at most 250 uW | 166 uW | (tt only) | extracted leaves |
| pd_current: analog supply in power-down | at most 5 uA | (fast_hot only) | 0.033 uA fast_hot | extracted leaves |
| model_agreement: model against transistors, 0 to 12 nA | at most 0.5% FS | 0.018% | 0.052% slow_cold | model against extracted leaves |
| startup: bias within 1%, enable or supply ramp | at most 10 us | 1.33 us | 1.81 us slow_cold | extracted leaves |
| dynamic_range (stretch): full scale over the model's noise, 2 pF, CDS on | at least 72 dB | 74.5 dB | 73.7 dB fast_hot_low | model (model bench, see below) |
| gain_ratio (stretch): 8 pF against 2 pF, 10 mismatch samples | at most 0.3% | 0.074% worst sample | (tt only) | extracted leaves |
| sequencer_bench: failed checks | 0 | 0 | (one run) | logic |
| sequencer_reset: outputs unknown after reset | 0 | 0 | (one run) | logic |
| flow_violations: routing, antenna, electrical and constraint | 0 | 0 | (one run) | flow |
| setup_slack_slow, hold_slack_slow (5% derate) | at least 0 ns | 394.7 ns, 0.441 ns | (one run) | flow |
| setup_slack_fast, hold_slack_fast (5% derate) | at least 0 ns | 397.5 ns, 0.085 ns | (one run) | flow |

The noise bench takes each follower path from its hold as it is while the outputs are converted, both holds floating
with CDS on and hold_s floating with CDS off.

The extracted bank reads about 4% high, which lowers every output by the same amount against the schematic (read bench
at tt: 0.567 V on the extracted leaves in the CI run against 0.592 V with every block from its schematic in
`signoff sim signoff/ctia.toml read --schematic`). Magic counts the met4 top-plate strap over the met3 bottom plate
inside each MIM as wiring (84 aF/um2), where the capm plate in between screens it. The ratio between ranges is
untouched.

The project adds rows of its own for cases found in review. Their figures from the same run:

| row | limit | tt | worst corner | source |
|---|---|---|---|---|
| pd_vref_current: vref current in power-down after a CDS-off read | at most 0.1 uA | 0.0003 uA | 0.0050 uA fast_hot_low | extracted leaves |
| wake_vref_current: vref current late in the wake count after it | at most 0.1 uA | 0.026 uA | 0.032 uA fast_hot | extracted leaves |
| overload_vref_current: vref current in the last 10 us of a read at 24 nA, 100 us, 2 pF | at most 0.1 uA | 0.0065 uA | 0.0066 uA fast_hot | extracted leaves |
| sum_low_read: lowest summing node against vref from the pd release to the reset sample, 12 nA | at least -0.2 V | -0.033 V | -0.066 V slow_hot_low | extracted leaves |
| sum_low_wake: the same with 120 nA through power-down | at least -0.2 V | -0.034 V | -0.067 V slow_hot_low | extracted leaves |
| sum_low_pd: the same from pd asserted in the middle of a read to the next reset sample, 12 nA | at least -0.2 V | -0.102 V | -0.113 V fast_hot | extracted leaves |
| pd_read_error: first read after that power-down against a steady read | at most 0.1% FS | 0.0036% | 0.0046% fast_hot_low | extracted leaves |
| hold_droop: CDS output change from 2 to 20 us after eor | at most 60 uV | 7.5 uV | 13 uV fast_hot | extracted leaves |
| hold_settle: signal hold after two track cycles, 0.75 to 1.43 V | at most 0.01% FS | 0.0002% | 0.0003% fast_hot_low | extracted holds and followers |
| hold_injection: nonlinearity of the held level, pedestal included | at most 0.03% | 0.0031% | 0.0053% fast_hot | extracted holds and followers |
| follower_gain_spread: follower gain at the reset level against the top of the swing | at most 0.5% | 0.007% | 0.31% slow_cold | extracted bias and followers |
| overload_read: 24 nA for 1023 us on 2 pF | at least 0.72 V | (fast_hot only) | 1.204 V fast_hot | extracted leaves |
| read_cds_off_8p: 48 nA, 100 us, 8 pF, CDS off | 0.47 to 0.72 V | 0.568 V | 0.506 V slow_cold, 0.644 V slow_hot_low | extracted leaves |
| park_low_read: lowest vo and sum from power-down to the reset sample, 12 nA | at least -0.1 V | 0.701 V | 0.678 V slow_hot_low | extracted leaves |
| park_high_read: highest vo and sum above vdda, 12 nA | at most 0.1 V | -1.042 V | -0.860 V slow_hot_low | extracted leaves |
| park_low_wake: the same with 120 nA through power-down | at least -0.1 V | 0.701 V | 0.677 V slow_hot_low | extracted leaves |
| park_high_wake: the same above vdda, 120 nA | at most 0.1 V | -1.041 V | -0.860 V slow_hot_low | extracted leaves |
| startup_mismatch: startup row, 30 samples at every corner | at most 10 us | 1.51 us worst sample | 2.04 us slow_cold | extracted leaves |
| dark_spread_cds_on: dark CDS output, mean and 3 sigma, 10 samples | -30 to 30 mV | -2.8 to 2.5 mV | (tt only) | extracted leaves |
| dark_spread_cds_off: the same with CDS off | -30 to 30 mV | -2.0 to 6.4 mV | (tt only) | extracted leaves |
| noise_cds_off_2p (stretch) | at most 300 uV | 196 uV | 214 uV fast_hot | extracted leaves, estimated from .noise (noise bench, as noise above) |
| noise_cds_on_8p (stretch) | at most 300 uV | 110 uV | 113 uV fast_hot_low | extracted leaves, estimated from .noise (noise bench, as noise above) |
| noise_cds_off_8p (stretch) | at most 300 uV | 123 uV | 131 uV slow_hot_low | extracted leaves, estimated from .noise (noise bench, as noise above) |

With mismatch (dark bench, 10 samples at tt, extracted leaves), the dark CDS output has a mean of -0.2 mV and a sigma
of 0.9 mV with CDS on, and a mean of 2.2 mV and a sigma of 1.4 mV with CDS off. Most of the spread is the difference of the
two followers' Vgs. The run before the dual macro gave sigmas of 2.4 and 2.8 mV at the same seeds. The draws follow
the netlist: adding only channel b's bias mirrors, which carry no current in the single channel, to that older tree
moved the CDS-on band from -7.0 to 7.7 mV to -5.2 to 4.7 mV (dark bench, `signoff sim` at tt on a copy of the tree).
Ten samples fix a sigma only to within about a quarter, so the datasheet gives the widest of these as the spread to
expect.

Five planted faults ran in the same CI run, each on a copy of the tree, and each was caught by its row: the Miller
capacitor returned to vss instead of the output, in the schematic and the drawn amplifier (pm_2p), the follower's body
on ground, in the schematic and the drawn follower, which moves the model's follower gain (function_typ), the reset decoded in the gap cycle after the signal
sample (sequencer_bench), the two-channel sequencer's range selects swapped between the channels (dual_function_a), and
a sum strap drawn beside fb in the bank (bank_ratio, in ctia_core.toml).

### Wake-up, parked units and linearity

The summing node is the detector's cathode, with its anode at vref, so it must not fall far below vref while the
amplifier starts or stops with the reset closed. sum_park (high in power-down and for the first two wake cycles, so
it falls about 3.5 us after the release) closes a W 4 LVT switch from the amplifier output to vref, and the closed
reset holds the summing node with it. While it is high the second stage's sink gate is joined to the output, so the
driver, not the 2 uA bias, charges the sink's 5 pF filter in about 0.2 us. Before this the summing node fell 0.39 to
0.66 V below vref at the release and at a pd in the middle of a read (read, wake and pd_read benches at the five
corners, amplifier and bank extracted). The park opens before the wake count's vref current is read, so wake_vref_current is as
before. At a pd during a read the park closes on vo before the reset has evened the feedback capacitor, so the summing
node dips, and the dip grows with vo at the pd (sum_low_pd takes the pd half way through a read). At the supply
crossings (`make crossings`, outside CI, doc/crossings.rst) the read bench's summing node fell at most 0.143 V below
vref, at slow_cold with vdda at 1.98 V and vddd at 1.62 V.

A deselected bank unit keeps both plates at vref, and its fb switch is a T-switch whose middle node a long NMOS holds at
vss. Before, the fb-side LVT PMOS of each parked unit leaked into the park at vref whenever vo sat near the rail, 4.58
uA at fast_hot in the overload_vref bench. The T-switch stores no charge, so a range change takes the summing node at
most 27 mV below vref (read bench's second read on 8 pF, probed at the five corners outside CI, amplifier and bank
extracted), where
parking the bottom plates at vss took it 0.15 V below (schematic, slow_cold).

The first INL step came from the followers. At slow_hot_low the bias gives each follower sink 20 uA, and with out at
0.30 V at the reset level the sink sat at the edge of saturation. A W 140 follower first mended it by its lower Vgs.
The follower now has a drain cascode (below, Supply rejection), which takes headroom at the top of the swing, so it is
W 60 by L 0.9 with a W 28 sink. The inl row and the follower bench of the CI run (extracted leaves) are:

| corner | inl | follower gain at 0.75 V | follower gain at 1.43 V | out at 0.75 V | supply onto a floating hold, 5 kHz |
|---|---|---|---|---|---|
| tt | 0.009% | 0.9853 | 0.9852 | 0.298 V | 0.058 to 0.063% |
| slow_cold | 0.012% | 0.9836 | 0.9806 | 0.238 V | 0.037 to 0.053% |
| fast_hot | 0.015% | 0.9857 | 0.9869 | 0.369 V | 0.089 to 0.093% |
| fast_hot_low | 0.017% | 0.9851 | 0.9845 | 0.367 V | 0.080 to 0.093% |
| slow_hot_low | 0.023% | 0.9824 | 0.9837 | 0.311 V | 0.038 to 0.052% |

Before the W 140 follower inl was 0.101% at slow_hot_low, with a follower gain of 0.968 at the reset level against
0.984 at the top. Before the cascode a ripple on vdda moved a floating hold by 0.88 to 1.01% of its size, and with the
cascode and the follower from its schematic by 0.014 to 0.064%. The drawn follower adds 0.5 fF from its gate line to
the deep n-well's ring and 3.5 fF of fringe from its gate to its drain strips (design notes, Drawn leaves).

### The model

model/ctia_model.sv is a real-number SystemVerilog model of the channel, driven by the sequencer's strobes in Icarus.
Its CDS output is the follower gain times the charge over the integration capacitance, with the summing-node leakage
by range, the fall rate of each hold, the sample pedestal, the charge left by reset release with CDS off, and seeded
noise draws that give each range's noise in each mode. The model bench (`python3 -m measure.model`) takes every
parameter from block runs at the corner that it runs: the bank's capacitance and leakage by range, the follower's
transfer, the holds' fall, the per-path noise estimate, and two short dark reads for the offsets. It then compares the
model with a transistor sweep of 0 to 12 nA on 2 pF. `make model-records` keeps what is too long for CI in
doc/model_records.rst: the parameters at every corner, a fine linearity sweep on every range, a noise histogram of 2000
reads, and the dark signal against tint and temperature with one transistor dark read at tint 1023 at fast_hot.

### The sequencer

rtl/ctia_seq.sv runs on vddd and drives every switch control of the channel, sum_park among them. Only its two-flop
synchroniser and the flop that keeps a pending start see the release of pd and rst_n, and the read settings have no
reset, so a release at any phase of clk gives one whole read or none. Its self-checking bench (tests/sequencer/) runs it
with the model in Icarus. The flow script (flow/run.py) takes it through the stock OpenROAD flow on sky130hd and times
the routed netlist at ss, 1.60 V and ff, 1.95 V, each at -40 and 100 C, with a 5% derate and pd and rst_n timed as
inputs, so the recovery and removal of the flops that see them are checked. In the flow bench of the CI run it routed in
263 cells on a die of 90.4 by 90.4 um in about two and a half minutes. Both corners use the flow's one extraction, at
typical RC.

A parameter sets the number of channels. The two-channel build, for the dual macro, latches a range a channel at the
start and drives a set of selects a channel, while cds_en and tint are shared. The bench and its reset test run at one
channel (sequencer) and at two (sequencer_dual). With two channels each channel's model has its own photocurrent, and
each read puts the channels on unequal ranges that change from one start to the next. The flow takes the two-channel
build as flow_dual, with the same corners, derate and constraints, and checks the range and select ports of the routed
netlist. In the flow_dual bench of the CI run it routed with no violation in 287 cells on a die of 93.8 by 93.8 um in
about two minutes, with 0.272 ns of hold slack at the slow corner and 0.111 ns at the fast corner. The planted fault
tests/faults/dual_range_swap.patch swaps the two channels' range selects. The CI run catches it by the dual read
(dual_function_a), and on a copy of the tree it also failed 1082 checks of the two-channel bench and left the
one-channel build unchanged.

### Noise and the CDS setting

The noise is estimated from .noise runs at 125 C, path by path, and each path is taken with the holds as they are
when it adds its noise. One sampling run per range takes every device's share of out_s - out_r with the reset open, the
signal hold tracking vo and hold_r tracking vref. Noise that enters before the holds takes the weighting of the mode
from it: with CDS on, the difference of two samples one window apart; with CDS off, the charge that reset release
freezes on the summing node (from a second run with the reset closed), the detector current integrated over the
window, and the amplifier noise at the signal sample counted in full from 1 Hz, 1/f included. The kT/C of each sample
comes from the sample switch and its band resistor in this run.

Two conversion runs take the same difference with both sample switches open. With CDS on both holds float at their
sampled levels, and with CDS off hold_s floats while hold_r tracks vref. Each follower path counts in full from 1 Hz
from these runs, so the share of its noise that the follower's gate capacitance returns onto a floating hold is
included. The track switch with CDS off comes from them too, as does the part of the bias noise common to both followers
that no longer cancels between a floating and a tracking hold (4 uV at tt). For .op each floating hold is pinned by a
1e15 H inductor from a source at its held level, because the hold devices leak tens of pA at 125 C. The devices on the
holds (clamps, open switches) are left out of these runs, since their noise current only integrates on a floating hold.
It moves a hold by at most 1.5 uV from the reset sample to the conversion (fast_hot_low), while a run from 1 Hz would
count 66 uV of it. Junction shot noise is not modelled by the kit in ngspice and is not in these figures.

The table comes from the noise bench of the CI run named above (extracted leaves).

| range | CDS on, tt | CDS off, tt | CDS on, worst corner | CDS off, worst corner | recommended |
|---|---|---|---|---|---|
| 2 pF | 125 uV | 196 uV | 133 uV | 214 uV | cds_en = 1 |
| 4 pF | 115 uV | 141 uV | 120 uV | 151 uV | cds_en = 1 |
| 6 pF | 111 uV | 128 uV | 115 uV | 137 uV | cds_en = 1 |
| 8 pF | 110 uV | 123 uV | 113 uV | 131 uV | cds_en = 1 |

CDS on is quieter on every range at every corner, so we recommend cds_en = 1 on all four ranges. The gap closes as the
range grows, from 71 uV on 2 pF to 13 uV on 8 pF at tt. In the noise bench's per-path estimate (extracted leaves, tt,
125 C), with CDS on the noise on 2 pF is 96 uV upstream of the holds (the input pair and the 25 kOhm band resistors
lead) and 57 uV from each follower path. The reset and signal followers share their sink's gate, so the noise of the
sink's mirror reaches both outputs alike and cancels in out_s - out_r. With CDS off the
amplifier's noise at the signal sample (147 uV, most of it the 1/f noise of the pair and the loads) and the frozen reset
charge (94 uV) dominate.

### Supply rejection

The psrr bench takes a dark read on 2 pF with CDS on and tint 100, with a 10 mV sine on vdda at (k + 1/2)/tint, so
that the two samples sit half a period apart. Three copies of the channel, each with its own vref, share one sequencer
and every time step. One runs from the clean supply, one has the sine's opposite peaks on its two samples and one has
the opposite zero crossings there. The rejection is 20 log10(20 mV / dCDS), where dCDS is the root sum of squares of
the two rippled copies' changes of out_s - out_r against the clean one, because the peaks alone would miss the part of
the response in quadrature. Our own stretch rows ask for at least 40, 34 and 20 dB. The figures come from the CI run
named above (extracted leaves), and the figures before the follower's cascode from `signoff sim signoff/ctia.toml psrr
--corner C` on the tree before it, with the amplifier and the bank extracted and the other blocks from their
schematics.

| ripple on vdda | limit | tt | slow_cold | fast_hot | fast_hot_low | slow_hot_low |
|---|---|---|---|---|---|---|
| 5 kHz | at least 40 dB | 41.3 | 30.0 | 39.8 | 28.9 | 28.6 |
| 105 kHz | at least 34 dB | 26.0 | 22.4 | 27.9 | 25.3 | 25.7 |
| 1.005 MHz | at least 20 dB | 9.1 | 8.3 | 10.4 | 10.1 | 11.3 |
| 5 kHz, before the cascode | | 31.8 | 26.2 | 31.3 | 25.4 | 25.2 |
| 105 kHz, before the cascode | | 25.3 | 21.6 | 26.7 | 23.6 | 23.8 |
| 1.005 MHz, before the cascode | | 9.2 | 8.4 | 10.5 | 10.1 | 11.4 |

Each follower's drain now sits under a cascode whose gate is set to vdda while its hold is driven and holds that
level while the hold floats, so the follower's gate-drain capacitance no longer puts vdda onto the hold. That path was
most of the in-phase error at 5 kHz. What is left at 5 kHz is the charge that vdda puts onto the summing node (the
input device's drain and the PMOS diffusions of the range switches), and above 100 kHz the amplifier's own supply gain
divided by the loop gain, nearly in quadrature (at 105 kHz and tt, 35 uV in phase and 1004 uV in quadrature, make psrr-sweep). Both
belong to the amplifier and the bank. Of the stretch rows only 5 kHz at tt is met, and with the drawn follower
5 kHz at fast_hot fell from 40.1 to 39.8 dB.

The decks run at reltol 1e-4. At the default of 1e-3 the rejection at 1.005 MHz read up to 2 dB low (9.3 against 11.4
dB at slow_hot_low, where reltol 1e-5 and a 10 ns step both give 11.4 dB), and the dark output moved by up to 20 uV
from one time grid to another.

`make psrr-sweep` runs single reads of the psrr_read bench from 1 kHz to 3 MHz at tt, with the ripple on vdda and then
on vddd, into doc/psrr_sweep.csv and doc/psrr_sweep.png (extracted leaves, on this tree). On vdda the rejection falls
from 51.9 dB at 1 kHz to 41.3 dB at 5 kHz and 34.7 dB at 35 kHz, and with the loop gain to 9.1 dB at 1.005 MHz and
8.1 dB at 1.5 MHz. Above 5 kHz every frequency is (k + 1/2)/tint, where the CDS difference is largest. A 10 mV ripple
on vddd moves the output by under 1 uV at every frequency, which is the resolution of separate reads, so its
rejection is at least 86 dB.

### Load on vref

The reference is the system's, so the channel's draw from it is given for a reference designer. The figures are the
channel's own current at its vref pin, with the detector's return left out, from the CI run named above (extracted
leaves). A negative mean is current that the channel returns into vref.

| condition | tt | fast_hot | bench |
|---|---|---|---|
| wake-up, pd release to the first signal sample, peak, CDS on / off | 109.5 / 109.5 uA | 124.9 / 124.9 uA | wake, wake_cds_off |
| the same, charge, CDS on / off | 76.2 / 79.5 pC | 55.3 / 58.3 pC | wake, wake_cds_off |
| the same from the end of the wake count, peak, CDS on / off | 8.2 / 13.6 uA | 11.2 / 16.5 uA | wake, wake_cds_off |
| dual macro, wake-up peak of each channel, CDS on or off | 104.8 uA | 116.9 uA | dual_wake, both CDS settings |
| steady 12 nA read, mean over the read / peak | -0.24 nA / 6.1 uA | 1.34 nA / 6.9 uA | wake, second read |
| wake count | 0.026 uA | 0.032 uA | powerdown (wake_vref_current) |
| power-down | 0.0003 uA | 0.0050 uA | powerdown (pd_vref_current) |

The wake-up peak is the second stage's sink, whose gate the park joins to vo, drawing through the park before the
driver comes up. It lasts a few microseconds and the stretch rows of at most 20 uA a channel are not met yet. The peak
of a steady read is a spike of a few nanoseconds at the signal sample's edge. Before the track resistor, the first
CDS-off read after a wake-up drew 180 uA at tt and 222 uA at fast_hot, because track_ref connected hold_r, clamped to
ground until then, to vref through a bare switch. hold_r now tracks vref through 150 kOhm of poly.

## Dual macro

ctia_dual reads two detectors together, for a measurement beside a reference or two colours. It holds one ctia_bias
and two ctia_slice instances, each slice a whole channel without its bias (level shifters, amplifier, bank, CDS pair
and both followers). The bias hands each channel its own four mirror branches on the shared vbp, so neither channel's
load moves the other's currents. One two-channel sequencer drives both slices with the same strobes, so both samples
of both channels fall on the same edges. Each channel has its own range, latched at the start, while cds_en and tint
are shared. ctia_channel is now ctia_bias and one ctia_slice, with channel b's bias outputs tied to vdda, and keeps its
pins.

```
                 ┌─────────────────────────── ctia_dual ────────────────────────────┐
 iin_a ──────────┤ ctia_slice a (ls, ota, bank, cds, sf_r, sf_s)                      ├── out_r_a, out_s_a ─┤ 5 pF
 vref ──┬─ 5 Ω ──┤ vref_a        ▲ ib_ota ib_out ib_sf_r ib_sf_s                       │
        │        │ ctia_bias: beta multiplier, start-up, enable, two sets of mirrors   │
        └─ 5 Ω ──┤ vref_b        ▼ ib_ota_b ib_out_b ib_sf_r_b ib_sf_s_b               │
 iin_b ──────────┤ ctia_slice b                                                       ├── out_r_b, out_s_b ─┤ 5 pF
                 └────────────────────────────────────────────────────────────────────┘
 sequencer, two channels (vddd): bias_en rst samp_r samp_s track_ref clamp sum_park ─> both slices
                                 sel_a1..3 ─> slice a, sel_b1..3 ─> slice b, eor
```

| pin | dir | description |
|---|---|---|
| iin_a, iin_b | in | the two summing nodes, each a detector cathode with its anode at vref |
| out_r_a, out_s_a, out_r_b, out_s_b | out | reset and signal outputs, 5 pF ADC load each, at ground in power-down |
| range_a[1:0], range_b[1:0] | in | each channel's range, latched at the start (sequencer pins) |
| vdda, vddd, vss, vref, clk, rst_n, pd, start, cds_en, tint[9:0], eor | | as the single channel |

vref reaches each slice on a wire of its own from the pin, drawn in the schematic as 5 Ohm and 40 fF, so the two
channels share only the pin and the system's reference behind it. Every dual testbench takes each channel's vref
current from its wire and prints it beside its figures.

The rows of the dual macro, from the same CI run as the tables above:

| row | limit | tt | worst corner | source |
|---|---|---|---|---|
| dual_function_a: channel a, 12 nA for 100 us on 2 pF, read together with channel b | 0.47 to 0.72 V | 0.567 V | 0.505 V slow_cold, 0.641 V fast_hot | extracted leaves |
| dual_function_b: channel b, 48 nA for 100 us on 8 pF in the same read | 0.47 to 0.72 V | 0.567 V | 0.504 V slow_cold, 0.643 V fast_hot | extracted leaves |
| dual_sum_low: lowest summing node of either channel against vref, pd release to reset sample | at least -0.2 V | -0.033 V | -0.065 V slow_hot_low | extracted leaves |
| dual_crosstalk_ab: channel b's dark output, channel a from dark to 24 nA on 2 pF | at most 60 uV | 1.2 uV | 1.2 uV slow_cold | extracted leaves |
| dual_crosstalk_ba: channel a's dark output, channel b from dark to 24 nA on 2 pF | at most 60 uV | 1.2 uV | 1.2 uV slow_cold | extracted leaves |
| dual_gain_match: gain of channel a against channel b on 2 pF, 10 mismatch samples | at most 0.5% | 0.036% worst sample | (tt only) | extracted leaves |
| dual_power: analog supply during reads of both channels | at most 350 uW | 324 uW | (tt only) | extracted leaves |
| dual_pd_current: analog supply in power-down | at most 5 uA | (fast_hot only) | 0.065 uA fast_hot | extracted leaves |
| dual_sequencer_bench: failed checks, two-channel build | 0 | 0 | (one run) | logic |
| dual_sequencer_reset: outputs unknown after reset, two-channel build | 0 | 0 | (one run) | logic |
| dual_flow_violations: two-channel build | 0 | 0 | (one run) | flow |
| dual_setup_slack_slow, dual_hold_slack_slow (5% derate) | at least 0 ns | 394.7 ns, 0.272 ns | (one run) | flow |
| dual_setup_slack_fast, dual_hold_slack_fast (5% derate) | at least 0 ns | 397.5 ns, 0.111 ns | (one run) | flow |

Crosstalk is read on three copies of the macro that one sequencer drives in one transient, each with its own reference
and 100 Ohm source. The first copy stays dark, and in the second channel a, in the third channel b, takes 24 nA for the
read on 2 pF, which drives its output to the rail at every corner. The copies share every time step, so the dark
channels differ only by what the lit channel gives them. Each dark channel moved by at
most 1.2 uV, and the lit channel's mean vref current over the integration differed from the dark one's by at most 1.5
nA (slow_hot_low), under 0.2 uV on the reference's 100 Ohm. The T-switched parked units keep a lit channel whose output
sits at the rail from leaking into vref. Without them the plan's review estimated about 0.4 mV on the other channel.

Both channels wake together, and each draws its wake-up peak from vref at the same time: 104.8 uA a channel at tt and
116.9 uA at fast_hot, from the release to the signal sample, with CDS on or off (dual_wake at both settings,
extracted leaves). It is the second stage's sink drawing through the output park before the driver comes up, as in the
single channel. Before the track resistor the dual read gave 177 uA at tt, most of it the step of hold_r onto vref. The
dual macro draws 324 uW at tt against 166 uW for the single channel.
Channel b's mirrors add about 1.4 pF of gate to vbp, so the bias starts in 1.33 us at tt, and in 2.04 us at worst over 30 mismatch samples at every corner (startup rows,
extracted leaves), in the single channel as well, because ctia_channel carries the same bias. Before those mirrors it
started in 0.90 and 1.83 us, with the bias from its schematic.

One dual read at tt (wake-up and a 100 us read on both channels, 142 us of transient) takes 30.9 s of CPU, model
loading included, taken with `/usr/bin/time ngspice -b` on the deck that the dual_read bench of the CI run wrote at tt.
`make read-dual` runs it through `signoff sim`.

## Drawn leaves

Every analog leaf is drawn by a short klayout.db script of its own in layout/ (ctia_ota.py, ctia_bank.py, ctia_cds.py,
ctia_sf.py, ctia_bias.py and ctia_ls.py), with the transistor, tap, MIM, res_high_po and deep n-well functions that
they share in layout/devices.py. `signoff run signoff/ctia_core.toml` signs the six leaves off on their own: it ended
in SIGNOFF PASS in the CI run named under Results, with no DRC error in the kit's KLayout deck or in Magic's full
rules, an LVS match for every leaf (shorted dummies dropped), and the rows below on each extracted leaf alone.

| leaf | size | area | extracted wiring | content |
|---|---|---|---|---|
| ctia_ota | 95.0 by 77.9 um | 7398 um2 | 650 fF | input pair interdigitated ABBAABBAAB with an LVT dummy at each end, load mirror in common centroid with dummies, four Miller MIM units, sink filter MIM and res_high_po chain, output park and sink start switches |
| ctia_bank | 104.4 by 143.5 um | 14978 um2 | 1111 fF | 4 by 4 common-centroid array of 0.5 pF sub-units, four a unit, ringed by 20 dummies, switches under the buses with those on sum to the west and the fb T-switches to the east |
| ctia_cds | 67.3 by 103.1 um | 6940 um2 | 431 fF | each hold a column of its own two 2 pF units with a met4 shield on vss between the columns, the matched sample, band, track and clamp devices of both holds in two alike columns between substrate walls, the bootstrap to the west, the track resistor and park to the east |
| ctia_sf | 83.8 by 69.6 um | 5834 um2 | 749 fF | sink, its diode, filter resistors and clamp on the substrate, the follower and its cascode in p-wells of their own in one deep n-well, the filter and cascode-gate MIMs above |
| ctia_bias | 90.9 by 23.7 um | 2154 um2 | 251 fF | resistor string, core NMOS with dummies, start-up, and both channels' output mirrors with the core's PMOS in one two-row array with dummies, each channel b output at the point reflection of its channel a copy |
| ctia_ls | 13.7 by 11.1 um | 152 um2 | 20 fF | input inverter in a vddd well, cross-coupled pair and output buffers in a vdda well |

| row (extracted leaf alone) | limit | tt | slow_cold | fast_hot | fast_hot_low | slow_hot_low |
|---|---|---|---|---|---|---|
| bank_ratio: 8 pF against 2 pF range from sum to fb, distance from 4 | at most 0.3% | 0.060% | 0.053% | 0.068% | 0.068% | 0.068% |
| ota_pm: unity gain, 10.5 pF on out | at least 50 deg | 70.2 | 77.3 | 64.2 | 64.0 | 63.6 |
| ota_gain: DC open-loop gain with out at 1.43 V | at least 66 dB | 77.7 | 72.8 | 78.6 | 70.0 | 70.2 |
| hold_pedestal_diff: hold_s - hold_r sampled from one vo at 0.75 V | -0.6 to 0.6 mV | -0.061 | -0.007 | -0.061 | 0.016 | 0.017 |
| hold_droop_diff: change of hold_s - hold_r from 2 to 20 us after eor | at most 30 uV | 8.8 | 7.8 | 12.9 | 13.0 | 11.3 |
| hold_coupling: capacitance from hold_s to hold_r | at most 0.3 fF | 0.004 | 0.004 | 0.004 | 0.004 | 0.004 |
| sf_gain: follower slope from 0.75 to 1.35 V | at least 0.97 | 0.986 | 0.985 | 0.987 | 0.986 | 0.986 |
| sf_lowest: lowest hold with the gain within 0.5% of its value at 1.43 V | at most 0.72 V | 0.660 | 0.692 | 0.616 | 0.604 | 0.651 |
| bias_nominal: worst output against 1, 2, 1, 1 uA | at most 2% | 0.072% | | | | |
| bias_low and bias_high: outputs against nominal | 60 to 180% | 99.9 to 100.0 | 67.9 | 149.5 to 149.6 | 144.6 to 144.7 | 168.7 to 168.8 |
| bias_match: worst channel a against b output, 30 mismatch samples | at most 10% | 6.3 | 5.6 | 7.0 | 6.9 | 7.6 |
| bias_startup: outputs within 1% after the enable and after a vdda ramp | at most 5 us | 1.25 | 1.74 | 1.21 | 1.23 | 1.22 |
| bias_pd_current: vdda current with bias_en low | at most 50 nA | 0.05 | 0.04 | 0.26 | 0.24 | 0.20 |
| ls_delay: control on vddd to either phase on vdda, vdda and vddd 1.62 and 1.98 V both ways | at most 10 ns | 3.8 | 4.3 | 3.2 | 3.2 | 4.6 |

Both configurations simulate each leaf from the netlist that `make layout` writes into build/layout/netlist with
layout/netlists.py: Magic's extraction (capacitance only), with the fingers and units that share their nets, model,
length and width merged into one device with m copies and the kit's mult set to the same count, so that currents and
mismatch spread stay those of the separate fingers while a read runs in half the time. The follower's netlist also
carries the kit's p-well to deep n-well junctions for its drawn wells (layout/ctia_sf_wells.py), which Magic gives at
about a quarter. ctia_slice, ctia_channel and ctia_dual are schematic levels that wire the leaves with estimated wire
loads. `signoff sim signoff/ctia.toml read --corner tt` reports "Configured netlists": no leaf is simulated from its
schematic.

The holds couple by 0.004 fF, against the 0.3 fF at which the first read after wake-up would move by 0.1 mV. The
summing node keeps clear of vo. In the amplifier's extraction there is no capacitance from inn to out and 0.25 fF from
inn to first. In the bank, sum and fb share 0.6 fF outside the capacitors (85.8 fF in all, less the 85.25 fF of the
strap error inside U1). The leaves are pictured in doc/layout_leaves.png, each at its own scale.

One read at tt on the extracted leaves (wake-up and a 100 us read, 142 us of transient with the sequencer in d_cosim)
takes 15.0 s of CPU, model loading included, against 30.1 s with the amplifier and the bank extracted and the other
leaves from their schematics. This was taken with `/usr/bin/time ngspice -b` on the deck that the read bench of the CI
run wrote at tt, with the transient cut after the first read. `.ci/run` on a clean clone of 2ebf3c3 with an empty HOME
took 1299 s of wall time on 8 cores (160 pytest tests, then both configurations), 1072 s of it in the spec rows of
ctia.toml and 141 s in its faults. The psrr bench alone runs 15 transients of three channel copies.

## Testbenches

The read, inl, wake, wake_cds_off, psrr, pd_read, power, powerdown, overload, overload_vref, ratio and dark benches run the
sequencer through d_cosim on Icarus, driving every switch through the level shifters, and use Gear integration. The
stability and noise benches are small-signal runs, in which no logic can act, so their controls come from static
sources through the same 1 kOhm pin resistance. The stability bench wires the blocks itself, with its loop probe in its
own copy of the wire from the ota output to the bank. The startup, holdsettle and follower benches test the bias, the
hold pair and the followers alone with the blocks that they drive. core_ota, core_bank, core_cds, core_sf, core_bias and
core_ls test the drawn leaves alone.
The model bench runs model_bank, model_follower, model_hold, model_offset, noise and inl through the corner's header
and cells, and the model in Icarus. The sequencer and flow benches, at one channel and at two, are command benches with
no analog corner.
The dual_read, dual_crosstalk, dual_gain, dual_power and dual_wake benches run the two-channel
sequencer through d_cosim with ctia_dual. Every bench that makes reads takes its supplies, clock and shared pins from
benches/bench_sources.inc, and its channel from benches/read_fixture.inc or benches/dual_fixture.inc. wake and
wake_cds_off differ in the CDS setting of the first read and share their pins through benches/wake_pins.inc. dual_wake
takes that setting as the parameter cds_first, which its rows set, so one deck serves both.
The psrr and psrr_read benches take theirs from benches/ripple_fixture.inc, which puts a sine in series above a clean
supply. psrr_read makes one read a run, so that a ripple on vddd reaches the sequencer's buffers too, and only
`make psrr-sweep` uses it.

The plots in doc/ are made by `make plots` from fresh runs at tt: one read (doc/read_tt.png), the transfer with its
INL and the model (doc/transfer_tt.png), the noise density by path at 125 C (doc/noise_tt_125c.png), the noise of
both modes on every range (doc/noise_modes_tt_125c.png), the wake-up (doc/wake_tt.png), the sequencer's timing
(doc/timing.png), the loop gain (doc/loop_tt.png) and the drawn leaves (doc/layout_leaves.png). doc/datasheet.rst is
the datasheet, with the table of every row and the table of the leaves (doc/datasheet_rows.rst and
doc/datasheet_leaves.rst, written by `make datasheet-rows` after `make test`).

[signoff/pending](signoff/pending) lists what is not built yet. It holds no row of the specification and is empty
now.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 with
d_cosim, Icarus Verilog 13, GNU make, Python 3 with numpy, pytest, matplotlib and klayout, and for the sequencer's
flow Yosys, OpenROAD and OpenROAD-flow-scripts at $FLOW_HOME with the kit at $PDK_ROOT. Only a run that ends in
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

One read at tt on the extracted leaves, printing its figures:

    make read

The tests, as CI runs them (the measurement, model, flow-script and cell tests, both sign-off configurations, then
the pending list):

    make test

Other targets, outside CI, with their records:

| target | what it runs | record |
|---|---|---|
| `make layout` | every drawn leaf into build/layout, and the netlists that the sign-off simulates | build/layout/*.gds, build/layout/netlist/*.spice |
| `make read-dual` | one read of the dual macro at tt on the extracted leaves | printed |
| `make sequencer` | the sequencer bench and reset test at one channel and at two (`make sequencer-one`, `make sequencer-dual` for one build) | printed |
| `make flow` | the sequencer through the OpenROAD flow into build/flow | printed |
| `make flow-dual` | the two-channel sequencer through the OpenROAD flow into build/flow_dual | printed |
| `make psrr-sweep` | supply rejection at tt from 1 kHz to 3 MHz, ripple on vdda and on vddd, on 3 cores (JOBS) | doc/psrr_sweep.csv, doc/psrr_sweep.png |
| `make crossings` | read and powerdown at slow_cold and fast_hot_low with vdda and vddd at opposite ends | doc/crossings.rst |
| `make adc-sampler` | settling of a 5 pF ADC sampler from ground and from vdda after a full-scale read, at the five corners and at ff, 1.98 V, -40 C with R and C high | printed |
| `make model-records` | the model bench at every corner, then the model's long records and one transistor dark read | doc/model_records.rst |
| `make follower-junction` | the follower with the kit's p-well junction diode beside one without it | printed |
| `make layout-devices` | DRC and LVS of one of each device that layout/devices.py draws | printed |
| `make plots` | the datasheet plots | doc/*.png |
| `make datasheet-rows` | the datasheet's tables of rows and of leaves from the last `make test` | doc/datasheet_rows.rst, doc/datasheet_leaves.rst |

## Layout of the tree

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit a block: ctia_ls, ctia_bias, ctia_ota, ctia_bank, ctia_cds, ctia_sf, and the levels that wire them, ctia_slice, ctia_channel and ctia_dual |
| layout/ | one klayout.db script a drawn leaf, the device functions that they share (devices.py), and the netlist writer (netlists.py) |
| rtl/ | the sequencer, its d_cosim wrapper and their make rules |
| model/ | the real-number model and its sweep testbench |
| flow/ | the sequencer's OpenROAD flow settings, constraints and script |
| benches/ | the ngspice testbenches, named after the specification's figures |
| measure/ | Python measurements that a deck cannot make, tested in tests/ |
| signoff/ | both sign-off configurations, the copy of the locked limits, the pending list and the configuration of `make adc-sampler` |
| tests/faults/ | planted faults, each a patch that the sign-off applies to a copy |
| tests/sequencer/ | the self-checking sequencer bench and its runner |
| tests/cases/ | test inputs written here, such as the device test cell of layout/devices.py and the follower junction deck |
| doc/ | the design review, the design notes, the datasheet, the supply crossings, the model records and the plots with their generators |
