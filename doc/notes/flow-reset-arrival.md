# Flow: check_setup warning on the reset

## Symptom

The first constraint file bounded `rst_n` with `set_max_delay -ignore_clock_latency` and removed its removal check, but gave the port no input delay. In the first OpenSTA run on the routed result, `check_setup` warned that one input port was missing `set_input_delay`. The reset paths themselves were timed against the bound.

## Cause

`check_setup` flags every input without an input delay, whatever exceptions start from it. The `flow` bench's report reader fails on every `check_setup` warning, because the same check is the one that would report unconstrained endpoints, so the warning had to go rather than be filtered.

## Fix

`rst_n` now has an input delay of 0 ns on `clk`. It only gives the port a clocked arrival, since `set_max_delay` replaces the clock's requirement on those paths. `check_setup` is clean at both corners, and the recovery paths to all 16 flip-flops are timed against the 100 ns bound, with 99.2 ns of slack at the slow corner.
