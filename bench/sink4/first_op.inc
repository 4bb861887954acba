* the trim's first operating point, at VREF = trim_vref, included inside a
* .control block
* A lost point is not tried again with another solver, because signoff voids
* a run on any ngspice error line. The starting guesses of state.inc keep
* this point on Newton steps.
alter vref dc = $trim_vref
op
set rails_step = "trim's first operating point"
.include $ROOT/bench/sink4/rails.inc
