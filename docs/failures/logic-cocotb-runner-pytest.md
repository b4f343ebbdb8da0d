# logic bench: cocotb's runner exits under pytest

What was seen: the test that a crashing case counts as failed stopped with "the simulation did not
run: 1" under pytest, while the same run from benches/logic.py returned its results.

Cause: cocotb_tools.runner checks the results file itself, and calls sys.exit on any failed test,
only when $PYTEST_CURRENT_TEST is set.

Fix (beryl/logic/logicsim.py): the glue hides that variable while the runner runs and reads the cases'
own results file in both cases; a simulator exit with no result at all is an error, a case with no
result is a failed case.
