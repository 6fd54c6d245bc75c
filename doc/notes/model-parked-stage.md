# The model's corner with the parked stage

Failure: with the channel-select stage's network on OUTP and OUTN, row `model_corner` read
10.25 % at fast_hot in the clean-clone CI run on a 68.2 kohm network. On the 100 kohm network
the transistors' corner alone moves 6.2 % there, so the row fails on either.

Cause: parked, the stage's input resistors and C1s still load each output, and at fast_hot,
where the OTA's loop gain is lowest, this lowers the channel's corner from 304.1 kHz without the
stage to 285.3 kHz at 100 kohm. The model takes its OTA from the open-loop deck
`benches/model_ota.sp`, which loaded the outputs with the bench's capacitors, the comparator and
the `rc_network` cell only, so the model kept the corner of the channel without the stage.

Fix: the open-loop deck carries the parked stage (`cs_network`, `ota_cs` with its bias switched
off) on the outputs, as the channel does. Its operating point at slow_cold then failed in gmin
stepping on the parked stage's floating nodes, and the noise deck's 1 Tohm shunt at every node
lets it converge. On the 100 kohm network the model's corner is within 0.97 %, 0.31 % and 4.35 %
of the transistors' at typical, slow_cold and fast_hot (`signoff sim signoff/giebra.toml model
--out build/me/model100b`, slow_cold rerun after the shunt). The two-pole fit of the loaded OTA
does not follow the network's pole and zero, which is what is left at fast_hot.
