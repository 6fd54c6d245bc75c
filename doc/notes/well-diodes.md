# Well diodes sit in the analog top

signoff refuses a cell whose schematic instantiates the kit's `ddnwpsub`, because the device is
missing from its list of kit devices ("the schematic of ota has no .subckt ddnwpsub"). The kit
loads the diode's model in every run, so the diodes of the four n-wells of the bulk-driven devices
were moved from `ota` to `giebra_core` in `cells/giebra_analog.spice`, on the OTA's inputs, the
sense node SENC and VOCM. The OTA brings SENC out for that reason. Every bench simulates them.

## With every leaf drawn

Magic's IHP extraction gives no n-well capacitance to the substrate, because its technology file
leaves the value open, so the drawn leaves do not carry their wells' diodes either. The six in
`giebra_core` therefore stay: the four input wells on SUMP and SUMN, XME1's well on SENC and
XME2's well on VOCM, sized from the wells that `layout/ota.py` prints. They are the only n-wells
on signal nodes. Every other well sits on a supply (the OTA's, the bias block's and the DAC's
PMOS on VDDA, the comparator's on VDDD), where a diode to the substrate only loads the supply
source, so no diode is added for them.

The estimated wire loads inside the comparator went when it was drawn, since its extraction
carries its own wiring. The ones left in `giebra_core` and `giebra` are wires between the leaves
and to the logic's standard cells, which no drawn cell holds, so they stay as estimates until the
channel's top is drawn.
