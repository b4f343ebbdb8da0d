# flow: the project's venv python3 can't run the flow's own scripts

**Seen.** With the project's venv first on PATH (PATH=build/venv/bin:$PATH, as CI and `make` run the
benches), `/opt/orfs/flow/scripts/non_stage_variables.py floorplan` (which every stage of the stock
flow runs through `erase_non_stage_variables`, by `#!/usr/bin/env python3`) stopped with
`ModuleNotFoundError: No module named 'yaml'`.

**Cause.** The flow's helper scripts need PyYAML, and the venv (requirements.txt) does not hold it;
`env python3` finds the venv's interpreter first.

**Fix.** beryl/views/flow.py puts the directory of a python3 that has PyYAML ($PYTHON_EXE, else
/usr/bin/python3; it checks `import yaml` first and fails with a message if neither has it) at the
front of the flow's PATH and passes it as PYTHON_EXE. The venv stays as it is: the project does not
import PyYAML.
