* aqc24 rbal admittance at 24.125 GHz, code by code
.param level0=0 level1=0 level2=0

xrbal rb 0 trim0 trim1 trim2 rbal
vdrive rb 0 dc 0 ac 1
vtrim0 trim0source 0 dc {vdd*level0}
rtrim0 trim0source trim0 1k
vtrim1 trim1source 0 dc {vdd*level1}
rtrim1 trim1source trim1 1k
vtrim2 trim2source 0 dc {vdd*level2}
rtrim2 trim2source trim2 1k

.control
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam level0=$b0
      alterparam level1=$b1
      alterparam level2=$b2
      reset
      ac lin 1 24.125g 24.125g
      let code = 4*$b2 + 2*$b1 + $b0
      let conductance = real(-i(vdrive))*1000
      let susceptance = imag(-i(vdrive))*1000
      echo "g_ms_$&code = $&conductance"
      echo "b_ms_$&code = $&susceptance"
    end
  end
end
.endc
.end
