* aqc24 rbal admittance at 24.125 GHz code by code, and the drift of a frozen code
* rbal is reached through the core, whose other pins are grounded
xdut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rb trim0 trim1 trim2 0 core
vdrive rb 0 dc 0 ac 1
vtrim0 trim0source 0 dc 0
rtrim0 trim0source trim0 1k
vtrim1 trim1source 0 dc 0
rtrim1 trim1source trim1 1k
vtrim2 trim2source 0 dc 0
rtrim2 trim2source trim2 1k

* the host's trim level follows the supply
vlevel level 0 dc {vdd}
rlevel level 0 1meg

.control
set num_threads=1
op
let supply = v(level)
set supply = "$&supply"

* each code is chosen at 27 C and 2.5 V, then held at the corner's supply from -20 to 85 C
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let code = 4*$b2 + 2*$b1 + $b0
      set code = "$&code"
      let v0 = 2.5*$b0
      let v1 = 2.5*$b1
      let v2 = 2.5*$b2
      alter vtrim0 dc = v0
      alter vtrim1 dc = v1
      alter vtrim2 dc = v2
      option temp=27
      ac lin 1 24.125g 24.125g
      let g = real(-i(vdrive))*1000
      let b = imag(-i(vdrive))*1000
      set g = "$&g"
      set b = "$&b"
      let v0 = $supply*$b0
      let v1 = $supply*$b1
      let v2 = $supply*$b2
      alter vtrim0 dc = v0
      alter vtrim1 dc = v1
      alter vtrim2 dc = v2
      option temp=-20
      ac lin 1 24.125g 24.125g
      let cold = real(-i(vdrive))*1000 - $g
      set cold = "$&cold"
      option temp=85
      ac lin 1 24.125g 24.125g
      let hot = real(-i(vdrive))*1000 - $g
      set hot = "$&hot"
      let drift = max(abs($cold), abs($hot))
      set drift$code = "$&drift"
      echo "g_ms_$code = $g"
      echo "b_ms_$code = $b"
      if $code = 0
        set first = $g
      end
      if $code = 7
        set last = $g
      end
    end
  end
end

* drift of each frozen code from -20 to 85 C, in steps of the code table at 27 C
let step_ms = ($last - $first)/7
echo "step_ms = $&step_ms"
let drift = $drift0/step_ms
echo "drift_code_0 = $&drift"
let drift = $drift1/step_ms
echo "drift_code_1 = $&drift"
let drift = $drift2/step_ms
echo "drift_code_2 = $&drift"
let drift = $drift3/step_ms
echo "drift_code_3 = $&drift"
let drift = $drift4/step_ms
echo "drift_code_4 = $&drift"
let drift = $drift5/step_ms
echo "drift_code_5 = $&drift"
let drift = $drift6/step_ms
echo "drift_code_6 = $&drift"
let drift = $drift7/step_ms
echo "drift_code_7 = $&drift"
let drift_max_code = max(max(max($drift0, $drift1), max($drift2, $drift3)), max(max($drift4, $drift5), max($drift6, $drift7)))/step_ms
echo "drift_max_code = $&drift_max_code"
.endc
.end
