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
`signoff/rc_network.toml` also runs the R1 slip, redrawn, as a fault of the ratio row. Both
`[[fault]]` entries in `signoff/giebra.toml` carry `build = "make layout"`, so their copies redraw
every leaf from the patched netlist.

With the redraw in place, the R1 slip's copy first gave no `model_gain` figure at slow_cold. The
`dac_step` deck that the model bench runs lost its third operating point (gmin and source
stepping failed, with singular-matrix warnings on the rppd segments' inner nodes), and the model
bench rightly refuses a log with such warnings. A 1 Tohm shunt at every node of that deck
(`.options rshunt=1e12`) lets the operating point converge, and moves the clean design's step by
0.01 % (0.62852 to 0.62858 mV at typical). The copy then reads 22.23 dB at slow_cold.
