* the small circuit's top level, with the instance names of aqc24's own
.subckt top tx ant rx vcc
xdivider tx mid vcc drive
xcore mid na nb rb inner branches
xcombiner na nb rx vcc pair
xlneta ant na vcc network
xlnetb rb nb vcc network
xbleedtx tx bleed
xbleedant ant bleed
xdecouple vcc decouple
.ends top
