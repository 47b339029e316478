* known three-port in place of aqc24, on the top cell's pins, for the command benches' own code
*
* Unilateral, real and flat over frequency:
*   S11 = 0.2, S22 = -0.25, S33 = 0.5, S21 = -0.6, S32 = -1.5, S31 = 0.04 * (code - 5.25)
* and every reverse transfer 0. S31 by code, from 0 to 7: -0.21, -0.17, -0.13, -0.09, -0.05,
* -0.01, 0.03, 0.07, so the search keeps code 5 and its neighbour is 6. The balance moves by
* 0.002 code a kelvin from 27 C, so code 5 held at 85 C gives -0.01464 and at -20 C -0.00624.

.subckt aqc24 tx ant rx vcc gnd iref trim0 trim1 trim2
.param s21=-0.6 s32=-1.5 slope=0.04 balance=5.25

* port loads: 75, 30 and 150 ohm give the reflections, and each sits beside the fixture's 50 ohm
rintx tx gnd 75
vna ant na dc 0
rinant na gnd 30
rinrx rx gnd 150

* With a port driven from 2 V behind 50 ohm, TX sits at 1 + S11 = 1.2 V and the antenna at
* 1 + S22 = 0.75 V. A transconductance g from a port at v into a node of load r gives -g v r,
* and RX's leak holds the antenna's share (b times S21) besides its own path from TX.
gant na gnd tx gnd {-s21 / (1.2 * 18.75)}
.param b={-s32 / (0.75 * 37.5)}
* the code is read from the trim pins' levels
brx rx gnd i = v(na) * b + v(tx) * (-slope * ((v(trim0) > 1 ? 1 : 0) + (v(trim1) > 1 ? 2 : 0)
+ + (v(trim2) > 1 ? 4 : 0) - balance - 0.002 * (temper - 27)) / 37.5 - b * s21) / 1.2

* supply and reference loads, so the bench's DC figures are defined
rload vcc gnd 250
riref iref gnd 15k
rtrim0 trim0 gnd 1meg
rtrim1 trim1 gnd 1meg
rtrim2 trim2 gnd 1meg
.ends aqc24
