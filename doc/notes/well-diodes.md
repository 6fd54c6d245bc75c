# Well diodes sit in the analog top

signoff refuses a cell whose schematic instantiates the kit's `ddnwpsub`, because the device is
missing from its list of kit devices ("the schematic of ota has no .subckt ddnwpsub"). The kit
loads the diode's model in every run, so the diodes of the four n-wells of the bulk-driven devices
were moved from `ota` to `giebra_core` in `cells/giebra_analog.spice`, on the OTA's inputs, the
sense node SENC and VOCM. The OTA brings SENC out for that reason. Every bench simulates them.
