# Correction-logic run and the path of its compiled logic

## Failure

The ramp bench runs the correction logic in a second ngspice run through d_cosim, and gave it the compiled logic by its absolute path, `build/cosim/correction` under the project's root. From a root whose path held capitals (a clone under `/work/hC`), ngspice waited at no CPU load with no error, so the bench would have sat until its time-out. It was found in a hand run of a 20-cycle converter record, not in CI, whose clones so far had lowercase paths.

## Cause

ngspice lowercases the model line, sim_args included, so d_cosim passed Icarus a path that named no file, and the run then waited instead of failing.

## Fix

The bench copies the compiled logic into its run folder as `correction.vvp`, and `converter.logic_deck` takes only a lowercase file name in the run folder and fails on anything else. `tests/test_logic_deck.py` runs the logic that way and checks that a path or a name with capitals is refused.
