Comparator bench
* Run from a folder that holds .spiceinit and corner.spice (make comparator).
.include corner.spice
.include ../cells/comparator.spice

* SUPPLY, CLOCK AND ENABLE
vdd vdd 0 {vdd}
vclocksource clocksource 0 pulse({vdd} 0 24.75n 0.5n 0.5n 24.5n 50n)
rclock clocksource clk 50
venablesource enablesource 0 pwl(0 {vdd} 4700n {vdd} 4700.5n 0)
renable enablesource en 50

* INPUT SOURCES
* inp: op-amp output, about 1 kohm closed loop, with 300 fF on the net
* inn: 0.6 V reference through 200 ohm with 115 fF
* Difference: +1 mV to 300 ns, -1 mV to 600 ns, then ramps of
* 0.1 mV a cycle from -2 to +2 mV and back to read the trip points.
vdifference difference 0 pwl(0 1m 300n 1m 300.5n -1m 600n -1m 600.5n -2m 2600n 2m 4600n -2m) ac 1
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
set num_threads=1
* INPUT CAPACITANCE WITH EN HIGH, CLOCK HIGH
op
ac lin 1 10meg 10meg
let frequency = 10e6
let omega = 2*pi*frequency
let pin_current = (v(opamp) - v(inp))/1e3 - v(inp)*j(omega)*300e-15
let cin_ff = imag(pin_current/v(inp))/omega*1e15
print cin_ff

* DECISIONS, KICK, TRIP POINTS AND CURRENT
save v(inp) v(inn) v(decision) v(vdd) i(vdd) i(venablesource)
tran 0.05n 4900n
meas tran decision_high find v(decision) at=300n
meas tran decision_low find v(decision) at=600n
meas tran resolve_time when v(decision)=0.6 fall=1 from=325n
meas tran inp_max max v(inp) from=200n to=250n
meas tran inp_min min v(inp) from=200n to=250n
meas tran inn_max max v(inn) from=200n to=250n
meas tran inn_min min v(inn) from=200n to=250n
meas tran supply_high avg i(vdd) from=200n to=300n
meas tran enable_high avg i(venablesource) from=200n to=300n
meas tran supply_low avg i(vdd) from=4750n to=4900n
meas tran enable_low avg i(venablesource) from=4750n to=4900n

let decision_pos = floor(decision_high/v(vdd)[0] + 0.5)
let decision_neg = floor(decision_low/v(vdd)[0] + 0.5)
let resolve_ns = (resolve_time - 325e-9)*1e9
let kick_inp_mv = (inp_max - inp_min)*1e3
let kick_inn_mv = (inn_max - inn_min)*1e3
let idd_en_high_ua = -(supply_high + enable_high)*1e6
let idd_en_low_ua = -(supply_low + enable_low)*1e6

print decision_pos decision_neg resolve_ns
print kick_inp_mv kick_inn_mv
print idd_en_high_ua idd_en_low_ua

* TRIP POINTS
* Decisions are read at each rising clock edge, as the logic reads them, and
* belong to the evaluation 25 ns before. The ramps move 0.1 mV a cycle, so a
* trip point lies within 0.05 mV of the midpoint taken here.
linearize v(decision) v(vdd)
let vdd_level = v(vdd)[0]
let trip_rising_mv = 99
let trip_falling_mv = 99
let edge = 650e-9
while edge < 4600e-9
  let sample = v(decision)[floor(edge/0.05e-9 + 0.5)]
  let evaluation = edge - 25e-9
  if evaluation < 2600e-9
    let ramp_mv = -2 + 4*(evaluation - 600e-9)/2000e-9
    if sample > 0.5*vdd_level & trip_rising_mv > 98
      let trip_rising_mv = ramp_mv - 0.05
    end
  else
    let ramp_mv = 2 - 4*(evaluation - 2600e-9)/2000e-9
    if sample < 0.5*vdd_level & trip_falling_mv > 98
      let trip_falling_mv = ramp_mv + 0.05
    end
  end
  let edge = edge + 50e-9
end
let offset_mv = (trip_rising_mv + trip_falling_mv)/2
let hysteresis_mv = trip_rising_mv - trip_falling_mv

print trip_rising_mv trip_falling_mv offset_mv hysteresis_mv
.endc
.end
