Design failures
===============

Each entry gives what went wrong, why, and what was changed. They are kept so that the same mistake is
not made twice.

Benches and measurement
-----------------------

DC sweep of the load did nothing
   The first load-step deck swept its PWL load source in a ``dc`` analysis to get VOUT at 0 and 50 mA,
   and both points came back equal. A PWL source keeps its own time-zero value in DC, so the sweep
   never moved it. Every load deck now has a separate DC current source (``iload_dc``, zero in the
   transient) that the sweep moves.

A failed recovery hid the static error
   When the recovery measurement failed (VOUT ended outside the 1% band), the post script exited
   non-zero and the sign-off dropped every figure of that run, including ``vout_error_mv``. The post
   scripts now print each measurement on its own and leave out only the one that failed, with the
   reason on stderr. The sign-off reads the missing figure as an unmet row.

Swapped edge times were accepted
   In the load-step timing check, ``not`` bound only to the first comparison, so edges given in the
   wrong order or outside the record passed. The swapped-edge test caught it, and the whole condition
   is now evaluated before it is negated.
