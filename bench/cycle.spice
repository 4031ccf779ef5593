runhallbias sleep and wake cycle

.include ../netlist/runhallbias.spice
.include fixture.spice

* supply, enable and reference
Vdd vdd 0 {vdd}
.param sleep=10u
Venable enable 0 PWL(0 0 1u 0 1.005u {vdd} 11u {vdd} 11.005u 0 {11u+sleep} 0 {11.005u+sleep} {vdd})
Renable enable en 1k
Vref reference 0 1.2

* macro with the plate's Kelvin return
xdut vdd 0 vssr vref en drive ret sense bias1 bias2 bias3 bias4 runhallbias
Vsense ret sense 0

.control
set num_threads=1
save vdd en vref top vdd#branch vdrive#branch
tran 5n 31u 0 5n

* enable edges
let half = vdd[0]/2
meas tran t_wake when en=$&half rise=1
meas tran t_sleep when en=$&half fall=1
meas tran t_rewake when en=$&half rise=2

* sleep current over 6 us that end 0.1 us before the next en edge, in a sleep of at least 10 us
let t_end = t_rewake - 0.1u
let t_quiet = t_end - 6u
if t_quiet lt t_sleep + 3.8u
  echo "sleep_current_ua not reported: the sleep is too short for the supply current to settle"
else
  meas tran i_sleep avg vdd#branch from=$&t_quiet to=$&t_end
  let sleep_current_ua = -1e6*i_sleep
  echo "sleep_current_ua = $&sleep_current_ua"
end

* first on-phase current
meas tran i_final avg vdrive#branch from=10.5u to=11u
let first_on_ma = 1e3*i_final
echo "first_on_ma = $&first_on_ma"

* largest move of vref after the first edge
let t_from = t_wake - 0.1u
meas tran vref_rest avg vref from=$&t_from to=$&t_wake
meas tran vref_high max vref from=$&t_wake to=11u
meas tran vref_low min vref from=$&t_wake to=11u
let vref_kick_mv = 1000*(vref_high - vref_rest)
if (vref_rest - vref_low) gt (vref_high - vref_rest)
  let vref_kick_mv = 1000*(vref_low - vref_rest)
end
echo "vref_kick_mv = $&vref_kick_mv"

* largest move of vref after the falling edge into sleep
let t_from = t_sleep - 0.1u
meas tran vref_awake avg vref from=$&t_from to=$&t_sleep
meas tran vref_sleep_high max vref from=$&t_sleep to=$&t_rewake
meas tran vref_sleep_low min vref from=$&t_sleep to=$&t_rewake
let vref_sleep_kick_mv = 1000*(vref_sleep_high - vref_awake)
if (vref_awake - vref_sleep_low) gt (vref_sleep_high - vref_awake)
  let vref_sleep_kick_mv = 1000*(vref_sleep_low - vref_awake)
end
echo "vref_sleep_kick_mv = $&vref_sleep_kick_mv"

* Report no wake time when the macro never turned on, because a current that stays
* near zero is within its own 0.1% band from the start.
if abs(first_on_ma - 1) gt 0.5
  echo "wake_us, rewake_us, drive_peak_pct and plate_top_peak_v not reported: the drive current is $&first_on_ma mA in the first on-phase"
else
  * wake overshoot of the drive and the plate's top, which the drive stack cannot follow above vdd
  meas tran i_peak max vdrive#branch from=$&t_wake to=11u
  meas tran top_max max top from=$&t_wake to=11u
  let drive_peak_pct = 100*(i_peak/i_final - 1)
  echo "drive_peak_pct = $&drive_peak_pct"
  echo "plate_top_peak_v = $&top_max"

  let upper = 1.001*i_final
  let lower = 0.999*i_final

  * last exit from the band after each edge
  let current = vdrive#branch
  let outside = (current gt upper) or (current lt lower)
  let index = vector(length(time))
  foreach phase 1 2
    if $phase eq 1
      set name = wake_us
      let t_start = t_wake
      let t_stop = 11u
    else
      set name = rewake_us
      let t_start = t_rewake
      let t_stop = 31u
    end

    * Report a wake only from sleep, with the drive under 1% of its final value just
    * before the edge, so a macro that never slept shows no wake time.
    let t_from = t_start - 0.1u
    meas tran i_before avg vdrive#branch from=$&t_from to=$&t_start
    if abs(i_before) gt 0.01*abs(i_final)
      let before_pct = 100*i_before/i_final
      echo "$name not reported: the drive is at $&before_pct % of its final value before the edge"
    else
      let window = (time ge t_start) and (time lt t_stop)
      let k = vecmax(index*outside*window)
      if k eq 0
        echo "$name not reported: no sample after the edge lies outside the 0.1% band"
      else
        if time[k+1] ge t_stop
          echo "$name not reported: the drive current is outside the 0.1% band at the end of the phase"
        else
          * interpolate the band crossing
          let band = lower
          if current[k] gt upper
            let band = upper
          end
          let t_exit = time[k] + (band - current[k])*(time[k+1] - time[k])/(current[k+1] - current[k])
          let settle = 1e6*(t_exit - t_start)
          echo "$name = $&settle"
        end
      end
    end
  end
end
.endc

.end
