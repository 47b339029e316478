* blocks of a small circuit on the model's six nodes, each with a supply pin, for the cut and hold tests

.subckt drive in mid vcc
r1 in 0 120
c1 in mid 0.2p
g1 mid 0 in 0 30m
r2 mid vcc 20k
.ends drive

* two branches from mid, with a node of their own that no other block sees
.subckt branches mid na nb rb inner
ra mid inner 40
rinner inner 0 500
* a second path from the inner node, so that its noise reaches two pins in different phase
cinner inner na 0.5p
ga na 0 inner 0 12m
gb nb 0 inner 0 12.6m
rna na 0 3k
rnb nb 0 3.3k
cab na nb 20f
rrb rb 0 51
crb rb 0 30f
.ends branches

.subckt pair na nb rx vcc
rpa na 0 90
rpb nb 0 85
cpa na nb 0.15p
gd rx 0 na nb 40m
gc rx 0 na 0 2m
rout rx vcc 400
.ends pair

.subckt network ext node vcc
cs ext node 0.4p
rs ext node 5k
ls node vcc 3n
.ends network

.subckt bleed node
r node 0 2k
.ends bleed

.subckt decouple node
c node 0 200p
.ends decouple
