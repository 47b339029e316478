* aqc24 on its three 50 ohm ports
.param tx_ac=0 ant_ac=0 rx_ac=0
.param tx_peak=0 f_tx=24.125g echo_peak=0 f_echo=24.0g ramp=0.5n
.param t0_offset=0 rx_noisy=1
.param iref_dc=100u iref_step=0
.param trim0_level=0 trim1_level=0 trim2_level=1

xdut tx ant rx vcc 0 iref trim0 trim1 trim2 aqc24

* supply through its package resistance
vsupply supply 0 dc {vdd}
rsupply supply vcc 0.5

* reference current from the host, with its output resistance
iref supply iref dc {iref_dc} pulse({iref_dc} {iref_dc*(1+iref_step)} 20n 100p 100p 1 2)
riref supply iref 1meg

* TX port: tone generator in series with the small-signal source
btx txtone 0 v = {tx_peak}*min(time/{ramp}, 1)*sin(2*pi*{f_tx}*time)
vtx txsource txtone dc 0 ac {tx_ac}
rtx txsource tx 50 dtemp={t0_offset}

* antenna port: echo generator in series with the small-signal source
bant antecho 0 v = {echo_peak}*min(time/{ramp}, 1)*sin(2*pi*{f_echo}*time)
vant antsource antecho dc 0 ac {ant_ac}
rant antsource ant 50 dtemp={t0_offset}

* RX port
vrx rxsource 0 dc 0 ac {rx_ac}
rrx rxsource rx 50 noisy={rx_noisy}

* trim pins from the host
vtrim0 trim0source 0 dc {vdd*trim0_level}
rtrim0 trim0source trim0 1k
vtrim1 trim1source 0 dc {vdd*trim1_level}
rtrim1 trim1source trim1 1k
vtrim2 trim2source 0 dc {vdd*trim2_level}
rtrim2 trim2source trim2 1k
