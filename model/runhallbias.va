// runhallbias behavioural model

`include "constants.vams"
`include "disciplines.vams"

module runhallbias(vdd, vss, vssr, vref, en, drive, ret, sense, bias1, bias2, bias3, bias4);
  inout vdd, vss, vssr, vref, en, drive, ret, sense, bias1, bias2, bias3, bias4;
  electrical vdd, vss, vssr, vref, en, drive, ret, sense, bias1, bias2, bias3, bias4;
  electrical elapsed;

  // settled currents, from the transistor run's on-phase
  parameter real rref = 12e3 from (0:inf);               // Vref over the vssr current
  parameter real drive_ratio = 10 from (0:inf);          // drive over the vssr current
  parameter real bias_ratio1 = 0.1 from [0:inf);         // each bias output over the vssr current
  parameter real bias_ratio2 = 0.1 from [0:inf);
  parameter real bias_ratio3 = 0.1 from [0:inf);
  parameter real bias_ratio4 = 0.1 from [0:inf);
  parameter real quiescent_current = 300e-6 from [0:inf); // supply less drive, bias outputs and vssr
  parameter real sleep_current = 0.1e-6 from [0:inf);    // supply in the sleep phase
  parameter real return_ratio = 0.41667 from (0:1);      // sense over vref

  // wake-up, from the drive's waveform after the en edge
  parameter real delay = 0.05e-6 from [0:inf);           // ramp's straight part extended back to zero
  parameter real kick_time = 0.35e-6 from (0:inf);       // edge to the drive's first peak
  parameter real peak = 1.5 from (0:inf);                // drive at that peak, share of settled
  parameter real fast_time = 70e-9 from (0:inf);         // settling from the peak, fast mode
  parameter real slow_time = 150e-9 from (0:inf);        // settling from the peak, slow mode
  parameter real slow_share = -0.08 from [-1:1];         // slow mode's share of the peak's error
  parameter real release_time = 0.8e-6 from (0:inf);     // glitch's extreme after track rises
  parameter real release_step = 0 from [-1:1];           // glitch's extreme against the settling
  parameter real release_decay = 5e-9 from (0:inf);      // glitch's recovery to 1/e

  // model constants, not fitted
  parameter real en_width = 0.05 from (0:inf);           // en input's transition width (V)
  parameter real reset_time = 10e-9 from (0:inf);        // wake timer's reset in sleep
  parameter real hold_conductance = 100 from (0:inf);    // return hold, 10 uV at 1 mA

  real awake, age, shape, iref;

  analog begin
    // en against half the supply
    awake = 0.5*(1 + tanh((V(en, vss) - 0.5*V(vdd, vss))/en_width));

    // wake timer, 1 V per us while awake, emptied in sleep
    I(elapsed, vss) <+ 1e-12*ddt(V(elapsed, vss));
    I(elapsed, vss) <+ -1e-6*awake;
    I(elapsed, vss) <+ 1e-12*(1 - awake)*V(elapsed, vss)/reset_time;
    age = 1e-6*V(elapsed, vss);

    // ramp to the peak while the kick and pull charge the gate line, then two-mode settling
    if (age < delay)
      shape = 0;
    else if (age < kick_time)
      shape = peak*(age - delay)/(kick_time - delay);
    else
      shape = 1 + (peak - 1)*((1 - slow_share)*exp(-(age - kick_time)/fast_time)
                              + slow_share*exp(-(age - kick_time)/slow_time));

    // glitch when the hold switch closes on the amplifier's input
    if (age >= release_time)
      shape = shape + release_step*exp(-(age - release_time)/release_decay);

    // Rref current, drive and bias outputs
    iref = V(vref, vssr)/rref*awake*shape;
    I(vdd, vssr) <+ iref;
    I(vdd, drive) <+ drive_ratio*iref;
    I(vdd, bias1) <+ bias_ratio1*iref;
    I(vdd, bias2) <+ bias_ratio2*iref;
    I(vdd, bias3) <+ bias_ratio3*iref;
    I(vdd, bias4) <+ bias_ratio4*iref;

    // supply's own current
    I(vdd, vss) <+ sleep_current*(1 - awake) + quiescent_current*awake*shape;

    // sink holding sense at its share of vref, and ret at vss in sleep
    I(ret, vss) <+ hold_conductance*(V(sense, vss) - awake*return_ratio*V(vref, vss));
  end
endmodule
