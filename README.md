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
 iin ──────────────┴───── sum ──────(−)──┤ ota  ├── vo ─┬─ samp_s ── hold_s ── sf ── out_s ─┤ 5 pF ADC
                      │                  └──────┘       └─ samp_r ─┬ hold_r ── sf ── out_r ─┤ 5 pF ADC
                      └── bank U1..U4, reset ── fb ─────┘          │
 vref ── track_ref (CDS off) ──────────────────────────────────────┘
 bias: beta multiplier with start-up and enable ─> ota, follower sinks
 sequencer (vddd): bias_en rst samp_r samp_s track_ref sel1..3 clamp eor ─> level shifters at every block
```

## Results

All figures are from the schematic (hand-written SPICE with junction areas and estimated wire loads, no extracted
layout), made by one `signoff run signoff/ctia.toml` on this tree, which ended in SIGNOFF OPEN. Corners are tt (1.8 V,
27 C), slow_cold (ss, 1.62 V, -40 C, high R and C) and fast_hot (ff, 1.98 V, 125 C, low R and C). The rows that the
specification holds on the extracted core (inl and the phase margins) are met on the schematic only, because the core
is not drawn yet.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| function_typ: CDS output, 12 nA, 100 us, 2 pF | 0.55 to 0.61 V | 0.592 V | (tt only) | met, schematic |
| function: the same read at every corner | 0.47 to 0.72 V | 0.592 V | 0.677 V fast_hot, 0.525 V slow_cold | met, schematic |
| inl: 0 to 12 nA in 2 nA steps | at most 0.2% | 0.017% | 0.035% slow_cold | met, schematic (extracted core not built) |
| noise: after CDS, 2 pF, dark, 125 C | at most 300 uV | 151 uV | 158 uV fast_hot | met, schematic, estimated from .noise |
| pm_2p | at least 50 deg | 83.8 | 83.8 tt | met, schematic (extracted core not built) |
| pm_4p | at least 50 deg | 81.3 | 81.3 tt | met, schematic (extracted core not built) |
| pm_6p | at least 50 deg | 80.4 | 80.4 tt | met, schematic (extracted core not built) |
| pm_8p | at least 50 deg | 80.0 | 80.0 fast_hot | met, schematic (extracted core not built) |
| pm_reset: reset closed, 2 pF | at least 50 deg | 76.2 | 75.1 slow_cold | met, schematic (extracted core not built) |
| wake_sample: reset sample after pd release | at most 20 us | 15.5 us | 15.5 us | met, schematic |
| wake_error: first read against a steady read | at most 0.1% FS | 0.0007% | 0.0011% fast_hot | met, schematic |
| power: analog supply during reads | at most 250 uW | 170 uW | (tt only) | met, schematic |
| pd_current: analog supply in power-down | at most 5 uA | (fast_hot only) | 0.024 uA fast_hot | met, schematic |
| startup: bias within 1%, enable or supply ramp | at most 10 us | 0.90 us | 1.34 us slow_cold | met, schematic |
| gain_ratio (stretch): 8 pF against 2 pF, 10 mismatch samples | at most 0.3% | 0.035% worst sample | (tt only) | met, schematic |
| model_agreement | at most 0.5% FS | | | open, the model is not built |
| dynamic_range (stretch) | at least 72 dB | | | open, the model is not built |

The project adds rows of its own for cases found in review. Their figures from the same run:

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| pd_vref_current: vref current in power-down after a CDS-off read | at most 0.1 uA | 0.0001 uA | 0.0021 uA fast_hot | met, schematic |
| wake_vref_current: vref current late in the wake count after it | at most 0.1 uA | 0.000004 uA | 0.0005 uA fast_hot | met, schematic |
| hold_droop: CDS output change from 2 to 20 us after eor | at most 60 uV | 21 uV | 42 uV slow_cold | met, schematic |
| hold_settle: signal hold after two track cycles, 0.75 to 1.43 V | at most 0.01% FS | 0.0005% | 0.0024% slow_cold | met, schematic |
| hold_injection: nonlinearity of the held level, pedestal included | at most 0.03% | 0.0021% | 0.0065% slow_cold | met, schematic |
| overload_read: 24 nA for 1023 us on 2 pF | at least 0.72 V | (fast_hot only) | 0.939 V fast_hot | met, schematic |
| read_cds_off_8p: 48 nA, 100 us, 8 pF, CDS off | 0.47 to 0.72 V | 0.593 V | 0.676 V fast_hot | met, schematic |
| noise_cds_off_2p (stretch) | at most 300 uV | 176 uV | 185 uV fast_hot | met, schematic, estimated from .noise |
| noise_cds_on_8p (stretch) | at most 300 uV | 139 uV | 142 uV fast_hot | met, schematic, estimated from .noise |
| noise_cds_off_8p (stretch) | at most 300 uV | 149 uV | 153 uV fast_hot | met, schematic, estimated from .noise |

One read at tt (wake-up and a 100 us read, 142 us of transient with the sequencer in d_cosim) takes 10.8 s of CPU, and
13.1 s at slow_cold. These were taken with `/usr/bin/time ngspice -b` on the deck that `signoff sim signoff/ctia.toml read`
writes, with the transient cut after the first read. The whole sign-off run took 2 minutes 41 s of wall time and
12.5 minutes of CPU on 8 cores, most of it in the 1 ms overload read.

The read, inl, wake, power, powerdown, overload and ratio benches run the sequencer through d_cosim on Icarus, driving
every switch through the level shifters. The stability and noise benches are small-signal runs, in which no logic can
act, so their controls come from static sources through the same 1 kOhm pin resistance. The startup and holdsettle
benches test the bias and the hold pair alone with the blocks that they drive.

The plots in doc/ are made by `make plots` from fresh schematic runs at tt: one read (doc/read_tt.png), the output noise
density at 125 C (doc/noise_tt_125c.png) and the loop gain (doc/loop_tt.png).

What is not built yet stands in [signoff/pending](signoff/pending): the real-number model, the sequencer bench, the
sequencer's flow, the drawn amplifier and three of the four planted faults.

## Drawn bank

The feedback bank is drawn by layout/ctia_core.py, a klayout.db script with its own transistor, tap, MIM and
res_high_po functions, and signed off on its own by `signoff run signoff/ctia_core.toml`, which ended in SIGNOFF PASS.
That run found no DRC error in the kit's KLayout deck or in Magic's full rules, matched the schematic in LVS with the 20
dummies dropped as shorted, and met the bank's ratio row at every corner on the extracted cell. The amplifier is not
drawn yet, so ctia_core.toml lists it without a layout, and ctia.toml still simulates the bank's schematic, which has
no wire estimates any more.

The 16 sub-units of 0.5 pF form a 4 by 4 array in which every unit has one sub-unit in each row and each column, with
its centroid at the centre of the array. A ring of 20 dummies with both plates on vss surrounds them. The top plates
leave the array southward in met5 to met4 buses, which lie over a vss plane in met3, and the bottom plates in met2 to
met3 buses below those. The switches sit under the buses, those on sum to the west and those on fb to the east. The
cell is 104.4 by 141.1 um.

| figure (extracted bank) | tt | slow_cold | fast_hot_low |
|---|---|---|---|
| bank_ratio: 8 pF against 2 pF range from sum to fb, distance from 4 (at most 0.3%) | 0.062% | 0.055% | 0.070% |
| capacitance of the 2 pF range | 2.086 pF | 2.342 pF | 1.844 pF |

Magic counts the met4 top plate over the met3 bottom plate inside each capm as wiring, about 21 fF for each 0.5 pF
sub-unit, so every unit reads about 4% high after extraction, which leaves the ratio alone. In the extracted netlist
sum and fb share 85.8 fF, while the plates of each switched unit share 85.1 to 85.3 fF, so the coupling from sum to fb
outside the capacitors is about 0.6 fF. A check extraction in which U1's top plates are cut from sum gives 1.0 fF for
the same coupling.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 with
d_cosim, Icarus Verilog 13, GNU make and Python 3 with numpy (and matplotlib for the plots). Only a run that ends in SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure stands in signoff/pending.

One read at tt, printing its figures:

    make read

The bank's layout, written to build/layout/ctia_bank.gds (the script needs a Python with KLayout's klayout.db module,
$PYTHON_EXE on the design machines):

    make layout

The tests, as CI runs them (the measurement tests, both sign-off configurations, DRC and LVS of one of each device that
the layout script draws, then the pending list):

    make test

## Layout of the tree

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit a block: ctia_ls, ctia_bias, ctia_ota, ctia_bank, ctia_cds, ctia_sf, ctia_channel |
| rtl/ | the sequencer, its d_cosim wrapper and their make rules |
| benches/ | the ngspice testbenches, named after the specification's figures |
| measure/ | Python measurements that a deck cannot make, tested in tests/ |
| layout/ | the klayout.db script that draws the core's cells |
| signoff/ | the sign-off configurations, the copy of the locked limits and the pending list |
| tests/faults/ | planted faults, each a patch that the sign-off applies to a copy |
| tests/layout/ | a cell with one of each device that the layout script draws, its schematic and its DRC and LVS set-up |
| doc/ | the design review, the design notes, the datasheet and its plots with their generator |
