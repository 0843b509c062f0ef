* solver.inc: the solver options of every whole-column bench (the modulator with its logic in Icarus).
* gear: trapezoidal integration let the comparator's latch nodes ring over a 0.17 ns step (whole column note 2).
* klu with xtrtol=7: with XSPICE devices in the circuit ngspice would cut trtol from 7 to 1 (whole column note 1).
* reltol=3e-4: at 1e-3 a held comparator latch flipped rail to rail within one step with its inputs static, at a
* clock edge, and where it flipped moved with the time grid (review T2: one bit, 155 LSB at ff_cold). At 3e-4 the
* same row reads the same word on two time grids and no BIT edge falls outside the decision window.
.options method=gear reltol=3e-4 klu xtrtol=7
