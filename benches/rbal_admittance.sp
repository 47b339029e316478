* aqc24 rbal admittance at 24.125 GHz code by code, and the drift of a frozen code
* rbal is reached through the core, whose other pins are grounded
xdut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rb gate1 gate2 gate3 gate4 gate5 gate6 gate7 0 core
vdrive rb 0 dc 0 ac 1

* The gates come from the bias block, which holds the switches' level and decodes the code. Its
* supply and trim levels are set with the code below.
vsupply supply 0 dc 2.5
iref supply iref dc 100u
riref supply iref 1meg
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
xbias iref supply 0 vbdiv vbcomb vbcasd vbcasc trim0 trim1 trim2
+ gate1 gate2 gate3 gate4 gate5 gate6 gate7 bias

* the corner's supply, read into the control section
vcorner corner 0 dc {vdd}
rcorner corner 0 1meg

.control
set num_threads=1

* Held level at each temperature. Only the hot one is a figure, because the summary keeps 30
* figures and the level needs the most headroom hot.
option temp=-20
op
let level = v(xbias.level)
echo "held level at -20 C: $&level V"
option temp=27
op
let level = v(xbias.level)
echo "held level at 27 C: $&level V"
option temp=85
op
let level = v(xbias.level)
echo "level_v_hot = $&level"
let supply = v(corner)
set supply = "$&supply"

* Each code is read at 27 C and 2.5 V, then held at the corner's supply from -20 to 85 C.
* Figures pass between plots in lists, where code k is element k+1.
set g = ( )
set b = ( )
set cold = ( )
set hot = ( )
foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      let level0 = 2.5*$bit0
      let level1 = 2.5*$bit1
      let level2 = 2.5*$bit2
      alter vsupply dc = 2.5
      alter vtrim0 dc = $&level0
      alter vtrim1 dc = $&level1
      alter vtrim2 dc = $&level2
      option temp=27
      ac lin 1 24.125g 24.125g
      let value = real(-i(vdrive))*1000
      set g = ( $g "$&value" )
      let value = imag(-i(vdrive))*1000
      set b = ( $b "$&value" )
      let level0 = $supply*$bit0
      let level1 = $supply*$bit1
      let level2 = $supply*$bit2
      alter vsupply dc = $supply
      alter vtrim0 dc = $&level0
      alter vtrim1 dc = $&level1
      alter vtrim2 dc = $&level2
      option temp=-20
      ac lin 1 24.125g 24.125g
      let value = real(-i(vdrive))*1000
      set cold = ( $cold "$&value" )
      option temp=85
      ac lin 1 24.125g 24.125g
      let value = real(-i(vdrive))*1000
      set hot = ( $hot "$&value" )
    end
  end
end

* step k goes from code k-1 to code k, and is element k of its list
set step = ( )
foreach code 1 2 3 4 5 6 7
  let after = $code + 1
  set after = "$&after"
  let value = $g[$after] - $g[$code]
  set step = ( $step "$&value" )
  echo "step $code: $&value mS"
end
let value = ($g[5] - $g[1])/4
echo "unit_step_ms = $&value"
let value = ($g[8] - $g[5])/3
echo "pair_step_ms = $&value"

* Each drift is divided by the smaller step beside its code, so code 4 by step 4 (one unit).
* The signed drifts go in text lines, the larger of each pair in a figure.
let worst = 0
foreach code 0 1 2 3 4 5 6 7
  let element = $code + 1
  set element = "$&element"
  echo "g_ms_$code = $g[$element]"
  echo "b_ms_$code = $b[$element]"
  set below = $code
  set above = $element
  if $code = 0
    set below = 1
  end
  if $code = 7
    set above = 7
  end
  if $step[$above] < $step[$below]
    set below = $above
  end
  let cold = ($cold[$element] - $g[$element])/$step[$below]
  let hot = ($hot[$element] - $g[$element])/$step[$below]
  echo "code $code held: $&cold at -20 C and $&hot at 85 C, in units of step $below ($step[$below] mS)"
  let drift = max(abs(cold), abs(hot))
  echo "drift_code_$code = $&drift"
  let worst = max(worst, drift)
end
echo "drift_max_code = $&worst"
.endc
.end
