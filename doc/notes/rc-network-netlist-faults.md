# rc_network drawn: netlist faults no longer reach the channel's rows

Cause: once `signoff/giebra.toml` gives rc_network its layout, every channel row simulates Magic's
extraction of `build/gds/rc_network.gds`, not `cells/rc_network.spice`. The two planted faults
that patch the netlist (R1's segments a digit short, Cf at the Miller capacitor's size) have no
build step, so the fault's copy keeps the GDS drawn from the clean netlist. In
`signoff run signoff/giebra.toml --only faults -j 2` both were missed: `model_gain` and `corner`
passed. The first layout script also refused a netlist whose R1 and R2 segments differ, so even a
redraw could not carry the R1 slip into the layout.

Fix: `layout/rc_network.py` now draws every segment at its own netlist length, and the ratio
row judges the result. With the patched netlist redrawn, the typical corner gives 22.12 dB in
`model_gain` for the R1 slip and 555 kHz in `corner` for the small Cf, so both rows fail
(`signoff sim signoff/giebra.toml model` and `ac`, `--corner typical`).
`signoff/rc_network.toml` also runs the R1 slip, redrawn, as a fault of the ratio row. The two
`[[fault]]` entries in `signoff/giebra.toml` still need `build = "make layout"` before the
channel's run catches them again.
