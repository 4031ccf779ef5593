// runhallbias behavioural model

`include "constants.vams"
`include "disciplines.vams"

module runhallbias(vdd, vss, vssr, vref, en, drive, ret, sense, bias1, bias2, bias3, bias4);
  inout vdd, vss, vssr, vref, en, drive, ret, sense, bias1, bias2, bias3, bias4;
  electrical vdd, vss, vssr, vref, en, drive, ret, sense, bias1, bias2, bias3, bias4;

  // gate lines and their kick capacitors, as Vsg
  electrical vsg, pgate_share, cascode, cgate_share;
  // V-to-I amplifier: tail node, Miller memory, Miller integrator and rtop
  electrical tail, memory, miller, rtop;
  // detector's lagged view of rtop, hold timer and release pulse
  electrical detector, hold_timer, pulse;
  // en buffer's output, the pull's enable and the release of enb's clamps, each a state with a short edge
  electrical awake_state, enable_state, release_state;
  // sink gate, and the charges that the wake and the hold switch draw from vref
  electrical sgate, wake_charge_state, wake_return_state, track_charge_state;

  // mirror block
  parameter real diode_is = 15e-6 from (0:inf);            // diode sweep: specific current
  parameter real diode_vt = 0.6 from (-inf:inf);           // diode sweep: threshold (V)
  parameter real diode_n = 1.1 from (0:inf);               // diode sweep: slope factor
  parameter real drive_ratio = 10 from (0:inf);            // drive over the diode current
  parameter real bias_ratio1 = 0.1 from [0:inf);           // each bias output over the diode current
  parameter real bias_ratio2 = 0.1 from [0:inf);
  parameter real bias_ratio3 = 0.1 from [0:inf);
  parameter real bias_ratio4 = 0.1 from [0:inf);
  parameter real pgate_capacitance = 66e-12 from (0:inf);  // pgate admittance of mirror, vtoi and regulator
  parameter real cascode_capacitance = 4e-12 from (0:inf); // cgate admittance, imaginary part
  parameter real cascode_conductance = 70e-6 from (0:inf); // cgate admittance, real part
  parameter real cascode_threshold = 0.5 from (-inf:inf);  // cgate's settled Vsg against the diode current,
  parameter real cascode_overdrive = 0.26 from (-inf:inf); // as threshold, overdrive times root
  parameter real cascode_drop = 0.31 from (-inf:inf);      // and resistor drop times the current's share
  parameter real cascode_gain = 0.02 from [0:inf);         // pgate's response to cgate: units' share per volt
  parameter real cascode_coupling = 14e-12 from [0:inf);   // drive's response to cgate: displacement
  parameter real compliance = 0.04 from (0:inf);           // drive's fall near the supply (V)
  parameter real mirror_current = 60e-6 from [0:inf);      // cascode bias branches, running
  parameter real mirror_sleep = 1e-9 from [-1e-9:inf);     // leakage with the gate lines clamped

  // vtoi block
  parameter real rref = 12e3 from (0:inf);                 // rtop over the Rref current
  parameter real reference_current = 100e-6 from (0:inf);  // Rref current at the 1.2 V reference, which every pgate copy follows
  parameter real pair_offset = 0 from [-0.1:0.1];          // rtop less vref, running (V)
  parameter real follower_offset = 0 from [-0.1:0.1];      // rtop with the follower on the pair's gate, less running (V)
  parameter real tap_ratio = 0.41667 from (0:1);           // tap over rtop
  parameter real loop_unity_gain = 7e6 from (0:inf);       // V-to-I loop gain crossing (Hz)
  parameter real loop_phase_margin = 75 from (0:90);       // V-to-I loop phase margin (deg)
  parameter real release_step = 0 from [-0.1:0.1];         // drive's pulse as the hold switch closes, share of the drive
  parameter real release_time = 3e-9 from (0:inf);         // that pulse's decay to 1/e
  parameter real vtoi_current = 80e-6 from [0:inf);        // tails and second stage, running
  parameter real wake_charge = 0 from [-1e-9:1e-9];        // charge drawn from vref on a wake, first part (C)
  parameter real wake_charge_time = 50e-9 from (0:inf);    // that charge's time constant
  parameter real wake_return = 0 from [-1e-9:1e-9];        // second part of that charge, drawn when positive (C)
  parameter real wake_return_time = 300e-9 from (0:inf);   // that charge's time constant
  parameter real track_charge = 0 from [-1e-9:1e-9];       // charge drawn from vref as the hold switch closes (C)
  parameter real track_charge_time = 10e-9 from (0:inf);   // that charge's time constant

  // vtoi wakes with the tails at their running current
  parameter real start_level = 0.12 from [0:inf);          // rtop with fgate lifted by the second stage's load (V)
  parameter real start_time = 100e-9 from (0:inf);         // wake to the start of rtop's ramp, tails at their running current
  parameter real start_exponent = 1 from [0:3];            // that start at half the current, as a power of two
  parameter real slew_rate = 6e6 from (0:inf);             // rtop's ramp (V/s)
  parameter real memory_share = 0 from [0:1];              // start time saved on a wake straight after running
  parameter real memory_time = 1e-6 from (0:inf);          // that saving's decay in sleep
  parameter real vtoi_sleep = 1e-9 from [-1e-9:inf);       // leakage in sleep

  // power_control block with the mirror as load
  parameter real en_threshold = 0.5 from (0:1);            // en at which the en buffer's output crosses vdd/2, share of vdd
  parameter real en_width = 0.005 from (0:inf);            // that crossing's 10% to 90% span over 2.197 (V)
  parameter real pull_threshold = 0.5 from (0:1);          // en at which the pull turns on with rtop at 0 V, share of vdd
  parameter real pull_width = 0.005 from (0:inf);          // that turn-on's 10% to 90% span over 2.197 (V)
  parameter real release_threshold = 0.5 from (0:1);       // en at which enb's clamp lets fgate rise, share of vdd
  parameter real release_width = 0.005 from (0:inf);       // that release's 10% to 90% span over 2.197 (V)
  parameter real kick_capacitance = 14e-12 from (0:inf);   // pgate's landing after the kick
  parameter real cascode_kick_capacitance = 2e-12 from (0:inf); // cgate's landing after the kick
  parameter real kick_time = 30e-9 from (0:inf);           // en edge to pgate's landing
  parameter real pull_conductance = 35e-6 from (0:inf);    // pull current over pgate's voltage
  parameter real detector_trip = 0.9 from (0:inf);         // rtop at which the pull ends (V)
  parameter real detector_delay = 30e-9 from (0:inf);      // pull's end behind the trip, rtop ramping at a wake's slew
  parameter real detector_width = 0.02 from (0:inf);       // rtop's span from 90% to 10% of the pull over 2.197 (V)
  parameter real preset_share = 0.01 from [0:inf);         // sink replica's pgate copy over the drive
  parameter real replica_scale = 0.01 from (0:inf);        // sink replica's current over the sink's at the same gate
  parameter real hold_time = 0.4e-6 from (0:inf);          // pull's end to track, timer at its running current
  parameter real clamp_time = 20e-9 from (0:inf);          // pgate's return to vdd in sleep, to 1/e
  parameter real control_current = 5e-6 from [0:inf);      // detector pull-up and timer, running
  parameter real control_sleep = 1e-9 from [-1e-9:inf);    // leakage in sleep

  // return_regulator block
  parameter real sink_is = 1e-3 from (0:inf);              // sink at ret = 0.5 V: specific current
  parameter real sink_vt = 0.5 from (-inf:inf);            // threshold (V)
  parameter real sink_n = 1.2 from (0:inf);                // slope factor
  parameter real miller_capacitance = 13e-12 from (0:inf); // sgate to ret
  parameter real sgate_capacitance = 1e-12 from (0:inf);   // sgate to vss
  parameter real stage_gm = 400e-6 from (0:inf);           // first stage's transconductance into sgate, running
  parameter real stage_current = 60e-6 from (0:inf);       // first stage's largest output current, running
  parameter real regulator_current = 60e-6 from [0:inf);   // tail, running
  parameter real regulator_sleep = 1e-9 from [-1e-9:inf);  // leakage in sleep

  // model constants, each set by the reason beside it rather than a block run
  parameter real edge_time = 1e-9 from (0:inf);            // edges of the three en states, short against the kick
  parameter real reset_time = 10e-9 from (0:inf);          // sleep clamps of the inner nodes, short against a 0.2 us sleep
  parameter real switching = 0.02 from (0:inf);            // switching width of the kick, tail and timer states
  parameter real ret_clamp = 1e3 from (0:inf);             // ret's sleep clamp, which sets only ret's level in sleep (Ohm)

  real supply, ut, awake, kick, enabled, released, law, ratio, settled, factor, detected, pull, on, track;
  real share, clamp, follower, crossing, pole, integrator, target, rate, copy, sink, preset;

  analog function real saturate;
    input x;
    real x;
    begin
      // tanh, held where its exponentials stay finite
      saturate = tanh(min(max(x, -20), 20));
    end
  endfunction

  analog function real step;
    input x, width;
    real x, width;
    begin
      step = 0.5*(1 + saturate(x/width));
    end
  endfunction

  analog function real diode;
    input v, specific, threshold, slope, ut;
    real v, specific, threshold, slope, ut, x, y;
    begin
      x = (v - threshold)/(2*slope*ut);
      if (x > 40)
        y = x;
      else
        y = ln(1 + exp(x));
      diode = specific*y*y;
    end
  endfunction

  analog begin
    supply = V(vdd, vss);
    ut = $vt;

    // follow the en buffer's DC transfer, the pull's turn-on and the release of enb's clamps, each within a short edge
    I(awake_state) <+ 1e-12*ddt(V(awake_state));
    I(awake_state) <+ 1e-12*(V(awake_state) - step(V(en, vss) - en_threshold*supply, en_width))/edge_time;
    I(enable_state) <+ 1e-12*ddt(V(enable_state));
    I(enable_state) <+ 1e-12*(V(enable_state) - step(V(en, vss) - pull_threshold*supply, pull_width))/edge_time;
    I(release_state) <+ 1e-12*ddt(V(release_state));
    I(release_state) <+ 1e-12*(V(release_state) - step(V(en, vss) - release_threshold*supply, release_width))/edge_time;
    awake = min(max(V(awake_state), 0), 1);
    enabled = min(max(V(enable_state), 0), 1);
    released = min(max(V(release_state), 0), 1);

    // take the diode's current and its share of the reference current, which every pgate copy follows
    law = diode(V(vsg), diode_is, diode_vt, diode_n, ut);
    ratio = law/reference_current;

    // raise the cascoded units' current while cgate's Vsg lies above its settled value
    settled = cascode_threshold + cascode_overdrive*sqrt(max(ratio, 0)) + cascode_drop*ratio;
    factor = 1 + awake*cascode_gain*(V(cascode) - settled);

    // end the pull once rtop passes the detector's trip, seen through a lag that puts the
    // pull's end the detector's delay behind rtop on a ramp
    I(detector) <+ 1e-12*ddt(V(detector));
    I(detector) <+ 1e-12*(V(detector) - V(rtop))/detector_delay;
    detected = step(V(detector) - detector_trip, detector_width);
    pull = awake*enabled*(1 - detected);

    // share the kick capacitor, emptied in sleep, onto pgate on a wake and keep it there
    // The kick's inverter chain squares the en buffer's edge, so that the capacitor is never
    // emptied and shared at once while en passes the threshold slowly. The clamps' pMOS turn
    // off near the same point of that edge, so they take the squared edge too.
    kick = step(awake - 0.5, switching);
    share = kick_capacitance*pgate_capacitance/(kick_capacitance + pgate_capacitance)/(0.25*kick_time);
    I(pgate_share) <+ kick_capacitance*ddt(V(pgate_share));
    I(pgate_share) <+ kick*share*(V(pgate_share) - V(vsg));
    I(pgate_share) <+ -(1 - kick)*kick_capacitance/reset_time*(supply - V(pgate_share));

    // charge pgate with the diode against the follower and the pull, clamped to vdd in sleep
    clamp = pgate_capacitance/clamp_time;
    follower = max(V(rtop), 0)/rref;
    I(vsg) <+ pgate_capacitance*ddt(V(vsg));
    I(vsg) <+ law*factor - follower - pull*pull_conductance*(supply - V(vsg));
    I(vsg) <+ -kick*share*(V(pgate_share) - V(vsg));
    I(vsg) <+ (1 - kick)*clamp*V(vsg);

    // settle cgate behind the diode through the cascode bias generator, kicked like pgate
    I(cascode) <+ cascode_capacitance*ddt(V(cascode));
    I(cascode) <+ awake*cascode_conductance*(V(cascode) - settled);
    I(cascode) <+ -kick*cascode_kick_capacitance/(0.25*kick_time)*(V(cgate_share) - V(cascode));
    I(cascode) <+ (1 - kick)*cascode_capacitance/clamp_time*V(cascode);
    I(cgate_share) <+ cascode_kick_capacitance*ddt(V(cgate_share));
    I(cgate_share) <+ kick*cascode_kick_capacitance/(0.25*kick_time)*(V(cgate_share) - V(cascode));
    I(cgate_share) <+ -(1 - kick)*cascode_kick_capacitance/reset_time*(supply - V(cgate_share));

    // charge the V-to-I tail node at the tail's share of current to the pair's turn-on, sooner
    // while the Miller capacitor still holds charge from the last run
    I(tail) <+ 1e-12*ddt(V(tail));
    I(tail) <+ -1e-12*released*pow(max(ratio, 1e-6), start_exponent)/start_time*saturate((2 - V(tail))/switching);
    I(tail) <+ 1e-12*(1 - released)*V(tail)/reset_time;
    on = step(V(tail) - 1 + memory_share*V(memory), switching);
    I(memory) <+ 1e-12*ddt(V(memory));
    I(memory) <+ -1e-12*released*on*(1 - V(memory))/reset_time;
    I(memory) <+ 1e-12*(1 - released)*V(memory)/memory_time;

    // slew the Miller integrator at the tail's share of current and put rtop behind the second
    // pole, both placed to give the V-to-I loop's crossing and phase margin
    crossing = 2*`M_PI*loop_unity_gain;
    pole = crossing*tan(loop_phase_margin*`M_PI/180);
    integrator = crossing*sqrt(1 + (crossing/pole)*(crossing/pole));
    track = released*step(V(hold_timer) - 1, switching);
    target = V(vref, vss) + pair_offset + follower_offset*(1 - track);
    rate = max(ratio, 1e-3)*slew_rate;
    I(miller) <+ 1e-12*ddt(V(miller));
    I(miller) <+ -1e-12*released*on*rate*saturate(integrator*(target - V(rtop))/rate);
    I(miller) <+ 1e-12*(1 - released*on)*(V(miller) - released*start_level)/reset_time;
    I(rtop) <+ 1e-12*ddt(V(rtop));
    I(rtop) <+ 1e-12*pole*(V(rtop) - max(V(miller), 0));

    // run the hold timer from the pull's end at its pgate copy's share of current, emptied in sleep
    I(hold_timer) <+ 1e-12*ddt(V(hold_timer));
    I(hold_timer) <+ -1e-12*(1 - pull)*released*enabled*ratio/hold_time*saturate((2 - V(hold_timer))/switching);
    I(hold_timer) <+ 1e-12*(1 - released)*V(hold_timer)/reset_time;

    // pulse the drive as the hold switch closes, with track less its delayed copy
    I(pulse) <+ 1e-12*ddt(V(pulse));
    I(pulse) <+ 1e-12*(V(pulse) - track)/release_time;

    // copy the diode into the drive and bias outputs, falling off near the supply. Once the pull
    // has ended, cgate's movement also reaches the drive through the cascodes' sources.
    copy = law*factor*(1 + release_step*(track - V(pulse)));
    I(vdd, drive) <+ (drive_ratio*copy + awake*detected*cascode_coupling*ddt(V(cascode)))
                     *(1 - limexp(-max(V(vdd, drive), 0)/compliance));
    I(vdd, bias1) <+ bias_ratio1*copy*(1 - limexp(-max(V(vdd, bias1), 0)/compliance));
    I(vdd, bias2) <+ bias_ratio2*copy*(1 - limexp(-max(V(vdd, bias2), 0)/compliance));
    I(vdd, bias3) <+ bias_ratio3*copy*(1 - limexp(-max(V(vdd, bias3), 0)/compliance));
    I(vdd, bias4) <+ bias_ratio4*copy*(1 - limexp(-max(V(vdd, bias4), 0)/compliance));

    // return Rref's current through the follower, and the diode's rest through the pull
    I(vdd, vssr) <+ follower;
    I(vdd, vss) <+ law*factor - follower;

    // add the blocks' own currents, the pgate copies at the diode's share
    I(vdd, vss) <+ (mirror_current + vtoi_current + regulator_current)*ratio + control_current*awake;
    I(vdd, vss) <+ (mirror_sleep + vtoi_sleep + regulator_sleep + control_sleep)*(1 - awake);

    // sink the plate's return through the sink, whose gate the regulator's first stage moves
    // through the Miller capacitor to ret, and which the replica presets during the pull
    sink = diode(V(sgate, vss), sink_is, sink_vt, sink_n, ut)
           - diode(V(sgate, vss) - sink_n*max(V(ret, vss), 0), sink_is, sink_vt, sink_n, ut);
    preset = replica_scale*diode(V(sgate, vss), sink_is, sink_vt, sink_n, ut) - preset_share*drive_ratio*copy;
    I(sgate, vss) <+ sgate_capacitance*ddt(V(sgate, vss));
    I(sgate, ret) <+ miller_capacitance*ddt(V(sgate, ret));
    I(sgate, vss) <+ -released*ratio*stage_current*saturate(stage_gm/stage_current*(V(sense, vss) - tap_ratio*V(rtop)));
    I(sgate, vss) <+ pull*preset;
    I(sgate, vss) <+ (1 - released)*(sgate_capacitance + miller_capacitance)/reset_time*V(sgate, vss);
    I(ret, vss) <+ sink + (1 - released)*V(ret, vss)/ret_clamp;

    // draw the wake's charge from vref in two parts, and the hold switch's as it closes, each returned in sleep
    I(wake_charge_state) <+ 1e-12*ddt(V(wake_charge_state));
    I(wake_charge_state) <+ 1e-12*(V(wake_charge_state) - released)/wake_charge_time;
    I(wake_return_state) <+ 1e-12*ddt(V(wake_return_state));
    I(wake_return_state) <+ 1e-12*(V(wake_return_state) - released)/wake_return_time;
    I(track_charge_state) <+ 1e-12*ddt(V(track_charge_state));
    I(track_charge_state) <+ 1e-12*(V(track_charge_state) - track)/track_charge_time;
    I(vref, vss) <+ wake_charge*ddt(V(wake_charge_state)) + wake_return*ddt(V(wake_return_state))
                    + track_charge*ddt(V(track_charge_state));
  end
endmodule
