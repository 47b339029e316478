* matched three-port on the fixture's port names, unilateral from TX: S21 = -0.5, S31 = -0.9 and
* every other transfer 0
vtx txsource 0 dc 0 ac 0
rtx txsource tx 50
vant antsource 0 dc 0 ac 0
rant antsource ant 50
vrx rxsource 0 dc 0 ac 0
rrx rxsource rx 50

rintx tx 0 50
rinant ant 0 50
rinrx rx 0 50

* each transconductance works into 25 ohm (the port's own 50 ohm beside its load)
gant ant 0 tx 0 20m
grx rx 0 tx 0 36m
