# Bias: VBN left floating

## Symptom

The first bias cell gave vbn_v = 0 and unit mirror currents in the nanoampere range at every corner.

## Cause

The cell has IBIAS and VBN as two ports although they are one node, the gate and drain of the input diode. The netlist named only VBN on the diode, so the bench current had nowhere to go and VBN was tied to nothing but the gates.

## Fix

The diode transistors now have gate and drain on IBIAS, and a short rppd strap (w=0.5u, l=1u, about 1 kohm) joins IBIAS to VBN. A SPICE subcircuit cannot join two ports without an element between them, and an ideal source is not allowed in the cell. The strap carries only gate current, so VBN equals the diode voltage, and it sits outside the diode's own loop, so it does not affect the input node's settling.
