known common-mode loop: the injection and control lines of a cm bench around ideal two-pole loops
.options num_threads=1

* ph2 loop: inverting gm of 1 mS into 1 Mohm and 1 pF, a second pole at 159 MHz, then
* 100 fF onto the break point, which carries 50 fF on each side and 1e12 ohm for dc
g2 out2 0 cmcamp2 0 1m
rout2 out2 0 1meg
cout2 out2 0 1p
e2 a2 0 out2 0 1
rpole2 a2 b2 1k
cpole2 b2 0 1p
ed2 d2 0 b2 0 1
cc2 d2 cmcfb2 100f
cy2 cmcfb2 0 50f
rdc2 cmcfb2 0 1e12
cx2 cmcamp2 0 50f

* ph1 loop: the same with 0.4 pF at the output and a second pole at 80 MHz
g1 out1 0 cmcamp1 0 1m
rout1 out1 0 1meg
cout1 out1 0 0.4p
e1 a1 0 out1 0 1
rpole1 a1 b1 1k
cpole1 b1 0 2p
ed1 d1 0 b1 0 1
cc1 d1 cmcfb1 100f
cy1 cmcfb1 0 50f
rdc1 cmcfb1 0 1e12
cx1 cmcamp1 0 50f
