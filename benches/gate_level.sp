* aqc24 switch gate level: a test switch's Ron W against rppd over temperature and supply, and the decoder
.include ../spice/aqc24.spice
.include loads.sp

vsupply supply 0 dc {vdd}
rsupply supply vcc 0.5
iref supply iref dc 100u
riref supply iref 1meg
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
xbias iref vcc 0 vbdiv vbcomb vbcasd vbcasc trim0 trim1 trim2
+ gate1 gate2 gate3 gate4 gate5 gate6 gate7 bias
xloads vcc vbdiv vbcomb vbcasd vbcasc vbc vbc vbcasc vbcbase vbcascbase loads

* test switch on gate7, which sits at the level at code 7
itest 0 testdrain dc 10u
xtest testdrain gate7 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* a copy of the reference rppd, read alone
ireference 0 reference dc 10u
xreference reference 0 0 rppd w=2u l=4.46u b=0

* Rlevelreference is 611.34 ohm at tt and 27 C (this deck's reference copy at tt), so the target
* Ron W over the reference's own resistance is 3000/611.34 ohm um per ohm at every corner.

.control
op
let supply_now = v(supply)
set supply_corner = "$&supply_now"

* every code at the corner's supply and temperature: gate k at the level for code k and up
set gate_error_max = 0
set wrong_gates = 0
foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      let trim0_v = $bit0*$supply_corner
      let trim1_v = $bit1*$supply_corner
      let trim2_v = $bit2*$supply_corner
      alter vtrim0 dc = $&trim0_v
      alter vtrim1 dc = $&trim1_v
      alter vtrim2 dc = $&trim2_v
      op
      let trim_code = 4*$bit2 + 2*$bit1 + $bit0
      let level = v(xbias.level)
      let worst = $gate_error_max
      foreach gate 1 2 3 4 5 6 7
        let error = abs(v(gate$gate) - (trim_code >= $gate)*level)
        let worst = max(worst, error)
        if error > 0.01
          let wrong = $wrong_gates + 1
          set wrong_gates = "$&wrong"
        end
      end
      set gate_error_max = "$&worst"
      echo "code $&trim_code: level $&level, gates $&v(gate1) $&v(gate2) $&v(gate3) $&v(gate4) $&v(gate5) $&v(gate6) $&v(gate7)"
    end
  end
end
echo "gate_error_max_v = $gate_error_max"
echo "wrong_gates = $wrong_gates"

* hold error over temperature and supply, at code 7
set hold_max = -100
set hold_min = 100
set headroom_min = 10
foreach temperature -20 27 85
  foreach supply 2.375 2.625
    option temp = $temperature
    alter vsupply dc = $supply
    alter vtrim0 dc = $supply
    alter vtrim1 dc = $supply
    alter vtrim2 dc = $supply
    op
    let ron_w = 5*v(testdrain)/10u
    let reference_ohm = v(reference)/10u
    let hold = 100*(ron_w/reference_ohm/(3000/611.34) - 1)
    let headroom = v(vcc) - v(gate7)
    echo "$temperature C, $supply V: level $&v(gate7) V, Ron W $&ron_w ohm um, reference $&reference_ohm ohm, hold $&hold %"
    let worst_high = max($hold_max, hold)
    let worst_low = min($hold_min, hold)
    let least_headroom = min($headroom_min, headroom)
    set hold_max = "$&worst_high"
    set hold_min = "$&worst_low"
    set headroom_min = "$&least_headroom"
  end
end
echo "hold_error_max_pct = $hold_max"
echo "hold_error_min_pct = $hold_min"
echo "headroom_min_v = $headroom_min"
.endc
.end
