* solver.inc: solver options of the whole-column benches
* gear: trapezoidal integration let the comparator's latch nodes ring over a 0.17 ns step (whole column note 2)
* klu with xtrtol=7: with XSPICE devices in the circuit ngspice would cut trtol from 7 to 1 (whole column note 1)
* reltol=5e-4: at 1e-3 a held comparator latch flipped rail to rail within one step at a clock edge, with its inputs
* static, and where it flipped moved with the time grid (review T2: one bit, 155 LSB at ff_cold)
.options method=gear reltol=5e-4 klu xtrtol=7
