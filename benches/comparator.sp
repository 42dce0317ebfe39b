Comparator bench

* SUPPLY, CLOCK AND ENABLE
* The clock falls at 24.75 ns and every 50 ns after: the comparator evaluates
* while it is low, and its decision is read at the next rising edge.
.param en_fall=325n
vdd vdd 0 {vdd}
vclocksource clocksource 0 pulse({vdd} 0 24.75n 0.5n 0.5n 24.5n 50n)
rclock clocksource clk 50
venablesource enablesource 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall+0.5n} 0)
renable enablesource en 50

* INPUT SOURCES
* inp: op-amp output, about 1 kohm closed loop, with 300 fF on the net
* inn: 0.6 V reference through 200 ohm with 115 fF
* The difference is first_mv until step, then second_mv.
.param first_mv=1 second_mv=-1 step=150n
vdifference difference 0 pwl(0 {first_mv*1m} {step} {first_mv*1m} {step+0.5n} {second_mv*1m}) ac 1
vcommon opamp difference 0.6
ropamp opamp inp 1k
copamp inp 0 300f
vreference reference 0 0.6
rreference reference inn 200
creference inn 0 115f

* DEVICE UNDER TEST
xdut inp inn clk en decision vdd 0 comparator
cdecision decision 0 5f

.control
* INPUT CAPACITANCE WITH EN HIGH, CLOCK HIGH
op
ac lin 1 10meg 10meg
let frequency = 10e6
let omega = 2*pi*frequency
let pin_current = (v(opamp) - v(inp))/1e3 - v(inp)*j(omega)*300e-15
let cin_ff = imag(pin_current/v(inp))/omega*1e15
print cin_ff

* TRIP POINTS
* Each trial holds the difference 5 mV beyond the range for one evaluation, so
* that the decision starts from 0 (rising) or from 1 (falling), steps to the
* trial difference in the reset phase at 50 ns, and reads the decision of the
* second evaluation at 100 ns, the run's last point, as the clock rises and the
* SR latch holds it. Both ends of the range are tried first, then nine halvings
* leave the trip point within 0.03 mV of the midpoint. A trip point outside the range prints no value but an error.
set range = 15
alterparam en_fall=1u
alterparam step=50n
* A step of 0.5 ns moves the trip points by under 0.03 mV against 0.05 ns.
save v(decision) v(vdd)
set found = 0
* direction 1 is the rising trip point, -1 the falling one
foreach direction 1 -1
  let start = -$direction*($range + 5)
  alterparam first_mv=$&start
  set below = -$range
  set above = $range
  set inside = 1
  foreach bound $below $above
    alterparam second_mv=$bound
    reset
    tran 0.5n 100n
    let final = v(decision)[length(v(decision)) - 1]
    let wrong = (final gt v(vdd)[0]/2) ne ($bound gt 0)
    if wrong
      set inside = 0
    end
  end
  if $inside
    set halving = 0
    while $halving lt 9
      * A vector lives in its plot, which the next run replaces; variables stay.
      let middle = ($below + $above)/2
      set middle = "$&middle"
      alterparam second_mv=$middle
      reset
      tran 0.5n 100n
      let final = v(decision)[length(v(decision)) - 1]
      if final gt v(vdd)[0]/2
        set above = $middle
      else
        set below = $middle
      end
      let next = $halving + 1
      set halving = "$&next"
    end
    let trip = ($below + $above)/2
    if $direction gt 0
      set rising = "$&trip"
    else
      set falling = "$&trip"
    end
    let count = $found + 1
    set found = "$&count"
  else
    if $direction gt 0
      echo "error: the rising trip point lies outside -$range to $range mV"
    else
      echo "error: the falling trip point lies outside -$range to $range mV"
    end
  end
end
if $found = 2
  let trip_rising_mv = $rising
  let trip_falling_mv = $falling
  let offset_mv = (trip_rising_mv + trip_falling_mv)/2
  let hysteresis_mv = trip_rising_mv - trip_falling_mv
  print trip_rising_mv trip_falling_mv offset_mv hysteresis_mv
end

* DECISIONS, KICK, RESOLUTION AND CURRENT
* 1 mV above the rising trip point to 150 ns, 1 mV below the falling one after,
* so that every mismatch sample sees the same overdrive; en falls at 325 ns.
* A trip point outside the range leaves 1 mV beyond the range.
let above_rising = $range + 1
let below_falling = -$range - 1
if $found = 2
  let above_rising = $rising + 1
  let below_falling = $falling - 1
end
alterparam en_fall=325n
alterparam step=150n
alterparam first_mv=$&above_rising
alterparam second_mv=$&below_falling
reset
save v(inp) v(inn) v(decision) v(vdd) i(vdd) i(venablesource)
tran 0.05n 450n
let half = v(vdd)[0]/2
meas tran decision_high find v(decision) at=150n
meas tran decision_low find v(decision) at=300n
meas tran resolve_time when v(decision)=$&half fall=1 from=175n
meas tran inp_max max v(inp) from=100n to=150n
meas tran inp_min min v(inp) from=100n to=150n
meas tran inn_max max v(inn) from=100n to=150n
meas tran inn_min min v(inn) from=100n to=150n
meas tran supply_high avg i(vdd) from=50n to=150n
meas tran enable_high avg i(venablesource) from=50n to=150n
meas tran supply_low avg i(vdd) from=375n to=450n
meas tran enable_low avg i(venablesource) from=375n to=450n

let decision_pos = floor(decision_high/v(vdd)[0] + 0.5)
let decision_neg = floor(decision_low/v(vdd)[0] + 0.5)
let resolve_ns = (resolve_time - 175e-9)*1e9
let kick_inp_mv = (inp_max - inp_min)*1e3
let kick_inn_mv = (inn_max - inn_min)*1e3
let idd_en_high_ua = -(supply_high + enable_high)*1e6
let idd_en_low_ua = -(supply_low + enable_low)*1e6

print decision_pos decision_neg resolve_ns
print kick_inp_mv kick_inn_mv
print idd_en_high_ua idd_en_low_ua
.endc
.end
