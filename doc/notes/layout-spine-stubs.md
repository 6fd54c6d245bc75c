# OTA layout: Metal3 under its minimum area at short spines

Cause: every net gets a Metal3 spine at the right edge of the core, running from its lowest track
to its highest. A net with a track in one channel only (SENN, SENP, VOCM, the CMFB line) got a
spine 0.3 um long, 0.09 um2 against the 0.144 um2 of M3.d. The kit's deck found four of them.

Fix: each spine reaches 0.4 um beyond its first and last track, so the shortest one is 1.1 um long.
`signoff run signoff/ota.toml -j 2` reports no DRC violation since.
