# Design review cases

Cases from the second review of the plan that held for the plan, each entered once, in the
project's own words, with the row or check that now guards it.

## Case 1: an overrange reset inside a reading window hides a zero error

A current reading is the bit count plus the integrator's end residue over the window. If the
overrange comparator resets the integrator inside the window, the residue term sees only the
swing since that reset, and a large error (for example 1.15 nA of hot leakage with no bits set)
reads as a few tens of picoamperes. A constant offset cancels in the linearity row and the gain
rows run at typical only, so no row of the specification would catch it.

Guard: every bench that reads a current prints `resets_in_window`, the number of reading
windows in which the integrator reset or the overrange flag rose between the window's opening
and its closing, and the project's own rows `window_clean_*` in the sign-off configuration
hold it at 0 at every corner. A reading taken across a reset is therefore a failed row, never a
small error.
