# Logic bench: a check that saw no event stopped the row instead of failing it

## Failing case

In the clean-clone sign-off run of 1e9983b the planted fault flip_cal_sign_one_polarity (tests/faults) was not caught. With the code stepped the wrong way after a PZN-high flip, the code never reached 47 or 16 and some step checks saw no event. The logic bench (model/logic_tb.sv) counted each of those as a failure, `FAIL <check> at ... us: no event seen`, and printed failures = 88. enkflip/logic.py then refused the output because a check had seen no event, so the bench exited non-zero. signoff read this as a run that gave no value, not as a row that went from pass to fail.

## Cause

Two layers guarded the same case. The bench already turns a check that saw nothing into a listed failure. The parser also treated it as garbled output.

## Fix

enkflip/logic.py accepts a check with zero events only when the bench lists a `no event seen` failure for that check, and the count is then the bench's figure. A zero count with no such failure line is still refused (tests/test_logic.py). With the patched flip_cal the bench now prints failures = 88 and the row fails by its figure. In the clean-clone run of f180043 all three faults of signoff/enkflipbridge.toml were caught.
