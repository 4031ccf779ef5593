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
  // detector's lagged view of rtop, hold timer, release pulse and the return loop's integrator
  electrical detector, hold_timer, pulse, hold;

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
  parameter real mirror_sleep = 1e-9 from [0:inf);         // leakage with the gate lines clamped

  // vtoi block
  parameter real rref = 12e3 from (0:inf);                 // rtop over the Rref current
  parameter real pair_offset = 0 from [-0.1:0.1];          // rtop less vref, running (V)
  parameter real follower_offset = 0 from [-0.1:0.1];      // rtop with the follower on the pair's gate, less running (V)
  parameter real tap_ratio = 0.41667 from (0:1);           // tap over rtop
  parameter real loop_unity_gain = 7e6 from (0:inf);       // V-to-I loop gain crossing (Hz)
  parameter real loop_phase_margin = 75 from (0:90);       // V-to-I loop phase margin (deg)
  parameter real release_step = 0 from [-0.1:0.1];         // drive's pulse as the hold switch closes, share of the drive
  parameter real release_time = 3e-9 from (0:inf);         // that pulse's decay to 1/e
  parameter real vtoi_current = 80e-6 from [0:inf);        // tails and second stage, running

  // vtoi wakes with the tails at their running current
  parameter real start_level = 0.12 from [0:inf);          // rtop with fgate lifted by the second stage's load (V)
  parameter real start_time = 100e-9 from (0:inf);         // wake to the start of rtop's ramp, tails at their running current
  parameter real start_exponent = 1 from [0:3];            // that start at half the current, as a power of two
  parameter real slew_rate = 6e6 from (0:inf);             // rtop's ramp (V/s)
  parameter real memory_share = 0 from [0:1];              // start time saved on a wake straight after running
  parameter real memory_time = 1e-6 from (0:inf);          // that saving's decay in sleep
  parameter real vtoi_sleep = 1e-9 from [0:inf);           // leakage in sleep

  // power_control block with the mirror as load
  parameter real kick_capacitance = 14e-12 from (0:inf);   // pgate's landing after the kick
  parameter real cascode_kick_capacitance = 2e-12 from (0:inf); // cgate's landing after the kick
  parameter real kick_time = 30e-9 from (0:inf);           // en edge to pgate's landing
  parameter real pull_conductance = 35e-6 from (0:inf);    // pull current over pgate's voltage
  parameter real detector_trip = 0.9 from (0:inf);         // rtop at which the pull ends (V)
  parameter real detector_delay = 30e-9 from (0:inf);      // pull's end behind the trip, rtop ramping at a wake's slew
  parameter real hold_time = 0.4e-6 from (0:inf);          // pull's end to track, timer at its running current
  parameter real clamp_time = 20e-9 from (0:inf);          // pgate's return to vdd in sleep, to 1/e
  parameter real control_current = 5e-6 from [0:inf);      // detector pull-up and timer, running
  parameter real control_sleep = 1e-9 from [0:inf);        // leakage in sleep

  // return_regulator block
  parameter real return_unity_gain = 5e6 from (0:inf);     // return loop gain crossing (Hz)
  parameter real regulator_current = 60e-6 from [0:inf);   // tail, running
  parameter real regulator_sleep = 1e-9 from [0:inf);      // leakage in sleep

  // model constants
  parameter real en_width = 0.05 from (0:inf);             // en input's transition width (V)
  parameter real reset_time = 10e-9 from (0:inf);          // sleep clamps of the inner nodes
  parameter real switching = 0.02 from (0:inf);            // width of the detector's, tail's and timer's switching
  parameter real ret_conductance = 1 from (0:inf);         // sink's hold on ret, far above the plate's 1/1.8 kOhm

  real supply, ut, awake, running, law, ratio, settled, factor, detected, pull, on, track;
  real share, clamp, follower, crossing, pole, integrator, target, rate, copy;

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
    awake = step(V(en, vss) - 0.5*supply, en_width);

    // take the diode's current and its share of the running current, which every pgate copy follows
    running = max(V(vref, vss), 0.1)/rref;
    law = diode(V(vsg), diode_is, diode_vt, diode_n, ut);
    ratio = law/running;

    // raise the cascoded units' current while cgate's Vsg lies above its settled value
    settled = cascode_threshold + cascode_overdrive*sqrt(max(ratio, 0)) + cascode_drop*ratio;
    factor = 1 + awake*cascode_gain*(V(cascode) - settled);

    // end the pull once rtop passes the detector's trip, seen through a lag that puts the
    // pull's end the detector's delay behind rtop on a ramp
    I(detector) <+ 1e-12*ddt(V(detector));
    I(detector) <+ 1e-12*(V(detector) - V(rtop))/detector_delay;
    detected = step(V(detector) - detector_trip, switching);
    pull = awake*(1 - detected);

    // share the kick capacitor, emptied in sleep, onto pgate on a wake and keep it there
    share = kick_capacitance*pgate_capacitance/(kick_capacitance + pgate_capacitance)/(0.25*kick_time);
    I(pgate_share) <+ kick_capacitance*ddt(V(pgate_share));
    I(pgate_share) <+ awake*share*(V(pgate_share) - V(vsg));
    I(pgate_share) <+ -(1 - awake)*kick_capacitance/reset_time*(supply - V(pgate_share));

    // charge pgate with the diode against the follower and the pull, clamped to vdd in sleep
    clamp = pgate_capacitance/clamp_time;
    follower = max(V(rtop), 0)/rref;
    I(vsg) <+ pgate_capacitance*ddt(V(vsg));
    I(vsg) <+ law*factor - follower - pull*pull_conductance*(supply - V(vsg));
    I(vsg) <+ -awake*share*(V(pgate_share) - V(vsg));
    I(vsg) <+ (1 - awake)*clamp*V(vsg);

    // settle cgate behind the diode through the cascode bias generator, kicked like pgate
    I(cascode) <+ cascode_capacitance*ddt(V(cascode));
    I(cascode) <+ awake*cascode_conductance*(V(cascode) - settled);
    I(cascode) <+ -awake*cascode_kick_capacitance/(0.25*kick_time)*(V(cgate_share) - V(cascode));
    I(cascode) <+ (1 - awake)*cascode_capacitance/clamp_time*V(cascode);
    I(cgate_share) <+ cascode_kick_capacitance*ddt(V(cgate_share));
    I(cgate_share) <+ awake*cascode_kick_capacitance/(0.25*kick_time)*(V(cgate_share) - V(cascode));
    I(cgate_share) <+ -(1 - awake)*cascode_kick_capacitance/reset_time*(supply - V(cgate_share));

    // charge the V-to-I tail node at the tail's share of current to the pair's turn-on, sooner
    // while the Miller capacitor still holds charge from the last run
    I(tail) <+ 1e-12*ddt(V(tail));
    I(tail) <+ -1e-12*awake*pow(max(ratio, 1e-6), start_exponent)/start_time*saturate((2 - V(tail))/switching);
    I(tail) <+ 1e-12*(1 - awake)*V(tail)/reset_time;
    on = step(V(tail) - 1 + memory_share*V(memory), switching);
    I(memory) <+ 1e-12*ddt(V(memory));
    I(memory) <+ -1e-12*awake*on*(1 - V(memory))/reset_time;
    I(memory) <+ 1e-12*(1 - awake)*V(memory)/memory_time;

    // slew the Miller integrator at the tail's share of current and put rtop behind the second
    // pole, both placed to give the V-to-I loop's crossing and phase margin
    crossing = 2*`M_PI*loop_unity_gain;
    pole = crossing*tan(loop_phase_margin*`M_PI/180);
    integrator = crossing*sqrt(1 + (crossing/pole)*(crossing/pole));
    track = awake*step(V(hold_timer) - 1, switching);
    target = V(vref, vss) + pair_offset + follower_offset*(1 - track);
    rate = max(ratio, 1e-3)*slew_rate;
    I(miller) <+ 1e-12*ddt(V(miller));
    I(miller) <+ -1e-12*awake*on*rate*saturate(integrator*(target - V(rtop))/rate);
    I(miller) <+ 1e-12*(1 - awake*on)*(V(miller) - awake*start_level)/reset_time;
    I(rtop) <+ 1e-12*ddt(V(rtop));
    I(rtop) <+ 1e-12*pole*(V(rtop) - max(V(miller), 0));

    // run the hold timer from the pull's end at its pgate copy's share of current, emptied in sleep
    I(hold_timer) <+ 1e-12*ddt(V(hold_timer));
    I(hold_timer) <+ -1e-12*(1 - pull)*awake*ratio/hold_time*saturate((2 - V(hold_timer))/switching);
    I(hold_timer) <+ 1e-12*(1 - awake)*V(hold_timer)/reset_time;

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

    // hold ret at the return loop's integrator, which moves sense toward the tap at the loop's crossing
    I(hold) <+ 1e-12*ddt(V(hold));
    I(hold) <+ -1e-12*awake*2*`M_PI*return_unity_gain*(tap_ratio*V(rtop) - V(sense, vss));
    I(hold) <+ 1e-12*(1 - awake)*V(hold)/reset_time;
    I(ret, vss) <+ ret_conductance*(V(ret, vss) - V(hold));
  end
endmodule
