# div: check_tied returned two values where judge takes three

**What failed.** The measurement tests (tests/test_div.py) gave check_tied a deck whose div had
no rising edge within half an input period of the expected first edge. check_tied returned
(wrong, checked), two values, on that path and (wrong, checked, deviation) on every other;
judge() unpacks three, so such a deck, the case the check exists for (p tied to div's edges and
div far off them, or not running), would have stopped the divider part with "not enough values to
unpack" instead of counting its periods wrong. No run reached that path so far.

**Cause.** The early return was not updated when the deviation was added to the result.

**Fix.** The early return gives (len(seq), len(seq), nan): every period of the sequence wrong,
and no deviation measured, as on the path with edges but no whole period. Test:
tests/test_div.py::test_check_tied_with_no_edge_near_the_start_counts_all_wrong.
