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

The first return regulator had a phase margin of 33 deg at 9.9 MHz at typical (return_loop bench). The load mirror, with 800 um2 devices at 30 uA, has its pole near 8 MHz, and the unity-gain frequency sat above it. The Miller capacitor was raised to 13.4 pF for about 5 MHz with the pair's gm, and the nulling resistor to 2.4 kOhm, which puts the zero near the crossover. The margin is 75 deg to 84 deg over the corners in the sign-off run of 2026-12-24.

Noise at sense
--------------

The first cut read 2.40 uV rms at sense at typical (noise bench) against 2.2 uV. Splitting the noise by probe point showed 3.6 uV at rtop, which reaches the tap at 5/12, and 1.84 uV from the regulator itself. The vtoi pair of 360 um2 a device and its 120 um2 load each gave about half of the vtoi's flicker noise, and the regulator's pair and load about half each of its own. The vtoi pair was raised to 1600 um2 and its load lengthened to 10 um, and the regulator pair to 3120 um2 with a 10 um load at gm/ID 6. The noise is 1.51 uV to 1.94 uV over the corners in the sign-off run of 2026-12-24, highest at slow_hot.

The larger vtoi pair lowered the V-to-I phase margin to 48 deg at typical (vtoi_loop bench), through the added capacitance at the first stage's output. A nulling resistor of 7.9 kOhm, from a sweep of Cc and Rz, restored 69 deg to 82 deg over the corners.

Kick landing at fast_hot
------------------------

The first 12 pF kick capacitor landed pgate 3 mV past the diode's final Vsg at fast_hot, because the pMOS gate capacitance is lower in sleep than in inversion, so the charge-sharing ratio came out near 0.2 instead of 0.14. A 10 pF capacitor lands it 56 mV short at fast_hot and 200 mV short at slow_cold, at a cost of about 0.05 us of wake-up at slow_cold (1.25 us in the sign-off run of 2026-12-24).
