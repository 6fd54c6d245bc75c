# Trim DAC: midscale step short by 0.1 LSB

## Symptom

The first DAC had one steering switch size for every bit (w=2u, l=0.5u). With no mismatch at all, benches/dac.sp gave a midscale step of 0.90 LSB at the typical corner (dnl_max_lsb = 0.099).

## Cause

A switch that is on has its gate at VSS, so its source settles wherever its current needs it. Bit 6 pushes 1.4 uA through the same switch that carries 22 nA in bit 0, so the common source of bit 6 sat at 0.50 V and that of bit 0 at 0.40 V. The unit sources of bit 6 therefore saw 0.1 V less drain-source voltage, and with their finite output resistance each gave 0.2% less current than a unit of the low bits. Across 64 units that is 0.1 LSB, and it lands on the midscale step, where bit 6 is weighed against bits 0 to 5.

## Fix

The switch width now follows the bit current, 1 um per unit (bit 6 has w=64u in 16 fingers, bit 0 has w=1u), so every switch runs at the same current density and every common source sits at the same voltage (0.408 V at typical). dnl_max_lsb fell to 5e-5 at typical and stays below 1.1e-4 at the slow and fast corners.

The unit length was tuned afterwards in the DAC with the real bias cell. A unit at w=1u, l=8u gave 22.1 nA from a diode fed with exactly 1 uA per PMOS unit, but 23.9 nA from the bias cell, whose NMOS mirror runs its drains at VBP (0.43 V against 0.28 V on the input diode) and so puts 2.14 uA into the PMOS line. The length is now 8.6 um, which gave i_unit_na = 22.3 at typical. After the NMOS unit of the bias went to 16 um, which keeps the PMOS line within 6 % of 1 uA a unit at the three corners (`bias` bench), the `dac` bench reads 21.1 nA.
