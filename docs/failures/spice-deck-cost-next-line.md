# spice: deck_cost read a transient's tmax from the next line

**What failed.** The measurement tests (tests/test_spice.py, test_deck_cost) gave
deck_cost(".tran 1p 10n\n.tran 1p 20n") = 1e4 where the two transients need 1e4 + 2e4 time
points: the first match ran on into the second line and took ".tran" and "1p" as its tstart and
tmax, so the second transient was never counted. deck_cost only orders the queue of decks (the
longest first); no figure depends on it, and no deck of the benches holds two transients, so
no run was affected. Where the line after a transient starts with a word and a number, its tmax
would have been that number.

**Cause.** The pattern's optional tstart and tmax fields were separated by `\s+`, which matches
a newline.

**Fix.** Spaces and tabs only (`[ \t]+`) between the fields of a tran line. Test:
tests/test_spice.py::test_deck_cost.
