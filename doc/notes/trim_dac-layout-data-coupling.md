# Trim DAC layout: data lines beside the current nodes cost 0.6 LSB

Cause: the first drawing of the DAC ordered the tracks of each channel and the spines by name,
so in the switch row's channel the data lines ran beside the bits' common sources. D0 ran beside
CH for about 250 um (18 fF), and every D line beside its neighbours and the C nodes. A data line
that swings 1.2 V puts about 20 fC on such a node, and the half element's 9 nA takes over 2 us to
carry it away, longer than the dac bench's 0.9 us before each reading. With no mismatch at all the
extracted DAC read a smallest step of 0.40 LSB at slow_cold (`signoff run signoff/trim_dac.toml`),
against 0.9999 on the schematic, and the half element read -0.10 LSB.

Fix: `layout/trim_dac.py` now fixes the order of every channel and of the spines. The inverted
data lines and HALFB take one end, beyond XP, and the true data lines and HALF the other end,
beyond XN. VDDA and VBP flank the C nodes, CH and MH. The smallest step reads 0.9999, 0.9997 and
0.9999 LSB at typical, slow_cold and fast_hot, and no data line has more than 1.5 fF to a
current node.
