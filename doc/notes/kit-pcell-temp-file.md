# The kit's PCell library and the shared temporary folder

## Failure

In one `.ci/run`, in a clean clone, `signoff run signoff/rc_network.toml` ended in SIGNOFF FAIL.
Its fault `r1_leg_length_ratio` did not build. signoff runs the three fault builds of that
configuration side by side, each one a `make layout` in a copy. One of the klayout runs stopped
while loading the kit's PCell library:

    sg13g2_pycell_lib/__init__.py:244: FileNotFoundError: ... '/tmp/bondpad_code_pre.py'

The run before it, on the same layout scripts, had passed.

## Cause

When the library loads, it preprocesses each PCell module that has defines into
`<temporary folder>/<module>_pre.py`, imports it, and deletes it. The name is fixed, so two klayout
runs that start together share the file, and one of them can delete it while the other is still
reading it. Twelve runs of klayout with KLAYOUT_PATH set to the kit, started at once, lost the file
once. The same twelve, run three times with a temporary folder each, never lost it.

## Fix

The library finds its temporary folder through Python's `tempfile`, which reads TMPDIR. So the
Makefile gives each klayout run a folder of its own, `build/tmp/LEAF` (and `build/tmp/plots`), and
the kit-rule test's PCell drawing gets its own test folder as well. A fault copy has its own
`build/`, which means copies built side by side no longer share the file. The kit itself is left
unchanged.

The KLayout runs that signoff starts for DRC, LVS and extraction are outside our control, and
whether they load this library was not checked.
