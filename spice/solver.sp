* step control of every bench
* Keep reltol at 1e-5 and every tran step at 30 ns or less. With looser control a Newton failure
* at an edge that sets no breakpoint (a clock-chain cell, the start-up inverter, a supply step)
* left NaN in the solution and no cut of the step recovered (kit issue 'Convergence issues in
* transient simulation with switched HBT devices').
.option method=gear reltol=1e-5
