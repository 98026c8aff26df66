loop-gain sweep on a known two-pole loop, injection source reversed
.include ../../benches/loop_sweep.spice

* the sweep steps iph, which this loop does not use
iph 0 spare dc 0
rspare spare 0 1k

* inverting gain of 1000, poles at 1 khz and 2 mhz, 1 kohm out, 10 kohm in
egain n1 0 0 loop_b 1000
r1 n1 n2 1k
c1 n2 0 159.155n
ebuffer n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 79.577p
eout n5 0 n4 0 1
rout n5 loop_a 1k
rin loop_b 0 10k
vinj loop_a loop_b dc 0 ac 0
iinj 0 loop_a dc 0 ac 0
.end
