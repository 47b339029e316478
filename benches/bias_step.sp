* aqc24 bias loop: supply current after a 10 % step of IREF
.include ../spice/aqc24.spice
.include fixture.sp
.param iref_step=0.1

.tran 0.05n 200n

.meas tran ibefore avg par('-i(vsupply)') from=10n to=19.9n
.meas tran iafter avg par('-i(vsupply)') from=170n to=200n
.meas tran ipeak max par('-i(vsupply)') from=20n to=200n
.meas tran step_ma param='1000*(iafter-ibefore)'
.meas tran overshoot_pct param='100*(ipeak-iafter)/(iafter-ibefore)'
.end
