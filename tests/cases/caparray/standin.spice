* Stand-in capacitor array cells, capacitors only
* Each bit holds its units with 0.1 % of proportional wiring, a fixed lead of
* 0.5 fF to G and 0.2 fF to each neighbouring top plate.

.subckt caparray_binary_small T5 T4 T3 T2 T1 T0 G
Cunit0 T0 G 50.05f
Clead0 T0 G 0.5f
Cunit1 T1 G 100.1f
Clead1 T1 G 0.5f
Cunit2 T2 G 200.2f
Clead2 T2 G 0.5f
Cunit3 T3 G 400.4f
Clead3 T3 G 0.5f
Cunit4 T4 G 800.8f
Clead4 T4 G 0.5f
Cunit5 T5 G 1601.6f
Clead5 T5 G 0.5f
Cside0 T0 T1 0.2f
Cside1 T1 T2 0.2f
Cside2 T2 T3 0.2f
Cside3 T3 T4 0.2f
Cside4 T4 T5 0.2f
.ends

.subckt caparray_binary_medium T5 T4 T3 T2 T1 T0 G
Cunit0 T0 G 200.2f
Clead0 T0 G 0.5f
Cunit1 T1 G 400.4f
Clead1 T1 G 0.5f
Cunit2 T2 G 800.8f
Clead2 T2 G 0.5f
Cunit3 T3 G 1601.6f
Clead3 T3 G 0.5f
Cunit4 T4 G 3203.2f
Clead4 T4 G 0.5f
Cunit5 T5 G 6406.4f
Clead5 T5 G 0.5f
Cside0 T0 T1 0.2f
Cside1 T1 T2 0.2f
Cside2 T2 T3 0.2f
Cside3 T3 T4 0.2f
Cside4 T4 T5 0.2f
.ends

.subckt caparray_binary_large T5 T4 T3 T2 T1 T0 G
Cunit0 T0 G 800.8f
Clead0 T0 G 0.5f
Cunit1 T1 G 1601.6f
Clead1 T1 G 0.5f
Cunit2 T2 G 3203.2f
Clead2 T2 G 0.5f
Cunit3 T3 G 6406.4f
Clead3 T3 G 0.5f
Cunit4 T4 G 12812.8f
Clead4 T4 G 0.5f
Cunit5 T5 G 25625.6f
Clead5 T5 G 0.5f
Cside0 T0 T1 0.2f
Cside1 T1 T2 0.2f
Cside2 T2 T3 0.2f
Cside3 T3 T4 0.2f
Cside4 T4 T5 0.2f
.ends

.subckt caparray_pair_small T1 T0 BOT G
Ccap1 T1 BOT 250f
Ccap0 T0 BOT 251f
Cbottom BOT G 4f
Ctop1 T1 G 1.5f
Ctop0 T0 G 1.6f
Ctops T1 T0 0.3f
.ends

.subckt caparray_pair_medium T1 T0 BOT G
Ccap1 T1 BOT 1000f
Ccap0 T0 BOT 1002f
Cbottom BOT G 12f
Ctop1 T1 G 1.5f
Ctop0 T0 G 1.6f
Ctops T1 T0 0.3f
.ends

.subckt caparray_pair_large T1 T0 BOT G
Ccap1 T1 BOT 4000f
Ccap0 T0 BOT 4004f
Cbottom BOT G 40f
Ctop1 T1 G 1.5f
Ctop0 T0 G 1.6f
Ctops T1 T0 0.3f
.ends
