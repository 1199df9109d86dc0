* step control of every bench
* The kit's PSP103 has no newton limiting: a step across a self-timed edge can leave an iterate at
* thousands of volts, ngspice retries the cut step from that iterate, and a junction far in forward
* bias then turns NaN in the model. Keep reltol at 1e-5 and every tran step at 30 ns or less.
* xtrtol = 3 took 22% off the whole channel's timepoints but stopped the coarse bench at ss_cold.
.option method=gear reltol=1e-5
