runhallbias datasheet
=====================

runhallbias is the Hall-plate drive and bias macro of a magnetic-field measurement chip in IHP SG13G2, built from sg13_hv devices. It drives a 1.8 kOhm Hall plate with 1.000 mA, holds the plate's return terminal at 0.5 V and sources four 10 uA bias currents for the next stages. Between measurements it sleeps with only leakage flowing, and on a rising en it wakes to a drive settled within 0.1% in 1.2 us at worst with the reference fed from 10 kOhm (1.20 us at slow_cold in the characteristics below, transistors with the four drawn blocks extracted). It runs from 3.0 V to 3.6 V and from -20 C to 85 C.

The drive is ten times Vref/Rref. A two-stage Miller amplifier forces the 1.2 V reference across a 12 kOhm rppd string through an nMOS follower, and the follower's 100 uA enters the diode branch of a cascoded pMOS mirror. The mirror copies it tenfold into the plate and at one tenth into each bias output. The plate's return current flows through the nMOS sink of the return regulator, a two-stage Miller loop whose second stage is that sink. It holds the sensed return terminal at the 0.5 V tap of the Rref string. The drive's accuracy therefore rests on the ratio of the reference to the on-chip Rref, and the return voltage on a ratio of rppd units.

Block diagram
-------------

::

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

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 3.0 V to 3.6 V
     - Supply
   * - vss
     - ground
     - 0 V
     - Power ground, returns the drive
   * - vssr
     - ground
     - 0 V
     - Kelvin return of Rref, tied to vss at one point outside the macro
   * - vref
     - input
     - 1.2 V
     - Reference, from a source of up to 100 kOhm
   * - en
     - input
     - 0 V or vdd
     - High runs the macro, low puts it to sleep
   * - drive
     - output
     - about 2.3 V
     - 1 mA into the plate's supply terminal
   * - ret
     - inout
     - 0.5 V
     - Sink drain, to the plate's return terminal, held at vss in sleep
   * - sense
     - input
     - 0.5 V
     - Kelvin sense of the plate's return terminal
   * - bias1 to bias4
     - output
     - 0 V to vdd - 0.6 V
     - 10 uA sourced into the next stage

Conditions of use
-----------------

The circuit assumes the following. Outside these conditions the figures below do not apply.

* vref must be present before en rises. The start-up detector ends the wake's pull when rtop, the top of Rref, reaches about 3/4 of the reference, so a wake with no reference leaves the pull on until the reference arrives.
* en is a vdd-level input with its threshold near vdd/2. Logic on a lower supply needs a level shifter in front of it.
* The reference's source impedance may be up to 100 kOhm. The wake-up then holds 2 us after a sleep of 10 us, and the second wake-up after a sleep of 0.2 us.
* Entering sleep pulls vref down, because the V-to-I pair's channel charge leaves its gate as the tail is clamped. Over the crossings the dip is at most -6.6 mV from a 10 kOhm source and -7.1 mV from 100 kOhm, both at ff, 3.6 V, -20 C with every passive at wcs (cycle bench, transistors with the four blocks extracted, ``make crossings`` on commit 5911f77, which is not in the history, record in ``doc/crossings.rst``). It recovers with the time constant of the source and the pin's capacitance, 0.5 us for 100 kOhm and 5 pF. A reference shared with other circuits carries this dip into them at every sleep entry, so you must not sample such a reference within a few of those time constants after en falls, or you must feed the macro from its own buffer.
* The plate's resistance between drive and ret is 1.8 kOhm nominal. The drive stays within 1% of 10 Vref/Rref at 3.0 V for plate resistances up to the value given under Plate range below.
* ret and sense are joined at the plate's return terminal, with no resistance in the sense line that carries current.
* Each bias output drives a gate-drain connected nMOS or a similar load that keeps it below vdd - 0.6 V.

Electrical characteristics
--------------------------

The table is generated from a sign-off run by ``sweep/characteristics.py``, which ``make datasheet`` runs after the sign-off. The table below was read from the sign-off run ``signoff run signoff/runhallbias.toml`` that ``.ci/run`` made on a clean clone of commit 99d142f, with the four drawn blocks extracted. The plots below that name ``make datasheet`` were drawn from the same run. Each row gives the bench figure it is read from and whether it comes from the transistors or from the Verilog-A model.

.. include:: characteristics.rst
   :start-line: 3

Plate range and reference impedance
-----------------------------------

At 3.0 V the drive stays within 1% of 10 Vref/Rref for plate resistances up to 2.1 kOhm at every corner. At 2.2 kOhm the drive stack runs out of headroom, and the drive falls 2.9% short at slow_hot and 2.8% at fast_hot. Over supply (3.0 V to 3.6 V) and temperature (-20 C to 85 C) at each process corner the drive error stays within 0.016%. These figures come from the dc bench, transistors with the regulator extracted (``make drive-range``, record in ``doc/drive_range.rst``, commit b33c925).

The wake-up holds 2 us at every corner for every swept reference source impedance up to 100 kOhm, after a 10 us sleep (``make reference-impedance``, record in ``doc/reference_impedance.rst``, cycle bench with the regulator extracted, commit b33c925). The wake-up takes longer from a high-impedance source, up to about 1.2 us at 100 kOhm, and the characteristics table gives the second wake-up after a 0.2 us sleep at 100 kOhm. This record and the drive-range record above were made before vtoi, the mirror and power_control were drawn, and were not rerun on the four extracted blocks, so they do not include the mirror's larger units. The characteristics table, which does, gives the wake-up from 100 kOhm at the four corners.

Wake-up
-------

On a rising en, power_control releases the sleep clamps, shares the kick capacitors onto pgate and cgate and pulls pgate through the diode branch until the detector sees rtop rise. The drive overshoots at the end of this pull, with its peak 0.32 us to 0.65 us after the edge (model bench's transistor runs in the sign-off run of 99d142f, four blocks extracted), and then settles under the two loops. The characteristics table gives the drive's peak over its settled value and the plate top's peak at the four corners. Over the eight crossings the drive peaks 26% to 69% above its settled value, highest at 3.6 V, and the plate's top reaches 2.56 V to 3.21 V (cycle bench, transistors with the four blocks extracted, ``make crossings`` on commit 5911f77, which is not in the history). At 3.0 V with the resistors at bcs (crossing ss_cold_3v0_bcs) the top comes within 0.1 V of the supply, so the drive stack leaves saturation and clips the peak. The overshoot is set by the pull and ends within the wake-up, but a plate or a next stage that must not see more than its running current needs to wait for the wake-up. When track rises, the hold switch closes on the V-to-I amplifier's input and a short glitch follows. At slow_cold that glitch is what sets the wake-up figure.

.. figure:: wake_corners.png

   Drive current, pgate, fgate and rtop after the en edge at the four corners (transistors, four blocks extracted; model bench's transistor run, ``make datasheet``, script ``sweep/datasheet_plots.py``).

Drive accuracy
--------------

.. figure:: drive_error.png

   Drive error against supply and temperature at each process corner (dc bench, transistors, regulator extracted; ``make drive-range``, script ``sweep/drive_range.py``, plotted by ``sweep/datasheet_plots.py``).

Loops and noise
---------------

.. figure:: return_loop.png

   Return-loop gain and phase with the plate model and 10 pF on ret (return_loop bench, Tian's method, transistors, four blocks extracted; ``make datasheet``, script ``sweep/datasheet_plots.py``).

.. figure:: noise_density.png

   Noise density at sense, which is the regulator's input noise with its reference path (noise bench, .noise, transistors, four blocks extracted; ``make datasheet``, script ``sweep/datasheet_plots.py``).

Behavioural model
-----------------

``model/runhallbias.va`` is a Verilog-A model of the whole macro with the same pins, for system simulations and records too long for the transistors. ``make model`` compiles it with OpenVAF into ``build/model/runhallbias.osdi``. Load it in ngspice with ``pre_osdi build/model/runhallbias.osdi`` in the deck's control section (or ``osdi`` in ``.spiceinit``), then instantiate it as::

   .model macro runhallbias rref=12000 drive_ratio=10
   Nmacro vdd vss vssr vref en drive ret sense bias1 bias2 bias3 bias4 macro

en is a continuous input. The model follows the en buffer's DC transfer, with its threshold and width from a ramp of en through power_control, so a slow enable from a logic block wakes it where it wakes the transistors. It reads three thresholds on en: the en buffer's output, which releases the gate-line clamps and fires the kick, the pull's turn-on, and the point where enb's clamps let fgate rise, which releases the V-to-I amplifier, the hold timer, sgate and ret. The model's states are the macro's gate lines and loop nodes, so it follows a wake from whatever state the last run and sleep left.

On a rising en the kick capacitors share their charge onto pgate and cgate, and the pull carries pgate toward the diode while the V-to-I amplifier's tail charges to the pair's turn-on. rtop then slews at the tail's current and settles under the V-to-I loop, and the detector ends the pull its delay after rtop passes its trip. The diode settles pgate, the cascode bias settles cgate, and the hold timer closes the hold switch, which adds a short pulse to the drive and removes the follower's offset. Every pgate copy (the amplifier tails, the cascode bias, the regulator's tail, the hold timer's charging current) runs at the diode's share of the reference current that the vtoi run measures, so a step of vref moves the block currents as it moves the transistors'. power_control's own running current is a constant.

ret is held by the sink, whose gate sgate is a node of the model. The regulator's first stage drives sgate with its transconductance up to its largest current, sgate couples to ret through the Miller capacitor, and during the pull the replica presets sgate toward the drive's current. On a wake the drive lifts ret until sgate, pulled up through the Miller capacitor, lets the sink take the drive, as in the transistors. The wake draws two charges from vref, one as the follower turns on and one returned as the tails settle, and the hold switch draws a third as it closes, so a reference fed from a high impedance moves as the transistors move it. In sleep the clamps return the gate lines to vdd, the inner nodes are emptied, the Miller capacitor's memory decays and ret and sgate are held at vss.

Every parameter comes from a run of one block at the same corner and sample, with the block loaded by its next stage. The model bench (``model`` in ``signoff/runhallbias.toml``) makes these runs, prints each parameter with its block, and writes them to ``parameters.txt`` in its run folder. It then compares the model with the transistors of the whole macro on seven cases, none of which any block run uses: the first wake, a rewake after 0.2 us of sleep, the settling after en ramped over 20 us crosses vdd/2, a wake with the reference fed from 100 kOhm, a wake into plate arms of 2.0 kOhm, the first wake's peak drive and the quiescent current after a +10% step of the reference. Each has a row, at most 15% (5% for the quiescent current) at every corner. The characteristics table gives each figure. The form of the model was chosen on these cases at the four corners (see the design notes), and the crossings are the cases that no form was run against. At the eight crossings (the crossings record, made by ``make crossings`` on commit 5911f77, an earlier commit of this release that is not in the history, four blocks extracted) the model agrees within 6.0% on the wake and 5.9% on the rewake. The record shows it missing two rows there. The ramp case is 15.7% off at ss_cold_3v0_bcs, where the model's drive rises more slowly than the transistors' once the pull starts on a slow en, so after a slow en edge there the model settles 0.09 us late. The quiescent current after the reference step was 6.3% off at ss_cold_3v6_wcs, because power_control's block run averaged its running current while that current was still settling. That is fixed, and a run at that crossing on the sources of commit 6035ac8, four blocks extracted, reads 0.13% (the model's case run outside the bench from that run's parameters, see the design notes).

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Block run
     - Load
     - Parameters
   * - vtoi
     - mirror, plate, bias loads, reference through 10 kOhm
     - ``rref`` (rtop over the Rref current), ``reference_current``, ``pair_offset``, ``follower_offset`` (while the hold switch is open), ``tap_ratio``, ``loop_unity_gain`` and ``loop_phase_margin`` (Tian's method at fb), pgate's load from vtoi's tails (part of ``pgate_capacitance``), ``release_step`` and ``release_time`` (the drive's pulse when the hold switch closes), ``track_charge`` and ``track_charge_time`` (the charge that vref gives as it closes), ``vtoi_current``
   * - vtoi_wake
     - tails at their running current from a bench pgate, fgate clamp as in power_control, reference through 10 kOhm
     - ``start_level``, ``start_time`` and ``slew_rate`` (rtop's ramp after a long sleep), ``start_exponent`` (the start at half the tail current), ``memory_share`` and ``memory_time`` (the start after 0.1 us and 1 us of sleep), ``wake_charge``, ``wake_charge_time``, ``wake_return`` and ``wake_return_time`` (the charge that vref gives through the wake, in two parts), ``vtoi_sleep``
   * - mirror
     - plate on a 0.5 V return, bias loads, diode fed from a bench source
     - ``diode_is``, ``diode_vt`` and ``diode_n`` (the diode's current against Vsg), ``drive_ratio`` and ``bias_ratio1`` to ``bias_ratio4``, pgate's admittance (part of ``pgate_capacitance``), ``cascode_capacitance`` and ``cascode_conductance`` (cgate's admittance), ``cascode_threshold``, ``cascode_overdrive`` and ``cascode_drop`` (cgate's settled Vsg against the diode current), ``cascode_gain`` and ``cascode_coupling`` (pgate's and the drive's response to cgate), ``compliance`` (the drive's fall near vdd), ``mirror_current``, ``mirror_sleep``
   * - return_regulator
     - plate and 10 pF on ret, drive and pgate from bench sources
     - ``sink_is``, ``sink_vt`` and ``sink_n`` (the sink's current against sgate with ret at 0.5 V), ``miller_capacitance`` and ``sgate_capacitance`` (sgate's admittance to ret and to vss at 100 kHz), ``stage_gm`` and ``stage_current`` (the first stage's output into a held sgate against the tap), pgate's load from the tail (part of ``pgate_capacitance``), ``regulator_current``, ``regulator_sleep``
   * - power_control_en
     - mirror, plate, 14 pF on sgate, about 40 uA into fgate, rtop at 0 V
     - ``en_threshold`` and ``en_width`` (the en buffer's output), ``pull_threshold`` and ``pull_width`` (the pull), ``release_threshold`` and ``release_width`` (fgate's clamp), all against en ramped from 40% to 60% of vdd over 40 us, and sgate's preset level with the pull on (part of ``replica_scale``)
   * - power_control
     - mirror, plate, 14 pF on sgate, a bench source for the follower's current
     - ``kick_capacitance``, ``cascode_kick_capacitance`` and ``kick_time`` (the kicks' landings), ``pull_conductance``, ``detector_trip`` and ``detector_width`` (on a slow rtop ramp), ``detector_delay`` (on a ramp at a wake's slew), ``preset_share`` (sgate's slope before the replica conducts) and ``replica_scale``, ``hold_time`` (the timer's charge in units of its running current), ``clamp_time`` (pgate's return to vdd), ``control_current``, ``control_sleep``

Four constants of the model come from no block run:

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Constant
     - Value
     - Reason
   * - ``edge_time``
     - 1 ns
     - The time constant of the states that follow the three en thresholds. It only keeps those states continuous for the solver, and is short against the 30 ns to 65 ns of the kick.
   * - ``reset_time``
     - 10 ns
     - The sleep clamps of the inner states. It is short against the shortest sleep that the bench runs, 0.2 us.
   * - ``switching``
     - 0.02
     - The width of the kick's, the V-to-I tail's and the hold timer's switching on their normalised states. Each is a decision of an inverter chain or a comparator, far sharper than the states that it gates.
   * - ``ret_clamp``
     - 1 kOhm
     - ret's clamp in sleep. It sets only ret's level in sleep, where no current flows through the plate.

The model leaves out the response to steps of the supply (only the en thresholds and the kick's landing follow vdd, and no supply rejection is modelled), every noise source, the drive pin's own capacitance and the memory of the cascodes' drains when the drive runs out of headroom. The last is why the model is 13.1% early at slow_hot with plate arms of 2.0 kOhm, its closest figure to a limit (sign-off run of 99d142f). pgate's capacitance in the model also leaves out power_control's own gates on pgate (the replica's and the timer's copies) and the top's 0.3 pF wire estimate, both small against the 99 pF to 104 pF that the blocks give.

.. figure:: model_wake.png

   Drive after the en edge as a share of its settled value, transistors and Verilog-A model at the four corners, with the 0.1% band (model bench, ``make datasheet``, script ``sweep/datasheet_plots.py``).

Average current
---------------

The chip measures at 2 kHz, so the macro wakes once in each 500 us frame, stays awake for its wake-up and a window of the 128 kHz modulator's clocks, and sleeps for the rest. The model bench runs a 100 ms record of such frames through the model and averages the supply current. With the 32 clocks of the default window the macro is awake for about half of each frame, so the average is about half of the running current.

At the typical corner the average is 172 uA with a window of 8 clocks, 679 uA with the default 32 clocks and 1353 uA with 64 clocks, where the window fills the whole frame and the macro never sleeps. These figures come from the model of this release, with its parameters from the block runs at typical on the four extracted blocks (``make average-current`` on commit 6acc580, an earlier commit of this release that is not in the history, whose model differs from the released one only in the window in which power_control's running current is read, 4.6245 uA against 4.6244 uA at typical, see the design notes). The characteristics table, from the run on the four extracted blocks, gives the default window at every corner.

.. figure:: average_current.png

   Average supply current of the 100 ms record against the window (model, parameters from the block runs at typical; ``make average-current``, script ``sweep/average_current.py``, plotted by ``sweep/datasheet_plots.py``).

Layout
------

All four blocks are drawn, each by its own script in ``layout/`` (``make layout``), and each passes the kit's DRC deck and matches its schematic in LVS in its own sign-off configuration (``.ci/run`` on clean clones of commits 4208cd3 and 5169942). Their areas are the bounding boxes of their top cells, which ``layout/rules.py`` prints:

==================  =======================  ============
Block               Size                     Area
==================  =======================  ============
return_regulator    210.02 um x 153.18 um    32,170 um2
vtoi                209.50 um x 209.96 um    43,987 um2
mirror              542.74 um x 158.60 um    86,079 um2
power_control       222.78 um x 95.60 um     21,298 um2
Sum                                          183,534 um2
==================  =======================  ============

The sum is the blocks' own area. The top, which places them and runs the wires between them, is not drawn yet, so the macro's area will be larger, and the wires between the blocks are still the top netlist's estimated loads. The return regulator's input pair is placed in common centroid with dummies, 4 plus 4 units in one well. vtoi's twelve Rref units are interleaved BABABABBBAAB, the five below the tap against the seven above it, with dummies at the string's ends, and its input pair sits in common centroid in its well on vdd. The mirror's 4 diode units, 40 drive units, bias halves and pgate copies share one common-centroid array with dummies at its edges, with the cascodes in rows of their own. power_control keeps the kick capacitors' share and discharge switches beside the capacitors.

.. figure:: return_regulator_layout.png

   Return regulator layout (``make layout-png``, script ``layout/picture.py``).

.. figure:: vtoi_layout.png

   V-to-I converter layout (``make layout-png``, script ``layout/picture.py``).

.. figure:: mirror_layout.png

   Drive mirror layout (``make layout-png``, script ``layout/picture.py``).

.. figure:: power_control_layout.png

   Power control layout (``make layout-png``, script ``layout/picture.py``).
