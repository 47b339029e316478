* aqc24 power-up: supply and IREF ramp together from zero, against the operating point
.include ../spice/aqc24.spice
.param iref_dc=100u rise=1u

xdut tx ant rx vcc 0 iref trim0 trim1 trim2 aqc24

* The op below takes the DC values, the transient starts from the PWL's zero
vsupply supply 0 dc {vdd} pwl(0 0 {rise} {vdd})
rsupply supply vcc 0.5

* the host's reference rises with its own supply
iref supply iref dc {iref_dc} pwl(0 0 {rise} {iref_dc})
riref supply iref 1meg

* quiet ports
rtx tx 0 50
rant ant 0 50
rrx rx 0 50

* code 4, its high pin from the host's supply
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 supply trim2 1k

* Gear and a tighter reltol, since self-heating can stall a transient near zero current
.options method=gear reltol=1e-4

.control
op
let isupply_op = -i(vsupply)
let q1_op = v(xdut.e1)
let pair_op = v(xdut.xcombiner.tail)

tran 1n 4u
let supply_error = 100*abs(-i(vsupply)/op1.isupply_op - 1)
let q1_error = 100*abs(v(xdut.e1)/op1.q1_op - 1)
let pair_error = 100*abs(v(xdut.xcombiner.tail)/op1.pair_op - 1)
meas tran isupply_end_pct find supply_error at=4u
meas tran q1_end_pct find q1_error at=4u
meas tran pair_end_pct find pair_error at=4u
meas tran supply_settled when supply_error=1 fall=last
meas tran q1_settled when q1_error=1 fall=last
meas tran pair_settled when pair_error=1 fall=last

* settling counted from the end of the ramp
let settled = supply_settled
if q1_settled > settled
  let settled = q1_settled
end
if pair_settled > settled
  let settled = pair_settled
end
let settle_ns = 1e9*(settled - 1u)
print settle_ns

let end_error_pct = isupply_end_pct
if q1_end_pct > end_error_pct
  let end_error_pct = q1_end_pct
end
if pair_end_pct > end_error_pct
  let end_error_pct = pair_end_pct
end
print end_error_pct
.endc
.end
