# runhallbias

runhallbias is the Hall-plate drive and bias hard macro of a magnetic-field measurement chip, in IHP SG13G2 with sg13_hv devices. It drives a 1.8 kOhm Hall plate with 1.000 mA, holds the plate's return terminal at 0.5 V and sources four 10 uA bias currents. Between measurements it sleeps with only leakage flowing, and it wakes to a settled drive in 0.90 us to 1.20 us with the reference fed from 10 kOhm (transistors with the four drawn blocks extracted, in the sign-off run `signoff run signoff/runhallbias.toml` of commit 2f9cedf). It runs from 3.0 V to 3.6 V and from -20 C to 85 C.

The drive is ten times Vref/Rref. A two-stage Miller amplifier forces the 1.2 V reference across a 12 kOhm rppd string through an nMOS follower, and the follower's 100 uA enters the diode branch of a cascoded pMOS mirror. The mirror copies it tenfold into the plate and at one tenth into each bias output. The plate's return current flows through the nMOS sink of the return regulator, a two-stage Miller loop whose second stage is that sink, which holds the sensed return terminal at the 0.5 V tap of the string. The amplifier tails hang on the mirror's gate line, so the core is self-biased, and power_control clamps it in sleep and starts it on a rising en.

On a wake the kick capacitors, which rest on vdd, are shared onto the mirror's gate lines, and a pull carries pgate onto the diode. Until shortly after the pull ends, the V-to-I amplifier's input gate is held off vref and charged by a small follower, so the wake moves vref by only 1.6 mV to 1.8 mV in the run below. On entering sleep the hold switch opens two gate delays after en falls, so most of the pair's channel charge stays on its own gate rather than returning into vref, and a switched 1 MOhm bleed returns the gate to vref slowly during the sleep.

```
 vref ──►┌──────────── vtoi ─────────────┐  pgate  ┌────────── mirror ───────────┐
         │ hold switch, gate follower     │         │                             │
         │ Miller amplifier ─► fgate      ├────────►│ 4 : 40 cascoded pMOS units  ├──► drive ──► plate ──┐
         │ nMOS follower ─► rtop = fb     │         │ 4 bias outputs, cgate bias  ├──► bias1..bias4      │
         │ Rref 12 x 1 kOhm, tap at 5/12  │         └─────────────────────────────┘                      │
         └────┬───────────────┬───────────┘                                                              │
            vssr             tap ──►┌────── return_regulator ──────┐◄── sense ◄──── plate return ◄──────┤
                                    │ pMOS pair ─► sgate ─► sink   ├─── ret ────────────────────────────┘
                                    └──────────────────────────────┘
  en ──► power_control: sleep clamps, charge kick, pull through the diode, sgate preset, detector on rtop, hold timer
```

## Results

The figures below come from the sign-off run `signoff run signoff/runhallbias.toml` that `.ci/run` made on a clean clone of commit 99d142f on 2026-12-25, which ended in SIGNOFF PASS. In that run all four blocks (return_regulator, vtoi, mirror and power_control) are the drawn layouts, each extracted with capacitance only, and the wires between the blocks are still the top netlist's estimated loads, because the top is not drawn yet. Each figure is the worst value over the four corners and, where the row asks for it, over 30 fixed-seed mismatch samples. The last eight rows come from the Verilog-A model, with its parameters from block runs at each corner in the same run.

| Row | Limit | Worst (four blocks extracted) | Where |
| --- | --- | --- | --- |
| Drive error against 10 Vref/Rref | within ±1% | -0.014% | slow_hot |
| Drive error, mean and 3 sigma of mismatch | within ±1% | +0.36% | slow_cold |
| Return-node error, mean and 3 sigma of mismatch | within ±5 mV | -1.00 mV | typical |
| Return-loop phase margin | at least 60 deg (stretch 67) | 74.5 deg | fast_hot |
| V-to-I loop phase margin | at least 60 deg | 65.8 deg | fast_hot |
| Wake-up to 0.1% of the drive | at most 2 us (stretch 1 us, missed) | 1.20 us | slow_cold |
| Second wake-up after 10 us of sleep | at most 2 us | 1.14 us | slow_cold |
| Return-regulator input noise, 10 Hz to 500 Hz | at most 2.2 uV rms | 1.93 uV | slow_hot |
| Power-down supply current | at most 1 uA | 0.055 uA | fast_hot |
| Quiescent current less drive and bias outputs | at most 500 uA | 313 uA | typical |
| Settled plate current | 0.99 mA to 1.01 mA | 0.9998 mA | typical |
| Drive error 10 us after a 1 us or 100 us supply ramp | within ±1% | -0.015% | slow_hot |
| Wake-up with the reference fed from 100 kOhm (project row) | at most 2 us | 1.24 us | slow_hot |
| Second wake-up after a 0.2 us sleep, reference from 100 kOhm (project row) | at most 2 us | 1.10 us | slow_cold |
| Largest move of vref after the en edge (project row) | within ±10 mV | +1.8 mV | slow_hot |
| Drive's supply rejection, 10 Hz to 10 MHz (project row) | at least 10 dB | 15.2 dB | slow_cold |
| Model against transistors on wake-up time (model) | at most 15% | 2.76% | slow_hot |
| Model against transistors on a second wake-up after 0.2 us of sleep (model, project row) | at most 15% | 3.47% | slow_hot |
| Model against transistors on settling after en, ramped over 20 us, crosses vdd/2 (model, project row) | at most 15% | 11.3% | slow_cold |
| Model against transistors on wake-up with the reference fed from 100 kOhm (model, project row) | at most 15% | 2.88% | fast_hot |
| Model against transistors on wake-up into plate arms of 2.0 kOhm (model, project row) | at most 15% | 13.1% | slow_hot |
| Model against transistors on the first wake's peak drive (model, project row) | at most 15% | 3.48% | slow_cold |
| Model against transistors on quiescent current after a +10% reference step (model, project row) | at most 5% | 0.13% | slow_cold |
| Average supply current, 100 ms at 2 kHz, 32 clocks a frame (model, stretch, no limit) | none | 622 uA to 746 uA | slow_cold to fast_hot |

Every binding row is met. The stretch row for a 1 us wake-up is missed at typical (1.004 us), slow_hot (1.14 us) and slow_cold (1.20 us), and met at fast_hot (0.90 us). pgate's capacitance grew from 67 pF to about 100 pF when the mirror's units were enlarged for its matching budget, and the extracted wiring of the drawn blocks adds to the gate lines (see the design notes). A stretch row is printed and gates nothing, so it has no row in `signoff/pending`.

All four blocks are drawn, each by its own script in `layout/`, and each is signed off alone in its own configuration (`signoff/BLOCK.toml`) on one row measured with its next stage as load (vtoi also prints its tap's error as a stretch row), with no DRC error in the kit's KLayout deck and an LVS match in signoff's Magic and netgen LVS (each in the `.ci/run` on a clean clone of commit 4208cd3). Their areas are the bounding boxes that `layout/rules.py` prints:

| Block | Size | Area | Own row |
| --- | --- | --- | --- |
| return_regulator | 210.02 um x 153.18 um | 32,170 um2 | return-loop phase margin with the plate model and 10 pF on ret |
| vtoi | 209.50 um x 209.96 um | 43,987 um2 | rtop against vref, mean and 3 sigma of 30 mismatch samples, within the 3 mV of the pair and load |
| mirror | 542.74 um x 158.60 um | 86,079 um2 | drive against ten times the diode current, mean and 3 sigma of 30 mismatch samples, within 0.55% |
| power_control | 222.78 um x 95.60 um | 21,298 um2 | own supply current in sleep at fast_hot, within 0.25 uA |
| Sum | | 183,534 um2 | |

The sum is the blocks' own area. The top, which places the blocks and runs the wires between them, is not drawn yet, so the macro will be larger. In the block sign-offs of the `.ci/run` on a clean clone of commit 4208cd3, all extracted, the regulator's phase margin is 74.3 deg at worst (fast_hot), the mirror's drive ratio lies within -0.334% to +0.339% at 3 sigma (slow_cold), vtoi's rtop error within -0.822 mV to +0.618 mV at 3 sigma (budget 3 mV), and power_control draws 0.0016 uA in sleep at fast_hot. vtoi's tap error, -0.632 mV to +0.626 mV at 3 sigma, misses its 0.5 mV budget. That is a stretch row, which comes from the rppd units' own mismatch (see the design notes), and the whole macro's return-node row is met.

![Return regulator layout](doc/return_regulator_layout.png)

![V-to-I converter layout](doc/vtoi_layout.png)

![Drive mirror layout](doc/mirror_layout.png)

![Power control layout](doc/power_control_layout.png)

The drive's supply rejection (supply bench in the same run, four blocks extracted) is at least 70.9 dB at 10 Hz and 1 kHz, 27.6 dB at 1 MHz and 15.2 dB at 10 MHz over the four corners. The runs at the eight crossings of the specification's ranges are in `doc/crossings.rst`, and the wake-up against the reference's source impedance is in `doc/reference_impedance.rst`.

The Verilog-A model (`model/runhallbias.va`) takes every parameter from runs of single blocks at each corner (`model/blocks`), each block loaded by its next stage, which the model bench makes in the same sign-off run. It is then compared with the whole macro's transistors on seven cases that no block run uses: a first wake, a rewake after 0.2 us of sleep, the settling after en ramped over 20 us crosses vdd/2, a wake with the reference fed from 100 kOhm, a wake into plate arms of 2.0 kOhm, the first wake's peak drive and the quiescent current after a +10% step of the reference. Its figures are in the table above, marked "model". The model's form was chosen on these cases at the four corners (design notes), so the crossings are its out-of-sample check. At the eight crossings (the crossings record, made by `make crossings` on commit 5911f77, an earlier commit of this change that is not in the history, with the model against transistors and the four blocks extracted, whose sources differ from the released ones as the design notes list) it agrees within 6.0% on the wake and 5.9% on the rewake at every crossing, and within 6.7% on the reference from 100 kOhm, 12.9% on the plate arms of 2.0 kOhm and 5.6% on the peak drive. The record shows two misses of model rows. At ss_cold_3v0_bcs the ramp case is 15.7% off, because once the pull starts on a slow en the model's drive rises more slowly than the transistors'. That miss is not fixed. At ss_cold_3v6_wcs the quiescent current after the reference step was 6.3% off, because power_control's block run averaged its running current while that current was still settling after a late rise of track. The window now lies at the end of the deck's last wake, and a run at that crossing on the sources of 6035ac8, four blocks extracted, reads 0.13% (its transistor runs from the model bench, the model's case run from that run's parameters outside the bench, see the design notes).

The datasheet, with the electrical characteristics over the corners, the conditions of use and the plots, is [doc/datasheet.rst](doc/datasheet.rst). `signoff/pending`, which `make test` prints, is empty, because no binding item of the specification is open.

## Set-up

You need a Debian machine with ngspice 45, OpenVAF, KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`), Python 3.11, GNU make, and the `signoff` command. The Python packages that the project imports are listed in `requirements.txt`, which both commands below install. `signoff` is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

Two commands do all the set-up and the work:

```
make          # installs the Python packages, builds the gm/ID and delay tables, prints the block sizes, draws the four blocks, runs the sign-off
make test     # installs the Python packages, runs the tests, the kit's KLayout LVS on the regulator and the sign-off, prints signoff/pending
```

`make test` is what CI runs (`.ci/run` installs the system and Python packages first). On a clean clone of commit 99d142f `.ci/run` took 4936 s of wall time on eight cores with no other job running, and all five configurations ended in SIGNOFF PASS. The later commits change only documents, generated records and one test. Its parts took these times:

| Part of `make test` | Time in that run |
| --- | --- |
| pytest, 354 tests | 7 s |
| Sign-off of the four blocks (DRC, LVS, extraction, their own rows and planted faults) | about 530 s in all |
| Whole macro's rows, every bench at the four corners, benches run side by side | 3469 s |
| Model bench alone, CPU time at one corner (seven block runs, three transistor runs, the model's runs and its 100 ms record) | 1661 s to 1826 s |
| Whole macro's two planted faults | 682 s |
| Whole `.ci/run` | 4936 s |

The model bench may take an hour a corner (`minutes = 60` in its configuration), because its runs go one after another and overran signoff's default of 30 minutes with every core busy.

While you design, run one bench at one corner:

```
signoff sim signoff/runhallbias.toml cycle --corner typical
```

## Pins

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| vdd | supply | 3.0 V to 3.6 V | Supply |
| vss | ground | 0 V | Power ground, returns the drive |
| vssr | ground | 0 V | Kelvin return of Rref, tied to vss at one point outside the macro |
| vref | input | 1.2 V | Reference, from a source of up to 100 kOhm, the highest swept impedance at which the wake-up holds 2 us at every corner after a 10 us sleep (`make reference-impedance` on commit b33c925, regulator extracted, before the other blocks were drawn). A project row holds the rewake after a 0.2 us sleep at 100 kOhm. |
| en | input | 0 V or vdd | High runs the macro, low puts it to sleep |
| drive | output | about 2.3 V | 1 mA into the plate's supply terminal |
| ret | inout | 0.5 V | Sink drain, to the plate's return terminal, held at vss in sleep |
| sense | input | 0.5 V | Kelvin sense of the plate's return terminal |
| bias1 to bias4 | output | 0 V to vdd - 0.6 V | 10 uA sourced into the next stage |

## Project layout

| Folder | Contents |
| --- | --- |
| netlist | one hand-written subcircuit for each block, and the top `runhallbias.spice` |
| bench | the plate model and one ngspice deck for each bench |
| sizing | the gm/ID and delay tables and the block sizing (see `sizing/README.md`) |
| layout | one gdstk script for each drawn block, the primitives that they share, the latch-up, wide-line and area measurement, the LVS netlist writer and the layout pictures |
| signoff | the whole macro's sign-off configuration, one for each drawn block, the copied specification limits and `pending` |
| sweep | the sweeps and datasheet generators, which run outside CI |
| model | the Verilog-A model, its command bench, the block decks that set its parameters, and the block and waveform measurements |
| doc | the datasheet and its plots, the design review table, the design notes, the sweep records and the four layout pictures |
| tests | pytest tests, their inputs in `tests/cases` and the planted faults in `tests/faults` |

## More targets

| Target | What it does |
| --- | --- |
| `make layout` | draws the four blocks into build/gds (return_regulator, vtoi, mirror, power_control; `make layout-BLOCK` draws one) and measures each one's LU.b distance, wide-line spacings and area (part of `make test`) |
| `make layout-png` | redraws the four layout pictures `doc/BLOCK_layout.png` |
| `make lvs-klayout` | runs the kit's KLayout LVS deck on the regulator, with the LVS netlist that `layout/lvs_netlist.py` writes (part of `make test`) |
| `make crossings` | runs every bench once at the eight crossings and writes `doc/crossings.rst`, outside CI |
| `make reference-impedance` | sweeps the reference's source impedance at the four corners and writes `doc/reference_impedance.rst`, outside CI |
| `make model` | compiles `model/runhallbias.va` with OpenVAF into build/model/runhallbias.osdi (part of `make test`) |
| `make average-current` | runs the model bench at typical for measurement windows of 8 to 64 modulator clocks and writes `doc/average_current.rst`, outside CI |
| `make drive-range` | sweeps the drive error over supply and temperature, and over the plate's resistance at 3.0 V, and writes `doc/drive_range.rst`, outside CI |
| `make datasheet` | runs the sign-off, then writes `doc/characteristics.rst` and the datasheet's plots from that run, outside CI |
| `make datasheet-plots` | redraws the datasheet's plots from the runs already in build, outside CI |

## Benches

| Bench | What it runs | Figures |
| --- | --- | --- |
| dc | whole macro, en rises at 0.5 us, averaged over 14 us to 15 us | drive_error_pct, return_error_mv, quiescent_ua, plate_current_ma |
| cycle | en low, high at 1 us, low from 11 us to 21 us, high again | wake_us, rewake_us, sleep_current_ua, vref_kick_mv, vref_sleep_kick_mv, drive_peak_pct, plate_top_peak_v |
| return_loop | whole macro, series and shunt injection at sense (Tian's method) | phase_margin_deg, unity_gain_mhz |
| vtoi_loop | the macro's core with the V-to-I loop opened between rtop and fb | phase_margin_deg, unity_gain_mhz |
| noise | whole macro, .noise at sense from 10 Hz to 500 Hz with the reference path carrying its currents | input_noise_uv |
| startup | vdd ramped in 1 us and in 100 us with en tied to vdd, read 10 us after the ramp | drive_error_pct |
| supply | whole macro, .ac from vdd to the drive current, 10 Hz to 10 MHz | supply_rejection_db and its value at 10 Hz, 1 kHz, 1 MHz and 10 MHz |
| model | seven block runs that set the model's parameters (`model/blocks`), then the whole macro as transistors and as the Verilog-A model through the same three runs (a wake, a rewake after 0.2 us of sleep, a +10% reference step and a 20 us en ramp in one run, a wake from 100 kOhm, a wake into plate arms of 2.0 kOhm), and the model through a 100 ms record of 2 kHz frames | wake_error_pct, rewake_error_pct, ramp_error_pct, source_error_pct, headroom_error_pct, peak_error_pct, reference_error_pct, average_supply_ua, each case's settling time and its drive, ret and plate-top peaks for both, the quiescent currents before and after the step, cpu_s (the bench's CPU time with its ngspice runs), and each parameter with its block |
| regulator_loop | the drawn regulator alone, fed 1 mA through a kit pMOS mirror from a 100 uA bench reference, tap from an rppd string, Tian's method at sense | phase_margin_deg, unity_gain_mhz |
| vtoi_offset | the drawn V-to-I converter alone, reference through 10 kOhm, pgate into four kit pMOS mirror units, settled with fb on rtop | rtop_error_mv, tap_error_mv |
| mirror_ratio | the drawn mirror alone, 100 uA pulled from pgate, the drive into the plate model with its bottom held at 0.5 V, each bias output into an hv nMOS diode | drive_ratio_error_pct |
| power_control_sleep | the drawn power control alone, loaded with kit devices in the place of the gate lines, the follower, the sink and the plate, 3 us awake, read 4 us into sleep | sleep_current_ua |

Every bench of the macro includes `bench/fixture.spice`, which holds the reference's source impedance (1.2 V through `rsource`, 10 kOhm by default, with 5 pF at the pin), the plate model with 10 pF on ret and an hv nMOS diode on each bias output. en comes through 1 kOhm with 5 ns edges. The plate model has four 1.8 kOhm arms, a Hall source of 80 V/(A T), 0.5 mV of offset at 1 mA and 2 pF over its terminals. Idle and sleep currents come from transients. A wake-up is reported only when the drive was below 1% of its final value just before the en edge, and the loop, noise and supply benches measure only when rtop, sense and the start-up pull show the running state. The supply rejection is the drive's change per volt of vdd as a share of the drive, in dB.
