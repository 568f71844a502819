# Set-up: on a fresh clone, `make run` lacked the Python packages that only .ci/run installed

**What failed.** The README gives two commands, `make run` and `make test`. Tried as a newcomer
would, on a fresh clone (issue 22, item 5), `make run` started the loop bench with the machine's
own python3, which lacked the packages of requirements.txt (numpy, scipy, matplotlib): only
.ci/run made the venv (build/venv) and put its bin first on PATH before calling `make test`.

**Cause.** The venv was CI's set-up, not the Makefile's: a target that runs Python had no rule
that made it, and signoff starts the benches as `python3 benches/...`, which takes whatever
python3 leads PATH.

**Fix.** The Makefile makes build/venv from requirements.txt once (a stamp, made again only
when requirements.txt changes) as a prerequisite of every target that runs Python (run, lock-full,
crossings, unit, and so test), and exports PATH with the venv's bin first, so that the benches
that signoff starts, in a fault's copy of the project too, run in it. .ci/run installs the
system packages and calls `make test`, which sets up the rest. Tried on a clean clone with an
empty HOME and a bare PATH: `make unit` made the venv and passed; `make run` started the loop
bench under the venv's python3 (bench run-time record, "CI's cost").
