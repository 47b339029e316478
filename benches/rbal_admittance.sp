* aqc24 rbal admittance at 24.125 GHz code by code, and the drift of a frozen code
* rbal is reached through the core, whose other pins are grounded
xdut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rb gate1 gate2 gate3 gate4 gate5 gate6 gate7 0 core
vdrive rb 0 dc 0 ac 1

* Stand-in of the bias block's held level, for this testbench only. A replica switch and a 600 ohm
* reference rppd (1 um wide, like the units) carry equal currents, and a high-gain amplifier sets
* the replica's gate so that its drain sits at the reference's drop, which holds Ron at 600 ohm (tt).
* The amplifier swings between gnd and the supply, as the bias block's would. Unbounded, it can
* settle on a false operating point.
ireplica 0 replica 20u
ireference 0 reference 20u
xreplica replica level 0 0 sg13_hv_nmos w=5u l=0.45u ng=2
xreference reference 0 0 rppd w=1u l=2.06u b=0
blevel level 0 v = {vdd/2}*(1 + tanh(1e6*(v(replica) - v(reference))/{vdd/2}))

* gate k at the level when the code is k or more, else at gnd
vcode code 0 dc 0
bgate1 gate1 0 v = v(level)*u(v(code) - 0.5)
bgate2 gate2 0 v = v(level)*u(v(code) - 1.5)
bgate3 gate3 0 v = v(level)*u(v(code) - 2.5)
bgate4 gate4 0 v = v(level)*u(v(code) - 3.5)
bgate5 gate5 0 v = v(level)*u(v(code) - 4.5)
bgate6 gate6 0 v = v(level)*u(v(code) - 5.5)
bgate7 gate7 0 v = v(level)*u(v(code) - 6.5)

.control
set num_threads=1

* Held level at each temperature. Only the hot one is a figure, because the summary keeps 30
* figures and the level needs the most headroom hot.
option temp=-20
op
let level = v(level)
echo "held level at -20 C: $&level V"
option temp=27
op
let level = v(level)
echo "held level at 27 C: $&level V"
option temp=85
op
let level = v(level)
echo "level_v_hot = $&level"

* Each code is read at 27 C, then held from -20 to 85 C. The stand-in sees the supply only
* through its swing, so the corner's supply moves nothing here while the level has headroom.
* Figures pass between plots in lists, where code k is element k+1.
set g = ( )
set b = ( )
set cold = ( )
set hot = ( )
foreach code 0 1 2 3 4 5 6 7
  alter vcode dc = $code
  option temp=27
  ac lin 1 24.125g 24.125g
  let value = real(-i(vdrive))*1000
  set g = ( $g "$&value" )
  let value = imag(-i(vdrive))*1000
  set b = ( $b "$&value" )
  option temp=-20
  ac lin 1 24.125g 24.125g
  let value = real(-i(vdrive))*1000
  set cold = ( $cold "$&value" )
  option temp=85
  ac lin 1 24.125g 24.125g
  let value = real(-i(vdrive))*1000
  set hot = ( $hot "$&value" )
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
