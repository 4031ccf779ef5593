Design review
=============

The plan was reviewed before any design work. The reviewers had only the specification and the plan, worked concrete cases through it by hand from the kit's model and mismatch libraries, and reported the faults below. No circuit had been simulated at that point. Every finding was fixed in the plan, and the last column names the project's bench and row that now shows the fix. Figures quoted in DR1 to DR13 are from the schematic netlists in the sign-off run of the first transistor cut (commit aab60ac), before the changes of DR14 onwards.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - The start-up pull stops only once the reference branch conducts, which it never does in sleep, so the pull draws 10 uA to 20 uA through the pgate clamp at fast_hot against the 1 uA power-down limit.
     - The pull switch is driven by the detector node, which is held low in sleep, and the detector's pull-up is gated by en. Nothing in power_control conducts in sleep.
     - power_down row, cycle bench (``cycle.sleep_current_ua``) at fast_hot: 0.096 uA.
   * - DR2
     - serious
     - A kick sized as a capacitor ratio lands at vdd x Ck/(Ck + Cg). Sized for fast_hot at 3.6 V it leaves pgate 0.2 V short of threshold at slow_cold, and sized for the slow end it overshoots to about ten times the drive.
     - A 10 pF kick lands pgate 56 mV to 210 mV short of the diode's final Vsg at every corner (cycle transients), and a pull of about 100 uA through the diode branch finishes it. A sink replica at 1/100 of the sink presets sgate during the pull.
     - wake_up and rewake rows, cycle bench (``cycle.wake_us``, ``cycle.rewake_us``) at all four corners: 1.25 us and 0.99 us at worst. The crossing runs are recorded in the crossings record (``make crossings``).
   * - DR3
     - serious
     - With fgate at vss at release, the diode recharges a kicked pgate within 100 ns, and the vtoi tail then lifts fgate at 0.25 V/us to 0.4 V/us, so the wake takes 2.7 us to 4.5 us.
     - The pull holds pgate on the diode until the detector sees rtop at 0.89 V to 0.97 V (about 3/4 of 1.2 V, from a DC sweep of power_control at 27 C), so the vtoi tail has its full current while fgate slews.
     - wake_up row, cycle bench. The datasheet plots pgate, fgate and rtop during the wake-up at the four corners (``doc/wake_corners.png``, from the model bench's transistor runs).
   * - DR4
     - serious
     - cgate had no release path. With the cascode bias branch on cgate, no cascoded branch can conduct at power-up with en high, and on wake the cascodes wait up to 1.7 us on a 20 uA branch.
     - The cascode bias is fed by a 30 uA uncascoded pgate copy, cgate is clamped to vdd in sleep and kicked on wake, and start-up is detected on rtop.
     - startup row, startup bench (``startup.drive_error_pct``) with 1 us and 100 us ramps at all four corners: -0.017% at worst.
   * - DR5
     - serious
     - The drive follows Rref. At ss, 3.0 V and rppd bcs the drive is 1.10 mA to 1.12 mA and the plate top 2.48 V to 2.52 V, which leaves 0.48 V for the drive stack, worst when hot.
     - The slow_hot corner (ss, 3.0 V, 85 C, res bcs) is added. The unit is sized at gm/ID 11 at slow_hot and the cascode at gm/ID 16.
     - drive_accuracy row, dc bench (``dc.drive_error_pct``) at slow_hot: -0.017%. The plate top sits at 2.48 V there in a cycle transient. The crossing runs are recorded in the crossings record (``make crossings``).
   * - DR6
     - serious
     - The tap carries 5/12 of the vtoi input noise and the flicker noise of the Rref string, which flows only with its 100 uA, so a bench with a bare source resistance reads about 2.0 uV where the real path gives 2.9 uV to 3.4 uV.
     - The noise bench is the whole macro with the real reference path, read at sense. The vtoi pair has 1600 um2 a device, the Rref units are 8 um wide, and the regulator runs a 60 uA tail into a 39-finger pair of 3120 um2 a device.
     - return_noise row, noise bench (``noise.input_noise_uv``) at all four corners: 1.94 uV at worst.
   * - DR7
     - serious
     - With 1 um wide rppd units the 3 sigma tap ratio error is 4.9 mV, so the return error reaches 6.4 mV against 5 mV.
     - Each Rref unit is 8 um by 30.55 um, with dummies at the ends of the string. The 5 and 7 units are interleaved in the layout.
     - return_error row, dc bench (``dc.return_error_mv``, 30 samples): -1.05 mV.
   * - DR8
     - serious
     - The mirror budget left out the per-instance length and width mismatch, the mobility term, the higher gm/ID at -20 C and the vtoi load's offset, so the ratio alone reaches 0.84% at 3 sigma with one drive instance.
     - The diode branch is 4 unit instances and the drive 40, each its own instance with no m=.
     - drive_accuracy_mismatch row, dc bench (``dc.drive_error_pct``, 30 samples at all four corners): -0.50% at worst.
   * - DR9
     - moderate
     - The model's 50 us window had no basis, and its supply current stepped to the quiescent value without the drive.
     - The window is the wake-up plus a number of modulator clocks (32 by default, plotted from 8 to 64), and the active current is drive plus bias outputs plus quiescent current.
     - model_average_current row of the model bench (``model.average_supply_ua``), and the window sweep from 8 to 64 clocks (``make average-current``, ``doc/average_current.rst``).
   * - DR10
     - moderate
     - The CI time table left out the planted faults, each of which reruns its row at every corner (about 700 CPU s).
     - The table counts them, and each fault aims at a short bench.
     - CI wall time printed by ``.ci/run``. Four faults are built. The return tap one unit high and the V-to-I second-stage load drawn tenfold aim at the dc bench, the regulator's pair well on vdd is caught by LVS, and so is one of the mirror's drive units with its gate on cgate. The tenfold load moves the model's quiescent current, which the model now takes from the vtoi block's running current. In a run of the model bench at typical with that patch applied to a copy (commit a029d58, schematic netlists with the regulator extracted), the model's quiescent current rose from 308 uA to 671 uA and its average current from 676 uA to 858 uA, while the model still predicted the patched macro's wake-up within 5.2% and its rewake within 8.0%.

Thirty mismatch samples estimate sigma only to about 13%, so each mismatch row keeps at least that much margin. Both mismatch rows above do.

Changes after the review
------------------------

Two changes were made to the plan during design. They are described in the design notes.

* The plate is held at vss in sleep by an nMOS switch from ret to vss in power_control, so that a wake never starts from a plate that leakage has pulled up to vdd.
* The cascode bias copy carries 30 uA into a 9 kOhm resistor instead of 20 uA, so that cgate settles within the wake-up.

Both changes were given the same kind of review, with the requirements, the plan and the netlists only. It worked sleep current at fast_hot, first wakes with and without the ret switch, sleeps of 50 ns to 2 us, the edges into and out of sleep, unit and cascode headroom and the start-up ramps through schematic runs at the four corners and eight crossings, and found no fault that moves a row. Its three minor findings are fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 25 25

   * - ID
     - Severity
     - Finding
     - Fix
     - Covered by
   * - DR11
     - minor
     - After the cascode bias change, the cgate kick lands up to 0.20 V below the final cgate at fast_hot, not short of it as its comment said.
     - The comment was corrected. The kick is kept, because a smaller one lands short at the slow corners, and a low cgate only turns the cascodes on harder.
     - wake_up and rewake rows, cycle bench.
   * - DR12
     - minor
     - power_control exported enbuf to a top-level net that nothing loaded, left over from a gated divider that was dropped.
     - The port was removed.
     - The top and vtoi_loop bench wiring.
   * - DR13
     - minor
     - The wake-up figures in the documents came from a run with the 12 pF kick.
     - The documents quote the sign-off run with the 10 pF kick.
     - README results table.

Review of the landed circuit
----------------------------

The first transistor cut, as landed, was read again with the requirements, the plan and the netlists, and run at the cycle bench. Its findings DR14 to DR19 are fixed. DR20 was found by a reading of those fixes, and is fixed too. Figures of a failing case are from bench runs of the first cut (commit aab60ac, schematic netlists). Figures of a fix are from the schematic netlists of vtoi, mirror and power_control with the drawn regulator extracted, in the sign-off run that ``.ci/run`` made on a clean clone of commit 0b37d16, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 25 25

   * - ID
     - Severity
     - Finding
     - Fix
     - Covered by
   * - DR14
     - serious
     - On wake the vtoi tail node vt jumped from about 0.2 V to 1.9 V and kicked vref by +118 mV through the input pair (cycle bench at typical, 10 kOhm source), and by +645 mV with 100 kOhm, where the wake took 3.84 us. The pair's well on vt coupled that swing through the gate's accumulation capacitance (5.8 pC).
     - The pair's well is on vdd (0.3 pC left, from cycle transients of that change). The pair's gate vg is reached from vref through a hold switch with a full-size dummy, and a 10 uA follower on pgate charges vg from a rising en until about 0.4 us after the pull ends, so the pair's inversion charge never comes from vref. Three attempts are recorded in the design notes.
     - wake_up and rewake rows, the project rows wake_up_high_impedance (cycle bench with 100 kOhm) and wake_vref_kick (``cycle.vref_kick_mv`` within 10 mV), and the reference-impedance record of ``make reference-impedance``: 2 us holds at every corner up to 100 kOhm, the highest swept source impedance, after a 10 us sleep.
   * - DR15
     - moderate
     - bench/vtoi_loop.spice repeated the top's wiring by hand, and every bench repeated the supply, reference, plate and load lines. The copy had gone stale once.
     - The top is split into ``runhallbias_core``, which opens the V-to-I loop between its ports rtop and fb, and ``runhallbias``, which ties them. Every bench of the whole macro includes ``bench/fixture.spice``, and vtoi_loop instantiates the core itself. regulator_loop holds the regulator alone with its own bias.
     - vtoi_phase_margin row, vtoi_loop bench.
   * - DR16
     - minor
     - ``.ci/run`` installed only make and pytest, and numpy was found only because the machine had it.
     - ``requirements.txt`` lists numpy, gdstk, matplotlib and pytest, and both ``.ci/run`` and ``make deps`` install it.
     - ``.ci/run`` on a clean clone.
   * - DR17
     - moderate
     - The cycle bench printed ``wake_us = 0`` when no sample after the en edge lay outside the band, so a macro that never slept passed both wake rows wherever power_down is not judged.
     - A wake figure is printed only when the drive was below 1% of its final value in the 0.1 us before the edge. Otherwise the bench says why and prints none, so the row fails.
     - wake_up and rewake rows, cycle bench.
   * - DR18
     - moderate
     - While running, the kick node rested at vss, so 10 pF on pgate and 3 pF on cgate tied the mirror's gate lines to vss. The drive's supply rejection was 63 dB at 1 kHz, 3.6 dB at 1 MHz and -3.9 dB at 10 MHz at typical.
     - The kick capacitors keep their bottom plates on vdd. Their top plates are emptied to vss in sleep and shared onto pgate and cgate through pMOS switches on wake, where they stay while the macro runs. pgate lands 48 mV (fast_hot) to 178 mV (slow_cold) short of its final Vsg in cycle transients of the fix.
     - project row supply_rejection (``supply.supply_rejection_db`` at least 10 dB at every corner), and the wake_up row.
   * - DR19
     - minor
     - The noise, return_loop and vtoi_loop benches checked only rtop before they measured.
     - They also check that sense is within 20 mV of 0.5 V and that the start-up pull is off, and print no figure otherwise. The supply bench does the same.
     - return_noise, return_phase_margin and vtoi_phase_margin rows.
   * - DR20
     - moderate
     - Found by the review of DR14. The hold switch is closed in sleep, so on the falling en the pair's inversion charge (0.3 pC) returns into vref as the tail and vt are clamped. vref dips 41 mV at typical with 10 kOhm and 44 mV with 100 kOhm (cycle bench, ``cycle.vref_sleep_kick_mv``), and recovers with the source's time constant. After a 10 us sleep the next wake is unaffected, but in scratch runs of the cycle deck at 100 kOhm the rewake took 1.27 us after a 1 us sleep at typical, and 1.84 us after a 0.2 us sleep at slow_cold.
     - track is now low in sleep, so the hold switch opens as en falls and the pair's charge lands on its own gate. The follower recharges the gate on the next wake, as it already did, and its tail is doubled to 20 uA. A 1 MOhm bleed, switched in only in sleep, returns the gate to vref slowly and gives the sleep operating point a defined gate. The wake at 100 kOhm rose from 0.84 us to 1.22 us at worst (sign-off run of the clean-clone CI of commit 484e8c2). The design notes record the forms that were run, and the datasheet gives the sign-off figures.
     - rewake_short_sleep project row, cycle bench at 100 kOhm with a 0.2 us sleep (``cycle.rewake_us``), at every corner. ``cycle.vref_sleep_kick_mv`` is printed at every corner.

Review of the landed model
--------------------------

The landed design was read again with the requirements and run at the model bench. Its findings DR21 to DR23 are fixed. Figures of a failing case are from that review's runs. Figures of a fix are from the sign-off run that ``.ci/run`` made on a clean clone of commit 69d47cf (schematic netlists of vtoi, mirror and power_control, the drawn regulator extracted), unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 25 25

   * - ID
     - Severity
     - Finding
     - Fix
     - Covered by
   * - DR21
     - serious
     - The model bench fitted the model's delay, kick ramp, peak, settling modes and release glitch to the whole macro's wake, and then compared the model with that same run. The model's wake-up was the fitted glitch time plus about 1 ns (0.775 us against 0.775 us at typical, 0.959 us against 0.959 us at slow_cold), so model_agreement could fail only if the fit failed.
     - Every parameter now comes from a block run at the same corner and sample, each block loaded by its next stage: vtoi with the mirror, vtoi's wakes with its tails at their running current, the mirror with the plate and the bias loads, power_control with the mirror, and the regulator with the plate. The model's states are the gate lines and their kick capacitors, the V-to-I tail, Miller and rtop nodes, the hold timer and the return loop. The bench prints each parameter with its block and compares the model with the transistors on the first wake and on a rewake after 0.2 us of sleep, which no block run uses. The model's wake-up is within 0.11% to 2.25% of the transistors', and its rewake within 0.38% to 3.16%. The design notes record the forms that were run before and after the one that is kept.
     - model_agreement and the project row model_rewake_agreement (``model.rewake_error_pct``, at most 15% at every corner), model bench. Known-answer tests of every block measurement in ``tests/test_model.py``.
   * - DR22
     - moderate
     - Every wake overshoots. The drive peaked at 1.31 mA to 1.5 mA at slow_cold and typical and near 1.7 mA at fast_hot, so the plate's top asks for more than the drive stack can give. No figure reported it.
     - The cycle bench prints ``drive_peak_pct``, the highest drive after the en edge over the settled drive less 100, and ``plate_top_peak_v``. The datasheet states both over the corners and the crossings. No row or limit is added.
     - cycle bench, datasheet's wake-up section, crossings record.
   * - DR23
     - minor
     - Entering sleep moved vref by -10.8 mV from a 100 kOhm source at ss, 3.6 V, -20 C with every passive at wcs, beyond the 10 mV that the wake_vref_kick row holds for the wake's kick. The crossings record of commit 8384523 already showed more, -11.7 mV from 10 kOhm and -13.0 mV from 100 kOhm at ff, 3.6 V, -20 C with every passive at wcs, and the sign-off corners reach about -11 mV from 10 kOhm (``cycle.vref_sleep_kick_mv`` in the characteristics). No row covers the sleep-entry kick.
     - The datasheet's conditions of use state the worst sleep-entry kick over the crossings, -13.0 mV from 100 kOhm, with its run, and what it does to a reference shared with other circuits. The review's point was added as a crossing.
     - cycle bench (``cycle.vref_sleep_kick_mv``) at the crossings (``make crossings``), datasheet.

Review of the predicting model
------------------------------

The model from block runs was read again, with the regulator extracted, and run against the transistors at typical on cases that no block run and neither of the model's two comparisons use. DR32 and DR34 to DR36 are fixed, and DR33 in part, because the drive's compliance still has no memory of the cascodes' drains. Figures of a failing case are from that review's runs, made before vtoi, mirror and power_control were drawn. Figures of a fix are from the sign-off run that ``.ci/run`` made on a clean clone of commit 99d142f (the four blocks extracted), and each is the worst over the four corners. With the four blocks extracted, the model of commit c960ec3 already met the 15% rows on the reference from 100 kOhm, the plate arms of 2.0 kOhm and the peak drive at the four corners (design notes, form 0), so those three rows guard the fixes rather than show them. The peak row compares the peak drive current, on which an overshoot of 35.7% against 49.2% is about 9% apart. The design notes record the forms of the model that were run on these cases, so the cases are in-sample for the choice of form, and the crossings are the out-of-sample check.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR32
     - serious
     - en ramped over 20 us: after en crosses vdd/2 the model settled in 1.491 us against the transistors' 0.637 us (+134%), and peaked at 1.758 mA against 1.552 mA. The model read en through a tanh 50 mV wide around vdd/2 that no block set, so every state stayed half clamped while en crossed, where the transistors' en buffer switches within millivolts.
     - The model follows en through three states with a 1 ns edge, each at a threshold and width read on a 40 us ramp of en through power_control: the en buffer's output (the gate-line clamps and the kick, on a squared edge), the pull, and fgate's clamp (the V-to-I amplifier, the hold timer, sgate and ret). The other constants with no block behind them are listed in the datasheet's model section with their reasons.
     - project row model_ramp_agreement (``model.ramp_error_pct``, at most 15%): 11.3% at worst (slow_cold), 0.64% to 2.0% at the other corners.
   * - DR33
     - serious
     - Plate arms of 2.2 kOhm at 3.0 V: wake 0.851 us in the model against 1.011 us (-15.8%), rewake -16.1%. The model held ret through 1 S at an ideal integrator from 0 V, with no sink, no sgate preset and no current limit, so ret never rose, where the transistors' ret peaks at 0.82 V at 3.3 V.
     - ret is held by the sink, with the sink's law, sgate's capacitances to ret and vss and the first stage's transconductance and largest current from the return_regulator block run, and the replica's preset during the pull from power_control's runs. The bench prints ret's and the plate top's peaks for both. The drive's compliance still has no memory of the cascodes' drains, which is not built.
     - project row model_headroom_agreement (``model.headroom_error_pct``, plate arms of 2.0 kOhm, at most 15%): 13.1% at worst (slow_hot), 0.94% to 3.1% at the other corners, the model early at slow_hot because the drive has no memory of the cascodes' drains. ret's peak on the first wake: 0.72 V to 0.81 V in the model against 0.76 V to 0.84 V in the transistors (``model.model_wake_ret_peak_v`` and ``model.transistor_wake_ret_peak_v``). The crossing ss_cold_3v0_bcs: 6.0% on the wake and 5.9% on the rewake (crossings record of commit 5911f77, which is not in the history), against 5.6% and 5.4% in the crossings of 2f9cedf, before the sink was modelled, so the crossing does not show this fix.
   * - DR34
     - moderate
     - The wake's overshoot was under-predicted, drive_peak_pct 35.7 in the model against 49.2 at 3.3 V, and 44.9 against 62.8 at 3.6 V. The bench compared settling times only.
     - The bench compares the first wake's peak drive. The detector's width comes from power_control's slow rtop ramp, and the pull's conductance was already from its run.
     - project row model_peak_agreement (``model.peak_error_pct``, at most 15%): 3.5% at worst (slow_cold).
   * - DR35
     - moderate
     - With the reference fed from 100 kOhm the model woke in 0.774 us against 0.869 us (-11.0%), the same as from 10 kOhm to five digits, because the model only read vref.
     - The model draws from vref the charges that the vtoi runs read through their 10 kOhm source: the wake's, in two parts with their time constants, and the hold switch's as it closes.
     - project row model_source_agreement (``model.source_error_pct``, at most 15%): 2.9% at worst (fast_hot).
   * - DR36
     - moderate
     - After a +10% step of vref the model's quiescent current was 318.1 uA against 338.2 uA (-5.9%), because the block currents were scaled by the live V(vref)/Rref rather than by the diode current.
     - The block currents are scaled by the diode current over the reference current of the vtoi block run.
     - project row model_reference_agreement (``model.reference_error_pct``, at most 5%): 0.13% at worst (slow_cold), which also meets the 2% of the fix column. The crossing ss_cold_3v6_wcs missed this row by 6.3% in the crossings record of commit 5911f77, which is not in the history, because power_control's running current was read while it still settled. It is read at the end of that deck's last wake now, and a run at that crossing on the sources of 6035ac8, four blocks extracted, with the model's case run outside the bench from that run's parameters, reads 0.13%.
