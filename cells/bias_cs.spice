* Channel-select stage bias: its own vbp and vbn lines from the shared VBN, switched by EN, and the
* standing current that the trim DAC gives the first stage's XP and XN
.subckt bias_cs VDDA VSS VBN EN VBP VBNS XP XN

* always-on copy of the shared line, the only current while the stage is parked
XMC VBPA VBN VSS VSS sg13_lv_nmos w=4u l=16u ng=1      $ NMOS unit, 1 uA
XMD VBPA VBPA VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2    $ PMOS unit diode, 1 uA a unit as on the first stage's vbp line

* enable: parked, VBP sits at VDDA and every PMOS copy of it is off
XSN VBPA EN VBP VSS sg13_lv_nmos w=2u l=0.5u ng=1      $ pass switch, gate at VDDD levels
XSP VBP EN VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1     $ pull-up, off once EN is above VDDA

* the stage's vbn line, which feeds only its output loads' bias line
XMN1 VBNS VBP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2    $ PMOS unit, 1 uA, none while parked
XMN2 VBNS VBNS VSS VSS sg13_lv_nmos w=4u l=16u ng=1    $ NMOS unit diode, as the shared VBN's

* standing current into XP and XN, the DAC's 64 units a side at the DAC unit's length
XSTP XP VBP VDDA VDDA sg13_lv_pmos w=64u l=9.2u ng=16  $ 64 units of 1 um, about 1.4 uA
XSTN XN VBP VDDA VDDA sg13_lv_pmos w=64u l=9.2u ng=16  $ as XSTP

* line decoupling
XCP VBP VDDA cap_cmim w=7u l=7u                        $ 75 fF, minimum recommended side
XCN VBNS VSS cap_cmim w=7u l=7u                        $ 75 fF, minimum recommended side

.ends bias_cs
