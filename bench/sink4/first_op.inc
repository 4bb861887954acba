* the trim's first operating point, at VREF = trim_vref, included inside a
* .control block. When KLU fails or lands outside the rails it is repeated
* once with ngspice's default solver, which then serves the rest of the run;
* a second miss stops the run. Leaves trim_solver (klu or default) and
* trim_tries (1 or 2).
set trim_solver = klu
set trim_tries = 1
alter vref dc = $trim_vref
op
set rails_step = "trim's first operating point with klu"
set rails_fatal = 0
.include $ROOT/bench/sink4/rails.inc
if $rails_bad = 1
  echo "trim: the first operating point failed with KLU; repeating it with the default solver"
  option sparse
  set trim_solver = default
  set trim_tries = 2
  op
  set rails_step = "trim's first operating point with the default solver"
  .include $ROOT/bench/sink4/rails.inc
  if $rails_bad = 1
    echo "trim: the first operating point failed with KLU and again with the default solver"
    quit 1
  end
end
set rails_fatal = 1
echo "trim_solver = $trim_solver"
echo "trim_tries = $trim_tries"
