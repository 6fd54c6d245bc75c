* leaf cells and the analog top
.include ../../cells/bias.spice
.include ../../cells/ota.spice
.include ../../cells/rc_network.spice
.include ../../cells/trim_dac.spice
.include ../../cells/comparator.spice
.include ../../cells/cs_network.spice
.include ../../cells/ota_cs.spice
.include ../../cells/bias_cs.spice
.include ../../cells/giebra_analog.spice
.include ../../cells/giebra.spice
