# No code for an input exactly on threshold 8

In the controller's first bench, an input exactly on threshold 8 gave no
VALID: comparator 8 never resolved, the bank showed nothing resolved, and
the controller treated the sample as lost.

**Cause.** VALID was qualified by "some comparator resolved by the
deadline". The deadline rule already gives a code for that case (code 8),
so the qualification dropped a valid code.

**Fix.** VALID marks every conversion once the pipeline holds one after
EN. The bench now counts a sample as lost only when its conversion never
started (no GO for its START).
