* -6 dBm available at 1 GHz into a matched 50 ohm load
b1 s 0 v = 0.31698*sin(2*pi*1g*time) + 0.0031698*sin(2*pi*1.25g*time)
rs s load 50
rl load 0 50
