# results_table: a missing run folder gave a table of rows "not measured"

**What failed.** The measurement tests (tests/test_results_table.py) ran benches/results_table.py
on a run folder that does not exist. It found no report.json, read no command.log, and wrote
the README's table under the given run name with every figure "not measured" and the verdict
"not reached", with exit 0: a mistyped path would have replaced the results table with an empty
one named after a real run.

**Cause.** Both ways of reading figures (spec/values.csv of an ended run, spec/BENCH/CORNER/
command.log of a running one) skip what is not there, as they must for rows a run did not
measure; nothing checked that the folder was a run at all.

**Fix.** main() stops (exit with a message, README untouched) when RUN_FOLDER holds no spec/.
Test: tests/test_results_table.py::test_missing_run_folder_fails.
