Design notes
============

These notes record each design failure met while the first transistor cut was built, with its cause and fix. Unless a note says otherwise, its figures are from the schematic netlists, run at the corner named in a scratch deck with the same fixture as the project's bench of that name (plate model, reference through 10 kOhm, en through 1 kOhm).

Amplifier inputs swapped
------------------------

Both amplifiers were first written with the reference on the diode side of the nMOS load mirror. With a single-ended mirror load the output side inverts, so both loops were positive feedback. The inputs were exchanged before the first simulation: fb and sense now drive the diode side, and vref and tap the output side.

First wake slowed by a plate pulled up in sleep
-----------------------------------------------

The first wake of the cycle bench at typical took about 2.6 us, the second only about 1 us. In sleep the plate floats, and the drive's leakage had pulled ret to 3.3 V before the first wake. The drive cascodes then woke in triode, and as ret fell back to 0.5 V their gate-drain capacitance pulled cgate 0.2 V below its final level, from which it recovered slowly.

A first fix kept the sink on in sleep by clamping sgate to vdd. That drew 0.83 mA in sleep, because the regulator's pMOS pair, with its gates at 0 V and its tail off, conducted in reverse from sgate through the pair into the load diode. The fix that was kept is an nMOS switch from ret to vss in power_control, on in sleep, with sgate clamped to vss as before. The plate then rests at vss with only leakage through it, and the sink replica tracks the drive current from the first nanoseconds of the wake.

Slow cascode bias
-----------------

With the plan's cascode bias (a 10 uA pgate copy into a pMOS diode above a 24 kOhm resistor) cgate settled with a time constant of about 0.5 us, because the resistor degenerates the diode to 1/(1/gm + R), about 33 uS against the 13 pF of the cascode gates and the cgate kick capacitor. The pull also raises every pgate copy to about 1.5 times its final current, so cgate sits 0.15 V low at the end of the pull and must recover at that slow rate. The drive moves about 6% per volt of cgate, so the 0.1% band waited on cgate.

A gated resistive divider across vdd settled in about 0.1 us but no longer followed Rref and did not keep the review's fix of a pgate copy. The copy now carries 30 uA into 9 kOhm, which gives the same 0.27 V across every unit with a three times faster cgate. With it the wake-up was 0.90 us to 1.20 us over the corners (cycle bench), before the kick change below. The quiescent current is 288 uA, against 256 uA with the divider.

Return-loop phase margin
------------------------

The first return regulator had a phase margin of 33 deg at 9.9 MHz at typical (return_loop bench). The load mirror, with 800 um2 devices at 30 uA, has its pole near 8 MHz, and the unity-gain frequency sat above it. The Miller capacitor was raised to 13.4 pF for about 5 MHz with the pair's gm, and the nulling resistor to 2.4 kOhm, which puts the zero near the crossover. The margin is 75 deg to 84 deg over the corners in the sign-off run of the first transistor cut (commit aab60ac).

Noise at sense
--------------

The first cut read 2.40 uV rms at sense at typical (noise bench) against 2.2 uV. Splitting the noise by probe point showed 3.6 uV at rtop, which reaches the tap at 5/12, and 1.84 uV from the regulator itself. The vtoi pair of 360 um2 a device and its 120 um2 load each gave about half of the vtoi's flicker noise, and the regulator's pair and load about half each of its own. The vtoi pair was raised to 1600 um2 and its load lengthened to 10 um, and the regulator pair to 3120 um2 with a 10 um load at gm/ID 6. The noise is 1.51 uV to 1.94 uV over the corners in the sign-off run of the first transistor cut (commit aab60ac), highest at slow_hot.

The larger vtoi pair lowered the V-to-I phase margin to 48 deg at typical (vtoi_loop bench), through the added capacitance at the first stage's output. A nulling resistor of 7.9 kOhm, from a sweep of Cc and Rz, restored 69 deg to 82 deg over the corners.

Kick landing at fast_hot
------------------------

The first 12 pF kick capacitor landed pgate 3 mV past the diode's final Vsg at fast_hot, because the pMOS gate capacitance is lower in sleep than in inversion, so the charge-sharing ratio came out near 0.2 instead of 0.14. A 10 pF capacitor lands it 56 mV short at fast_hot and 200 mV short at slow_cold, at a cost of about 0.05 us of wake-up at slow_cold (1.25 us in the sign-off run of the first transistor cut). The kick capacitors were later moved onto vdd (see Kick capacitors on vss), which changes the landing to 48 mV to 178 mV short.

Regulator layout
----------------

The regulator is drawn by ``layout/return_regulator.py``, which places the kit's PCells and wires them with gdstk. The first builds met these faults in the kit's DRC deck and in the LVS match, each fixed in the script.

* One MIM may hold at most 5625 um2 (MIM.g), so the 95 um by 95 um Miller capacitor failed. It is drawn as two squares of 67.175 um (XCC1 and XCC2, 9025 um2 together), and the schematic lists both.
* The contacts of abutting ntap1 and ptap1 segments came 0.15 um apart at the ring corners (Cnt.b), because the PCells centre their contacts. The ring segments now keep a 0.3 um gap under continuous Metal1.
* ptap1 extends pSD only 0.03 um past Activ, so the gaps between ring segments broke pSD.b. pSD is drawn across the gaps.
* The load mirror's drain rails ended at the last gate finger instead of the last drain strip, which broke M2.c1 and left one drain open in LVS. The rails now run to the end of Activ.
* The two MIM top plates were 1.5 um apart and the TopMetal1 bus 1.3 um from them (TM1.b). They are now 2.2 um and 2.0 um apart.
* A PCell added twice gave two cells of one name, which the extraction could not read. Each parameter set is now made once.
* gdstk writes the build time into the GDS, so rebuilds differed byte by byte. The script writes a fixed timestamp.

The input pair is split into four units a side of ten 19.5 um fingers (XP1A to XP2D, 780 um at 4 um each side as before) in an ABBA/BAAB array, and the load mirror into four single-finger units a side, interdigitated ABBABAAB. The pair's centroids coincide, and the Metal2 ret and vss lines of the sink are 6 um wide against 0.5 um that the kit's current-density rule for Metal2 asks at 1 mA (the script prints both).

The kit's KLayout LVS deck (``make lvs-klayout``) first reported a mismatch on the same GDS. It extracts every ntap1 and ptap1 as a device between its tie and the well or substrate below it, with the tap's area and perimeter, and it keeps the dummies at the pair's row ends, whose bulk is the pair's well. The simulation netlist has neither. ``layout/lvs_netlist.py`` now writes the LVS netlist from the simulation netlist, with every device unchanged except that each bulk and rppd body sits on its well or substrate node, and with the taps and dummies added as drawn. The deck then reports a match, and ``make test`` runs it. The tap sizes are copied from the rings that the layout script draws, so a change of the rings must be copied into that table, or the deck reports a mismatch.

Wake kick on vref
-----------------

On a wake the vtoi tail node rose from about 0.2 V to 1.9 V, and the pair's gate pushed charge into vref. With the bench's 10 kOhm source vref moved by +118 mV at typical, and with 100 kOhm by +645 mV, where the wake took 3.84 us (cycle bench with ``rsource``). The loop follows vref, so the wake-up grew with the reference's source impedance. Three attempts were run, each at the four corners with 10 kOhm and 100 kOhm.

#. The pair's well was moved from vt to vdd. Most of the charge (5.8 pC) came through the gate's accumulation capacitance to a well that swung with vt, and 0.3 pC is left, the pair's inversion and overlap charge, which no pair of the same area avoids. The kick fell to 16 mV to 27 mV at 10 kOhm, but the wake at 100 kOhm was still 2.74 us to 2.86 us, so 47 kOhm was the highest source that held 2 us at every corner. The change was kept.
#. A hold switch was placed between vref and the pair's gate, and a follower charged the gate while the switch was open and was switched off at the end of the window (scratch deck with an ideal window of 0.8 us). The kick fell to about 4 mV, but the follower's input device gave its channel charge back to vref when it turned off, and the wake at 100 kOhm stayed near 2 us (1.88 us to 2.02 us). Dropped.
#. The follower stays on while the macro runs and only its output is switched, and a timer in power_control ends the window 0.25 us to 0.4 us after the pull. A 1 um hold switch cost 2.5 deg of V-to-I phase margin through its resistance, and a 4 um one put its own channel charge onto vref when it closed (wake 1.35 us to 1.42 us at 100 kOhm). A full-size dummy on the gate, driven in antiphase, returns that charge. In the sign-off run that ``.ci/run`` made on a clean clone of commit 0b37d16 (regulator extracted), the kick is 2.8 mV to 3.6 mV in magnitude over the corners with 10 kOhm and 100 kOhm, and the wake at 100 kOhm is at most 0.84 us. Kept.

The follower and the pair's tail are clamped in sleep, because floating nodes there made the sleep operating point diverge at the sf and cold ff crossings. The follower's tail is clamped to its output rather than to vss, which would have swung it 2.3 V on a wake and doubled the kick. The follower's 10 uA of quiescent current (20 uA since the sleep-entry fix below) cost about 0.7 deg of V-to-I phase margin at fast_hot. The sizing package has no budget entries for the follower and the timer, whose sizes are set in the netlist.

Kick capacitors on vss
----------------------

While the macro ran, the kick node rested at vss, so the 10 pF and 3 pF kick capacitors tied pgate and cgate to vss. Supply ripple then moved the mirror's Vsg, and the drive's supply rejection was 63 dB at 1 kHz and 3.6 dB at 1 MHz at typical (supply bench). A slow return of the kick node to vdd would have injected its charge into the diode branch, which the mirror copies tenfold into the drive. The capacitors now keep their bottom plates on vdd, their top plates are emptied to vss in sleep, and pMOS switches share them onto pgate and cgate on a wake and hold them there while running. A NOR of en and the kick drives the discharge switches, so pgate is never tied to vss through both switches. The 82 um kick square broke MIM.g, so the 10 pF capacitor is drawn as two 58 um squares. For the larger mirror it was later raised to 14.7 pF, as Kick capacitor for the larger mirror describes. In the same sign-off run the rejection at 1 MHz is 26.6 dB to 29.5 dB over the corners, and 14.5 dB to 16.1 dB at 10 MHz.

Model wake-up at slow_cold
--------------------------

This section describes the first model, whose parameters were fitted to the whole macro's wake that it was then compared with. The model of Model from block runs below replaced it.

The first model ramped the drive to its first peak and then settled it in two exponential modes fitted to the transistors' waveform from that peak on. It agreed with the transistors within 3.7% at typical and 1.2% at slow_hot, but missed the model_agreement limit at slow_cold, where the model settled in 0.81 us against the transistors' 0.96 us (16.0%, model bench in a scratch configuration with the regulator extracted). In that run, made before the sleep-entry change below, the transistors' drive sat 0.07% to 0.09% below its final value at 0.9 us, and a glitch of about 10 ns, when track rises and the hold switch closes on the V-to-I amplifier's input, carried it 0.13% below for a moment. That glitch set the transistors' wake-up at slow_cold, while the two modes alone stay inside the 0.1% band. The model now adds a release glitch, whose time, depth and recovery the bench measures against the settling fit after track rises. The model wake then follows the transistors within 3.7% at every corner.

At first the bench took the glitch on the side of 1 where the settling fit lay. At the crossing of ff at 85 C and 3.6 V with the capacitors at wcs (``make crossings``) the fit lay just below 1 while the transistors' drive lay above it, and the bench took a small dip there instead of the spike that set the transistors' wake-up. The model then settled in 0.64 us against 0.76 us (15.9%). The bench now takes the sample after track rises where the drive lies farthest from its settled value, and the model's wake-up follows the transistors within 2.3% at the four corners and the seven crossings (the fit replayed on the same transistor runs). The first model's wake run stepped at 1 ns at most, because its glitch was a function of its wake timer, which ngspice's step control did not see. At 5 ns the run stepped over it.

Sleep-entry kick on vref
------------------------

The hold switch that keeps the V-to-I pair's gate on vref was closed in sleep. When en fell, the pair's tail was clamped, and the pair's channel charge returned into vref through that switch. vref dipped by 41 mV at typical with a 10 kOhm source, and with 100 kOhm the next wake after a 0.2 us sleep took 1.84 us at slow_cold (scratch deck of the cycle bench with a short sleep, regulator extracted). track, which closes the hold switch, is now the NOR of enb and the running timer, so it is low in sleep. The switch opens two gate delays after en falls (the en inverter, then the NOR), while the 1 um tail clamp, driven by enb, has only begun to empty the tail, so most of the charge lands on the pair's own gate. The rest is the remaining dip. The follower restores that gate on the next wake, as it already did for the charge that the pair takes. In the same scratch decks, still with the 10 uA follower described below, the dip fell to 6.8 mV to 8.8 mV, and the rewake after a 0.2 us sleep at 100 kOhm to 0.76 us to 0.85 us at slow_cold and typical. The gate was then left floating in sleep. Over a 1 ms sleep it moved from 1.07 V to 1.19 V at fast_hot and stayed near 1.09 V at slow_cold, and the next wake took 0.62 us and 0.93 us. The cycle bench takes the sleep length as a parameter, and a project row holds the rewake after a 0.2 us sleep at 100 kOhm.

The floating gate brought two more failures, each fixed in turn. The gate is now held in sleep by a switched bleed (the second item).

#. The first wake after power-up started wherever the operating point had left the gate, 1.73 V to 2.48 V in the cycle bench against 1.07 V to 1.13 V after a sleep entry. With the follower's 10 uA tail that wake took 1.02 us at slow_cold, over the 1 us stretch row (sign-off run of the work tree with this change, regulator extracted). The follower's tail was doubled to 20 uA, which brought it to 0.97 us in a scratch run of the cycle deck, for 10 uA more quiescent current. The V-to-I phase margin at fast_hot stayed at 67.7 deg. Once the bleed below held the gate, the first wake no longer started far from vref, but the 20 uA tail was kept. After a short sleep the gate still sits about 0.1 V below vref, and the 10 uA tail was not run again with the bleed.
#. The next sign-off run of the work tree failed. In 9 of the 30 mismatch samples of the dc bench the sleep operating point did not converge, not even through ngspice's transient fallback. A bleed from vref now holds the gate in sleep. Four forms were run before the one that is kept, each in a sign-off run of the work tree unless said otherwise.

   * A pMOS of 0.3 um by 20 um with its gate on vss and its well on vdd conducted too little to hold the gate. The gate stayed about 0.08 V below vref over a 1 ms sleep at typical and slow_cold and rose 0.09 V above it at fast_hot (scratch deck), and the V-to-I loop bench's running operating point failed at typical ("trouble with node vref").
   * An nMOS of 0.3 um by 100 um gated by enb held the gate at vref, but its channel charge moved vref by -12.9 mV to -17.9 mV on a wake, over the wake_vref_kick row (scratch deck).
   * The same pMOS with its well on vref broke the running operating points of the return_loop, noise and supply benches at typical ("trouble with node vref").
   * A 1 MOhm rhigh resistor, always connected, let every operating point converge, but during a wake it loaded a 100 kOhm reference with the follower's error, and the wake at 100 kOhm grew to 1.10 us to 1.58 us.

   The kept form is the same 1 MOhm resistor with a small nMOS switch in series, closed only in sleep. In its sign-off run of the work tree every run of the sign-off converged without the transient fallback. The dip on vref on entering sleep is -6.5 mV to -10.7 mV with 10 kOhm, the kick on a wake 3.4 mV to 5.4 mV, and the wake at 100 kOhm 0.87 us to 1.22 us, against 0.84 us at worst before the change. The rewake after a 0.2 us sleep at 100 kOhm is 0.71 us to 1.04 us.

Model from block runs
---------------------

The model now takes every parameter from a run of one block at the corner, and is compared with the transistors on the first wake and on a rewake after 0.2 us of sleep. Its states follow the wake-up budget: the kick and the pull on pgate, the cascode bias on cgate, the V-to-I tail charging to the pair's turn-on, the Miller slew and the loop's settling, the hold timer and the release pulse. Five forms were run, each in scratch runs at the four corners with the block decks of ``model/blocks`` and the schematic netlists with the regulator extracted. The fourth is kept.

#. The first form had pgate, the kick, the pull, the V-to-I loop with a start delay and a slew rate, the detector and the timer. Its wake-up was 5.4% to 7.2% late and its rewake 14.8% to 15.9% late at typical, slow_hot and fast_hot, and the slow_cold run failed on the trip reading described below. The model held the drive at the follower's offset (+0.2%) until track rose, where the transistors' drive already lay inside the band. It also had no memory of the last run, so its rewake equalled its first wake, while the transistors' rewake is 7% to 9% faster.
#. A cgate state was added, with the cascodes' effect on the units taken from pgate's response to cgate at 1 kHz (1.5% to 2.1% per volt). The wake-up came to 3.9% to 5.8% late and the rewake to 13% to 15% late. An ac sweep of the mirror block then showed that the drive's response to cgate at low frequency is a displacement current through the cascodes' sources (13.7 pF to 15.3 pF), not the units' output conductance. That term brought the wake-up to -0.2% to +4.7%, but with a 3 mA pulse at the kick, which the transistors do not show, because the cascodes are still off while cgate falls. The term now acts only once the pull has ended.
#. The rewake's head start was traced to vtoi. On entering sleep fgate is clamped, the Miller node is pushed to -0.54 V through the Miller capacitor, and it recovers over microseconds. The vtoi block alone, with its tails held at their running current, starts its ramp 43 ns sooner after a 0.2 us sleep than after a long one at typical (scratch run of a first form of the vtoi wake deck, before commit 7531bd5). A memory state was added, its share and decay taken from the vtoi block's wakes after 0.1 us and 1 us of sleep. The model's wake-up then agreed within 4.5% and its rewake within 3.9% at the four corners. At the crossings, though, it missed by 15.4% at sf_cold_3v0 and 15.7% at ss_cold_3v0_bcs, late in its ramp in both (``make crossings`` started on commit 5817995).
#. The model charged the tail node at the tail's share of current, so its start grew as the inverse of that share, while the pgate line is still low in the first 0.2 us of a wake. Wakes of the vtoi block with the tails held at 0.4 to 2 times their current at typical (scratch runs of the vtoi wake deck on commit 8e9fe10) gave starts of 215 ns to 68 ns, which grow more slowly than the inverse. A fixed part plus a charged part was read with the full-current wake taken after a 5 us sleep, which still carried part of the memory, so the start at half the current came out at more than twice the start at full current at slow_cold and slow_hot and the fixed part was negative. The start now grows as a power of the current's share, read from two wakes after a long sleep, one at full current and one at half. The start at half the current is 1.66 to 1.77 times the start at full current over the four corners (powers of 0.73 to 0.82). This form is kept. In ``signoff sim`` runs of the model bench on commit 685c3a1 the model's wake-up is within 0.4% to 2.7% of the transistors' at the four corners, and its rewake within 0.5% to 2.6%.

These failures of the measurements were met on the way, each fixed in ``model/measure.py`` or ``model/blocks.py``.

* The detector's trip level could not be read from a DC sweep of power_control with en high, because the timer node has no DC path while the pull runs and the operating point did not converge. The trip is read from a slow ramp of rtop in a transient, at the moment the pull's ground current falls by half of the pull current.
* The first trip threshold took the ground current at the end of the ramp as its low level, which held the timer's switching current. At slow_cold it read 0.52 V against the true 0.98 V. The threshold is now half the pull current below the level before the ramp.
* At slow_hot the release pulse read from the largest excursion within 30 ns was the settling of the follower offset's step, and the pulse never returned to its level. The pulse is now the largest excursion within 15 ns, and its time constant is its area over its peak.
* With the planted fault stage_load_tenfold, rtop's starting level reached 30% of its final value, so a ramp read from the 30% point began on that level. The ramp is read from its 40% and 80% points, each the first crossing after its edge. The vtoi block then saved more than its whole start time after a 0.1 us sleep, because the clamp no longer emptied fgate, and such a saving is taken as the whole start time.
* The compiled model failed its operating point with not-a-number values. ngspice evaluates a device first with every node at 0 V, where the reference current divided by V(vref) had no value, and a squared logarithm's derivative had none at zero. The reference is now held at 0.1 V or more in that division, and the square is a product.

At the crossings (``make crossings`` on commit 685c3a1, the model against the transistors with the regulator extracted) the model meets the 15% of model_agreement and model_rewake_agreement at seven of the eight, with sf_cold_3v0 the closest at 12.8% on the first wake. At ss_cold_3v0_bcs it misses by 17.3% on the first wake and 17.7% on the rewake, early in both. There the resistors at bcs raise the drive to 1.12 mA at 3.0 V, so the wake's overshoot lifts the plate's top to 2.91 V and the drive stack leaves saturation. A scratch run with cgate probed showed cgate pulled 0.4 V up and then 0.1 V down as the drive pin swings, and the drive 0.2% below its settled value for 0.3 us after the hold switch closes. In an ac sweep of the mirror block at that crossing, cgate's coupling from the drive pin rises from 0.8 pF to 12 pF as the drive's headroom falls below about 0.3 V, because the cascodes enter triode. A fifth form coupled the drive pin into cgate through such a capacitance. It moved the four corners by under 1% and stopped with "timestep too small" at ss_cold_3v0_bcs, so it was dropped. The miss stands in the crossings record. At the four sign-off corners the drive's headroom at the overshoot's peak is 0.17 V to 0.27 V (cycle bench, ``signoff sim`` runs on commit 685c3a1), against 0.09 V at ss_cold_3v0_bcs.

A later reading of the block decks found two faults. The return_regulator deck fed the tap and the drive from ideal sources and repeated the Tian probe of the regulator_loop bench, and its crossing read 6.3 MHz at typical against the 5.2 MHz of that bench, which feeds the regulator through a kit pMOS mirror and an rppd tap string. The model now takes the return loop's crossing from the regulator_loop bench, and the deck measures only the tail's load on pgate and the regulator's own currents. (The model with the sink as a state, described in Model on cases it was not chosen on, no longer reads that crossing.) power_control's deck loaded sgate with 1 pF, where the sink's gate and the regulator's 13.4 pF Miller capacitor sit on it in the macro, so sgate is now loaded with 14 pF. In the sign-off run that ``.ci/run`` made on a clean clone of commit 69d47cf the model's wake-up is within 0.11% to 2.25% of the transistors' and its rewake within 0.38% to 3.16%. Three simplifications are left. The vtoi deck leaves the tap without the regulator's input pair on it, which loads only the tap and not the loop. The pgate kick's landing is read with the mirror alone on pgate. The pair's offset is taken against the deck's 1.2 V reference.

Layout of vtoi
--------------

vtoi is drawn by ``layout/vtoi.py`` with the primitives of ``layout/primitives.py``, which the regulator's script now shares. The twelve Rref units are placed BABABABBBAAB, the five below the tap (A) against the seven above it (B), with a dummy at each end of the string. Twelve places hold no pattern of five and seven with equal centroids, and this one leaves the two groups 1.714 um apart in x (the script prints it). The pair XP1 and XP2 sits in common centroid in its own well on vdd, with offset 0.000 um, and the hold switch beside its dummy. These faults were met on the way, each fixed in the script or the bench.

* Via2 cuts of neighbouring risers in the bus channel came closer than V2.b. The script's riser placement was changed until the kit's DRC deck passed.
* The first placement left no room for the Metal3 risers of rtop and vt. Each small device now gets at least 5 um of rail, room for three risers at M3.e.
* In the first routing fgate crossed the vref and vg lines, with 10.5 fF from fgate to vref in the extraction. In a scratch configuration of the whole macro at typical with only vtoi extracted, the wake at 100 kOhm grew from 0.87 us to 2.13 us, the rewake from 0.72 us to 1.54 us, and the kick on vref from 4.2 mV to 5.9 mV: fgate swings by volts on a wake, and vref is fed from 100 kOhm. vref and vg now run on Metal1 under a 5 um Metal2 shield on vss, with a vss Metal1 line between them and grounded Metal3 beside their risers. Two routings of that form were run in the same scratch configuration. The first brought the kick to 1.64 mV, and the kept second leaves 0.92 fF from vg to vref with the same kick.
* The vtoi_offset bench read a current with its ammeter the wrong way round, and two of its measurements shared a name. Both were fixed in the bench.

vtoi alone signs off (``signoff run signoff/vtoi.toml``, and again in the ``.ci/run`` on a clean clone of commit 4208cd3), but its stretch figure for the tap's error, -0.632 mV to +0.626 mV at 3 sigma, misses the 0.5 mV tap budget. It comes from the rppd units' own mismatch, about 0.21 mV of sigma at the tap, not from the placement. Meeting it needs about 1.5 times the resistor area. The row is a stretch row, which signoff prints and does not judge, and the whole macro's return accuracy rows are met.

Mirror matching
---------------

The mirror is drawn by ``layout/mirror.py``: the 4 diode units and the 40 drive units in five rows, with the bias halves and the pgate copies in the middle row and dummies at every row's ends, so that the drive group, each bias output and the pgate copies share the diode group's centroid (offset 0.000 um, printed by the script). The cascodes sit in rows of their own, and the drive line is 3.00 um of Metal2, 0.367 mA/um against the kit's 2 mA/um for Metal2 at 1.1 mA, which asks 0.55 um.

The first drawn mirror had units of 240 um by 2 um in 12 fingers, and its own sign-off missed its row: 3 sigma of the drive ratio reached +0.577% at slow_cold, against the 0.55% budget (extracted). A 300-sample schematic run at slow_cold gave a sigma of 0.187%, so the miss was the units' area, not the drawing. Three unit sizes were run, 300 mismatch samples each on the schematic at slow_cold:

#. 300 um by 2.5 um: sigma 0.134%. Kept.
#. 190 um by 2.5 um: sigma 0.154%, and pgate 36 mV lower, which takes headroom from the drive.
#. 360 um by 3 um: sigma 0.122%, with 2.25 times the gate area of the first, and so 2.25 times its capacitance on pgate.

With the kept units the drawn mirror alone signs off (``signoff run signoff/mirror.toml``, extracted, with the same figures in the ``.ci/run`` on a clean clone of commit 4208cd3): mean plus and minus 3 sigma lie within -0.300% to +0.311% at typical, -0.334% to +0.339% at slow_cold, -0.260% to +0.265% at slow_hot and -0.262% to +0.282% at fast_hot. The planted fault that puts one drive unit's gate on cgate is caught by LVS.

Kick capacitor for the larger mirror
------------------------------------

The larger units raised pgate's capacitance from 67 pF to 101 pF, so the 10 pF kick capacitor of Kick capacitors on vss landed pgate further short. It is now 14.7 pF, two 70 um squares for MIM.g, at the same sharing ratio. The wake-up grew all the same, because pgate settles through the diode's gm with the time constant Cp/gm, which grew with the gate. In ``signoff sim`` runs of the cycle bench on the work tree that became commits 61f75a8 and 7a91311, with the regulator extracted and the other blocks as schematics, the wake went from 0.776 us to 0.928 us at typical and from 0.959 us to 1.107 us at slow_cold. It stays well within the 2 us limit, but the 1 us stretch row is now missed at slow_hot and slow_cold, and with all four blocks extracted also at typical (1.004 us in the sign-off run of 2f9cedf). The model's power_control deck let the pull run alone for about 0.6 us, from the en edge at 3 us to rtop's ramp at 3.6 us, and on the larger pgate the pull had not settled by then, so the ramps now start at 4 us.

Layout of power_control
-----------------------

power_control is drawn by ``layout/power_control.py`` in one row of devices under a routing channel, with the kick and timer capacitors below the channel. Each device taller than the row is drawn in an even number of fingers no taller than 6 um, more fingers than the netlist lists, which the LVS merges into the netlist's device. Only two capacitors fit under the switches: the share and discharge switches of pgate sit 15.8 um and 17.0 um from XKP2 and those of cgate 18.9 um and 15.8 um from XKC, while XKP1, the second half of pgate's kick capacitor on the same node, lies beyond XKP2, 67.5 um from the share switch (the script prints each distance). Two faults were met in its own sign-off.

* The bench's first run failed on a vector it had not saved. It now saves vdd beside the supply's current.
* signoff took the sleep current, about 0.002 uA, for a figure that lacks its unit's prefix. The configuration lists that figure as printed in uA.

In its own sign-off (``signoff run signoff/power_control.toml``, extracted, in the ``.ci/run`` on a clean clone of commit 4208cd3, after the kick capacitor's change) the sleep current at fast_hot is 0.00163 uA against the quarter of the macro's 1 uA.

Whole macro on four extracted blocks
------------------------------------

The first sign-off run of the whole macro with all four blocks extracted (``signoff run signoff/runhallbias.toml`` on the work tree of commit ca51ed4) failed in two places.

* The model bench stopped at slow_cold, because the mirror block's sleep current read -6.9e-13 A and the model's leakage parameter may not be negative. ngspice resolves a branch current only to its abstol, 1 pA by default, so that reading is a leakage too small to resolve, not a current back into the supply. The block runs now take a sleep current that lies below zero by no more than 1 pA as 0 A and print that they did, and fail on a larger negative one. In a ``signoff sim`` run of the model bench at slow_cold on the sources of commit 5a14bda the model then agreed within 3.34% on the wake and 3.87% on the rewake. That rule was replaced later, as Model on cases it was not chosen on describes.
* The planted faults tap_one_unit_high and stage_load_tenfold were not caught, because they patched only vtoi's schematic, and the run now simulates the extraction of the drawn vtoi. Each patch now makes the same change in the schematic and in ``layout/vtoi.py``, and the fault rebuilds vtoi's layout before its run.

The second run (``signoff run signoff/runhallbias.toml`` on commit fcbb9e6) caught both faults and met every specification row, but the model missed both of its rows at slow_hot: it was 15.05% early on the wake (0.968 us against the transistors' 1.140 us) and 19.04% early on the rewake, and it was 7% to 11% early at typical and fast_hot. Its waveforms showed why. In the transistors pgate went on falling for about 40 ns after rtop passed the detector's trip, so the pull left pgate 27 mV below its settled level and the drive 25% high, which then settled with pgate's Cp/gm of about 0.1 us. The model ended the pull as rtop passed the trip, so its drive overshot only 6%. The trip is read on a slow ramp of rtop, which hides the detector's delay, and the drawn power_control adds its wires' capacitance to the detector's inverters. A scratch copy of the power_control block deck at slow_hot, with rtop ramped at 5 V/us, put the pull's end 38 ns behind rtop's crossing of the trip. The power_control block deck now ends with a second wake in which rtop ramps from 0 V at 5 V/us, about the V-to-I's slew on a wake, and its run reads detector_delay, the pull's end behind the crossing of the slow ramp's trip. The model sees rtop through a first-order lag of that time constant, which puts the pull's end the same delay behind rtop on a ramp. In a ``signoff sim`` run of the model bench at slow_hot (commit 2f9cedf) detector_delay read 38.1 ns, and the model agreed within 3.54% on the wake and 4.38% on the rewake.

The third run of the whole macro (``signoff run signoff/runhallbias.toml`` on commit 2f9cedf) ended in SIGNOFF PASS with every binding and project row met and both faults caught. The model agreed within 0.17% to 3.54% on the wake and 0.01% to 4.38% on the rewake over the four corners, and detector_delay read 31.8 ns to 38.1 ns.

Crossings on four extracted blocks
----------------------------------

``make crossings`` on the sources of commit 2f9cedf ran every bench at the eight crossings. The five runs that began after 03:42 UTC read the netlists of commit 4208cd3, which differ from 2f9cedf only in comments. Two faults were met.

* The script stopped before writing its record, because signoff sim now closes with "Configured netlists" where it named the schematic cells before. The record's sentence on the netlists now reads the configuration's layout keys for that form, and the record was written from the same runs by the script's own writer.
* The model bench stopped at two crossings. At ss_cold_3v6_wcs the mirror block's sleep current read -3.6 pA, beyond the 1 pA that is taken as zero, so the block run failed as it is meant to on a current out of the block. At ss_hot_3v0_reswcs the vtoi block's deck hung in ngspice's gmin stepping for its operating point and the bench reached its 30-minute time-out. Both were fixed later, as Model on cases it was not chosen on describes.

At the other six crossings the model agrees within 7.2% on the wake and 5.6% on the rewake. At ss_cold_3v0_bcs it is 5.6% early. It was 17.3% early in the crossings of commit 685c3a1, which had only the regulator extracted, the smaller mirror and no detector delay, so these runs do not tell how much of the gain comes from the delay alone.

Model on cases it was not chosen on
-----------------------------------

The review of the predicting model (DR32 to DR36 in the design review) ran the model against the transistors on cases that no block run and neither of its two comparisons use, and it missed by up to 134%. The model bench now runs five more cases at every corner, each against the transistors at the same corner: en ramped over 20 us, the reference fed from 100 kOhm, plate arms of 2.0 kOhm, the peak drive of the first wake and the quiescent current after a +10% step of the reference. The wake, the rewake, the reference step and the ramp share one transistor run of 36 us, and the other two cases are a wake each, because each changes the fixture. Before any form was run against these cases, its new parameters were taken from block runs.

The forms below were each run against all five cases and the wake and rewake, in scratch runs of the model bench's cases on the extracted cells of the sign-off run of 2f9cedf, so the kept form was chosen on these cases too. The crossings, which no form was run against, are the out-of-sample check.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Form
     - Change
     - Cases run, and the worst difference from the transistors
   * - 0
     - The model of commit c960ec3: en read against vdd/2 through a tanh 50 mV wide, ret held by an ideal integrator through 1 S, the block currents scaled by V(vref)/Rref, no charge drawn from vref.
     - All four corners. Ramp +169.5% (slow_cold, 1.895 us against 0.703 us), source -11.7% and headroom -13.9% (slow_hot), peak -4.9% (slow_cold), reference -6.0%. The model's ret never rose above 0.50 V, where the transistors' reached 0.76 V to 0.84 V.
   * - 1
     - en through a state that follows the en buffer's DC transfer, the pull at its own threshold, ret held by a sink whose gate moves through the Miller capacitor and is preset by the replica, the block currents scaled by the vtoi run's reference current, and vref's charges from the vtoi runs.
     - Typical only. Ramp -49.6%, every other case within 1.2%. The V-to-I amplifier started at the en buffer's threshold, while its clamps on enb hold it until en is about 40 mV higher.
   * - 2
     - Form 1, with vtoi, the timer, sgate and ret released at a third threshold, where enb's clamp lets fgate rise.
     - Typical, slow_hot and fast_hot. Ramp -11.7% at worst, headroom -13.2% at slow_hot. While en passed the en buffer's threshold slowly, the kick capacitor was emptied and shared at once, which pumped pgate down and lifted ret to 2 V.
   * - 3
     - Form 2, with the kick on a squared edge of the en buffer's state.
     - The same corners. Ramp +13.0% at typical, +7.0% at fast_hot.
   * - 4
     - Form 3, with the pgate and cgate clamps on the same squared edge, because their pMOS turn off near the point where the kick's inverter chain switches. The en buffer's thresholds are read on a 40 us ramp of en (see below).
     - The same corners, then slow_cold. Ramp +11.3% at slow_cold and within 2.0% at the other corners, source within 2.9%, peak within 3.5%, reference within 0.14%, headroom -13.1% at slow_hot.

Form 4 is kept. The headroom case is its closest figure. At slow_hot with plate arms of 2.0 kOhm the plate's top settles at 2.70 V, 0.30 V under the supply, and in the transistors the drive's units sit near triode while their drains recover over about 0.5 us after the overshoot. The model's drive falls near the supply as a function of the drive pin alone, with no memory of the cascodes' drains. That part of DR33's fix, the drive's compliance following the cascodes' Vds with the mirror's capacitance, is not built.

These faults of the block runs were met on the way, each fixed in its deck or in ``model/blocks.py``.

* A DC sweep of en through power_control stopped in ngspice's gmin stepping at slow_cold where the pull switches. The en buffer's thresholds are now read on a ramp of en from 40% to 60% of vdd over 40 us, ten times slower than the 20 us ramp of the bench's case, whose thresholds lay within 3.1 mV of the DC sweep's at typical, slow_hot and fast_hot.
* In power_control's transient the replica had not settled sgate by the end of the pull, so sgate's preset level is read at the top of that ramp, where the pull has run for about 20 us. The replica's copy of the drive is read from sgate's slope while sgate lies below the replica's turn-on, in the transient with its 14 pF on sgate.
* The first stage's largest current was read from a tap swept 0.3 V either side of sense, where its output had not levelled, and came out 3.6% low on a known tanh stage. The sweep now spans 0.5 V either side, and the measurement fails unless the output's slope at both ends is under a tenth of its steepest.
* The sink's coupling to ret read 6.5 pF, because the first stage's current followed sense, which the deck ties to ret. The deck now holds sense still while it drives ret, and reads 13.7 pF at typical.

The two stops of the model bench at the crossings of commit 2f9cedf were analysed and fixed before the crossings were run again.

* At ss_cold_3v6_wcs the mirror's sleep current read -3.6 pA. It read the same with abstol and gmin at 1 fA, so it is not the solver's resolution but a net current out of the mirror's supply in the kit's device models. The block runs now keep a negative sleep current as it is, print that they did, and fail only below -1 nA, a thousandth of the specification's 1 uA power-down limit, where the deck must be wrong. The model's sleep currents accept values down to -1 nA.
* At ss_hot_3v0_reswcs the vtoi deck's operating points reported a singular matrix at two nodes of the bleed resistor's string, which carries no current with the bleed switch open, and each sat in gmin stepping for minutes. The deck now shunts every node with 1 TOhm (about 1 pA at vref), and its run finishes in about 2 minutes at that crossing.

The crossings record was made by ``make crossings`` on commit 5911f77, with the model of form 4 and the four blocks extracted. That commit and the two after it (6acc580 and dc27bc9) were made on a machine that was shut down before they landed, so they are not in the history, and their sources were committed again as 6035ac8. The released sources differ from those of 5911f77 in four ways. power_control's deck steps rtop to its running 1.2 V after the slow ramp, which a rerun at ss_cold_3v6_wcs showed leaves that crossing's figures as they were. power_control's running current is read at the end of the deck's last wake (below), which enters only the quiescent figures. The dc bench shunts every node by 1 TOhm, which moves its drive error by about 0.002%. The model bench is allowed an hour a corner. So the record's settling and peak figures stand for the release. The model agrees within 6.0% on the wake and 5.9% on the rewake, both at ss_cold_3v0_bcs, where the model of the crossings of 2f9cedf, without the sink, was within 5.6% and 5.4%. The record shows two misses of project rows.

* At ss_cold_3v0_bcs the ramp case is 15.7% off, the model late. A ``signoff sim`` run of the model bench at that crossing on the sources of 6035ac8, four blocks extracted, gave the transistor runs, and the model's main case was then run from that run's parameters outside the bench, because the bench overran its time-out (see below). It read 6.0% on the wake, 5.9% on the rewake and 15.7% on the ramp, as in the record. On the ramp, en passes the en buffer's threshold (0.471 of vdd) 0.58 us before it crosses vdd/2. The transistors' drive stays below 20 uA until 0.2 us before the crossing and then rises from 0.12 mA to 1.05 mA in 120 ns. The model's drive reaches 0.12 mA 80 ns earlier and then takes 280 ns to reach 1.0 mA, so it peaks 0.1 us later and settles at 0.672 us against 0.581 us. The model's pull builds up too slowly on a slow en at this crossing. Which part of power_control gives the transistors' steep rise has not been found, and the miss stands.
* At ss_cold_3v6_wcs the quiescent current after the reference step was 6.3% off, and the quiescent current before it 6.8% off, 19.6 uA high. power_control's running current read 25.6 uA there against 2.9 uA to 6.9 uA at the other crossings. A first guess was that the deck held rtop at the end of its slow ramp, 1.1 V, only 30 mV above that crossing's detector trip of 1.07 V, so commit 6acc580 stepped rtop to its running 1.2 V before the window. A rerun of the model bench at that crossing read the same 25.6 uA and the same 6.3%. Its waveform showed the cause. At that crossing the trip comes late on the slow ramp, so track rises only at 7.31 us, and power_control's supply current is still 112 uA at 7.5 us and settles to 6.9 uA only by 7.8 us, inside the window of 7.5 us to 7.95 us in which the running current was averaged. The running current is now averaged over the last 0.45 us of the deck's last wake, where track rises by 15.8 us at that crossing and the current is within 1% of its end value only from 16.5 us, the window's start, and within 0.1% by 16.7 us, so the window reads 0.05% high there. At the four corners of the sign-off run of 99d142f it is within 1% by 16.3 us. A window that starts later would leave more margin at that crossing and is not made yet. It reads 5.98 uA there, and 4.624 uA at typical and 3.953 uA at ss_cold_3v0_bcs, as the old window read at those two. In a ``signoff sim`` run at that crossing on the sources of 6035ac8, with the model's main case run from that run's parameters as above, the quiescent current after the reference step is 0.13% off and before it 0.002%. The crossings record, from 5911f77, still shows the 6.3%.

Two points stay open. On the ramp case the model's ret peaks at 1.1 V to 1.7 V at the fast crossings, where the transistors' peaks at 0.66 V to 0.95 V (crossings record of 5911f77). On the rewake after 0.2 us of sleep the model's ret peaks at 0.72 V to 0.81 V against the transistors' 0.58 V to 0.62 V at the four corners (sign-off run of 99d142f). Neither cause has been analysed, and neither moves a row. A first candidate for the rewake is that the model empties sgate in sleep within the inner nodes' 10 ns, so each wake starts from the same state.

A clean-clone run of ``.ci/run`` on commit 6acc580 (not in the history, see above) stopped in ``make layout``, where KLayout failed to make a mirror PCell because the kit's PCell library could not find ``/tmp/bondpad_code_pre.py``. Two other clones were building their layouts at the same moment, and the kit's library writes that file at start-up, so KLayout runs started together on one machine can fail each other. The run was repeated with no other layout build running.

The first clean-clone ``.ci/run`` on 6035ac8 ended in SIGNOFF FAIL on two runs that did not finish. The model bench's runs took 1490 s to 1540 s of CPU at the two corners where they finished, against 946 s to 1111 s in the clean-clone run of dc27bc9 on an earlier machine. With every core busy, because ``make average-current`` and, for its first ten minutes, the crossings shared the machine, the bench overran signoff's time-out of 30 minutes at typical and slow_cold. The bench is now allowed 60 minutes a corner. In the clean-clone run of 99d142f, with no other job on the machine, it took 1661 s to 1826 s of CPU. A first change set 20 minutes, on the reading that signoff triples it. signoff multiplies a run's minutes only by a top-level patience, which the project does not set, so that change would have shortened the time-out. A read of the change found it before its CI run ended, and that run was stopped. In the same run the dc bench's transient at fast_hot, mismatch sample 28, ran past 30 minutes where the other samples took about 2 minutes, and run alone it was still stepping after 15 minutes. With every node shunted by 1 TOhm, as the vtoi block deck already was, it finished in 71 s, and the dc bench now carries that shunt. At fast_hot the shunt moved the drive error by about 0.002% and the return error by 0.3 uV (nominal and six samples compared). The clean-clone run of dc27bc9 had finished that sample, so the stall seems to depend on the machine.

The average-current record was made by ``make average-current`` on 6acc580. Its model differs from the released one only in the window of power_control's running current, which at typical reads 4.6245 uA with the old window and 4.6244 uA with the new one (both windows read from power_control's block run in a ``signoff sim`` run of the model bench at typical on the sources of 6035ac8), so the record stands for the release. A rerun on 6035ac8 overran the model bench's time-out of 30 minutes at two windows while it shared the machine with CI and was stopped.
