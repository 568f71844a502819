# results_table tests: a README with the results markers

Text before.

<!-- results:begin -->
old table
<!-- results:end -->

Text after.
