* solver.inc: the solver options of every whole-column bench (the modulator with its logic in Icarus).
* gear: trapezoidal integration let the comparator's latch nodes ring over a 0.17 ns step (whole column note 2).
* klu with xtrtol=7: with XSPICE devices in the circuit ngspice would cut trtol from 7 to 1 (whole column note 1).
* reltol=5e-4: at 1e-3 a held comparator latch flipped rail to rail within one step at a clock edge, with its inputs
* static, and where it flipped moved with the time grid (review T2: one bit, 155 LSB at ff_cold). At 5e-4 the column
* row reads the same word on two time grids (maximum step 5 and 2 ns) at ff_cold and tt, and no BIT edge falls
* outside the decision window. 3e-4 held too, at 1.25 times the run time of 5e-4 (1.5 times that of 1e-3).
.options method=gear reltol=5e-4 klu xtrtol=7
